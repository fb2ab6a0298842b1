# ==============================================================================
# plot.py    Renders the drawn blocks to PNG pictures in doc/
# ==============================================================================

import os
import pathlib
import sys
import tempfile

# klayout is the module of $PYTHON_EXE, not a package of requirements.txt
import klayout.db as db
import klayout.lay as lay

LAYOUTS = pathlib.Path("build/layout")
COLOURS = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Drawing layers only; the kit's file also shows pins, labels and markers
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# In la_core's coordinates: la_term left of la_core, la_buf right of it, each
# GAP away, la_dcoc under la_core and la_bias under la_buf, each with its top
# rail on the rail above
GAP      = 2.0
CORE     = (0.0, 193.2, -7.0)    # left, right and bottom edges of la_core
BLOCKS   = ("la_term", "la_core", "la_buf", "la_dcoc", "la_bias")


def placements(boxes):
    """Offset of each block's own origin, from the bounding boxes of their GDS."""
    left, right, bottom = CORE
    offsets = {
        "la_core": (0.0, 0.0),
        "la_term": (left - GAP - boxes["la_term"].right, 0.0),
        "la_buf":  (right + GAP - boxes["la_buf"].left, 0.0),
        "la_dcoc": (left - boxes["la_dcoc"].left, bottom - boxes["la_dcoc"].top),
    }
    offsets["la_bias"] = (offsets["la_buf"][0] + boxes["la_buf"].left - boxes["la_bias"].left,
                          boxes["la_buf"].bottom - boxes["la_bias"].top)
    return offsets


# ------------------------------------------------------------------------------
# Pictures
# ------------------------------------------------------------------------------

def render(path, image, width, height):
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    image.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(image), width, height)
    print(f"wrote {image} ({image.stat().st_size // 1024} kB)")


def floorplan(scratch):
    """All five blocks in one layout at their floorplan places; returns its path."""
    layout = db.Layout()
    tops, boxes = {}, {}
    for block in BLOCKS:
        layout.read(str(LAYOUTS / f"{block}.gds"))
        tops[block] = layout.cell(block)
        if tops[block] is None:
            sys.exit(f"{LAYOUTS / block}.gds has no top cell {block}")
        boxes[block] = tops[block].dbbox()
    top = layout.create_cell("floorplan")
    for block, (x, y) in placements(boxes).items():
        top.insert(db.DCellInstArray(tops[block].cell_index(), db.DTrans(x, y)))
    path = pathlib.Path(scratch) / "floorplan.gds"
    top.write(str(path))
    for block, (x, y) in placements(boxes).items():
        area = boxes[block].width() * boxes[block].height()
        print(f"{block:<8}  at x {x:8.2f}, y {y:7.2f}    {boxes[block].width():6.2f} x {boxes[block].height():5.2f} um, "
              f"{area:6.0f} um2")
    return path


def main():
    missing = [block for block in BLOCKS if not (LAYOUTS / f"{block}.gds").exists()]
    if missing:
        sys.exit(f"{', '.join(missing)} not drawn in {LAYOUTS}: run make build first")
    render(LAYOUTS / "la_core.gds", pathlib.Path("doc/la_core_layout.png"), 1600, 600)
    with tempfile.TemporaryDirectory() as scratch:
        render(floorplan(scratch), pathlib.Path("doc/floorplan.png"), 1600, 900)


if __name__ == "__main__":
    main()
