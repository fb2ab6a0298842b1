# ==============================================================================
# plot.py    Renders la_core.gds to doc/la_core_layout.png
# ==============================================================================

import os
import pathlib
import sys

# klayout is the module of $PYTHON_EXE, not a package of requirements.txt
import klayout.lay as lay

LAYOUT = pathlib.Path("build/layout/la_core.gds")
IMAGE = pathlib.Path("doc/la_core_layout.png")
COLOURS = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH, HEIGHT = 1600, 600

# Drawing layers only; the kit's file also shows pins, labels and markers
SHOWN = {(65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def main():
    if not LAYOUT.exists():
        sys.exit(f"{LAYOUT} is missing: run make build first")
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT), True)
    view.load_layer_props(str(COLOURS))
    view.max_hier()

    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(IMAGE), WIDTH, HEIGHT)
    print(f"wrote {IMAGE} ({IMAGE.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
