# ==============================================================================
# la_term.py    Layout of the input termination la_term
# ==============================================================================

import pathlib
import sys

import gdstk

from rules import (HEAD, MIM_SPACE, RESISTOR_SPACE, TAP_WIDTH, VIA1, VIA2, VIA3, DENSITY_LIMIT, box, cuts,
                   label, mim, rail, resistor, resistor_markers, strip, tap)

OUTPUT = pathlib.Path("build/layout/la_term.gds")

# ------------------------------------------------------------------------------
# Rules of this block
# ------------------------------------------------------------------------------

# Termination strips of res_high_po
RESISTOR_WIDTH  = 5.73
RESISTOR_LENGTH = 4.00
STRIP_PITCH     = RESISTOR_WIDTH + RESISTOR_SPACE
STRIP_HEIGHT    = RESISTOR_LENGTH + 2 * HEAD

# Worst current of a side: 0.3 V across it at 1.2 Vpp with the low resistors
# at ff_cold (cells/la_term.spice, comment on the terminations)
WORST_CURRENT = 7.3e-3

# Centre tap decoupling, cap_mim_m3_1 of 30 x 30 um each
MIM_SIDE = 30.0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The two sides mirror each other about the centre tap, whose strap lies
# midway between the rows that meet la_core's inputs. inp's strips sit below
# it and inn's above, so both climb the same height to their rows.
INPUT_ROWS    = {"inp": 10.15, "inn": 11.25}
ROW_WIDTH     = 0.50
CENTRE        = sum(INPUT_ROWS.values()) / 2
GROUP_GAP     = 1.00     # between the strips of the two sides
VSS_RAIL      = 7.00

# Strips of one side: D a dummy, S a termination
ORDER         = "DSSSSSSD"
GROUP_WIDTH   = len(ORDER) * STRIP_PITCH - RESISTOR_SPACE

# Columns. The MIMs sit side by side above the strips and set the width. The
# links from the buses to the rows run up and down both edges, and each MIM's
# bottom plate runs down to the rail just inside them.
MIM_X         = 0.20     # lower left corner of the left capm
MIM_BOTTOM    = 20.80    # capm 1.34 um clear of the inn links
WIDTH         = 2 * MIM_X + 2 * MIM_SIDE + MIM_SPACE
GROUP_X       = (WIDTH - GROUP_WIDTH) / 2
LINK          = (0.00, 1.50)    # met2 and met3 from a bus to its row, from the edge
PLATE_DROP    = (2.00, 4.00)    # met3 from a bottom plate down to the rail, from the edge
TAP_X         = 0.50
TAP_SPAN      = (0.50, 5.00)
SPINE         = 1.00     # half width of the vcm met4 down the middle
VCM_PAD       = (0.45, 1.60)    # met2 to met4 stack at the bottom edge


# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------

def side(cell, base, outer):
    """One side's strips from base upwards, the outer heads below (outer -1) or above (+1).

    Returns the strip widths, the inner heads of every strip and the left
    edge and outer head of each termination strip.
    """
    widths, inner, heads = [], [], []
    for k, kind in enumerate(ORDER):
        left = GROUP_X + k * STRIP_PITCH
        bottom, top = resistor(cell, left, base, RESISTOR_LENGTH, RESISTOR_WIDTH)
        far, near = (bottom, top) if outer < 0 else (top, bottom)
        inner.append(near)

        # Dummies shorted onto the centre tap
        if kind == "D":
            box(cell, "met1", left + 0.02, min(far[0], near[0]), left + RESISTOR_WIDTH - 0.02, max(far[1], near[1]))
            continue
        widths.append(RESISTOR_WIDTH)
        heads.append((left, far))
    return widths, inner, heads


def bus(cell, net, heads, direction):
    """met1 and met2 over a side's outer heads, out to the links at both ends."""
    (first, span), (last, _) = heads[0], heads[-1]
    box(cell, "met1", first + 0.02, span[0], last + RESISTOR_WIDTH - 0.02, span[1])
    box(cell, "met2", LINK[0], span[0], WIDTH - LINK[0], span[1])
    for left, head in heads:
        cuts(cell, "via1", left + 0.1, head[0] + 0.1, left + RESISTOR_WIDTH - 0.1, head[1] - 0.1, VIA1, 0.4)

    # Links up (direction +1) or down to the row, the same at both edges
    row = INPUT_ROWS[net]
    low, high = sorted((row + direction * ROW_WIDTH / 2, span[0] if direction > 0 else span[1]))
    for x0, x1 in ((LINK[0], LINK[1]), (WIDTH - LINK[1], WIDTH - LINK[0])):
        box(cell, "met2", x0, low, x1, high)
        box(cell, "met3", x0, low, x1, high)
        cuts(cell, "via2", x0 + 0.1, low + 0.1, x1 - 0.1, high - 0.1, VIA2, 0.45)


# ------------------------------------------------------------------------------
# Termination
# ------------------------------------------------------------------------------

def termination():
    cell = gdstk.Cell("la_term")
    rail(cell, -VSS_RAIL, 0, WIDTH)

    # Strips, inp below the centre tap and inn above
    lower_base = CENTRE - GROUP_GAP / 2 - STRIP_HEIGHT
    upper_base = CENTRE + GROUP_GAP / 2
    widths = {}
    widths["inp"], lower_inner, lower_heads = side(cell, lower_base, -1)
    widths["inn"], upper_inner, upper_heads = side(cell, upper_base, +1)
    resistor_markers(cell, GROUP_X, lower_base, GROUP_X + GROUP_WIDTH, upper_base + STRIP_HEIGHT)

    # Centre tap strap over the inner heads of both sides
    strap = (lower_inner[0][0], upper_inner[0][1])
    for layer in ("met1", "met2"):
        box(cell, layer, GROUP_X + 0.02, strap[0], GROUP_X + GROUP_WIDTH - 0.02, strap[1])
    for k in range(len(ORDER)):
        left = GROUP_X + k * STRIP_PITCH
        cuts(cell, "via1", left + 0.1, strap[0] + 0.1, left + RESISTOR_WIDTH - 0.1, strap[1] - 0.1, VIA1, 0.4)

    # Outer buses and their links to the rows
    bus(cell, "inp", lower_heads, +1)
    bus(cell, "inn", upper_heads, -1)

    # MIMs side by side, bottom plates joined and run down both edges to the rail
    lefts = (MIM_X, MIM_X + MIM_SIDE + MIM_SPACE)
    plates = [mim(cell, x, MIM_BOTTOM, MIM_SIDE, MIM_SIDE) for x in lefts]
    box(cell, "met3", lefts[0] + MIM_SIDE, MIM_BOTTOM - 0.2, lefts[1], MIM_BOTTOM + MIM_SIDE + 0.2)
    for x0, x1 in (PLATE_DROP, (WIDTH - PLATE_DROP[1], WIDTH - PLATE_DROP[0])):
        box(cell, "met3", x0, -0.5, x1, MIM_BOTTOM)

    # vcm down the middle: both top plates, the strap, and the pad at the bottom edge
    middle = WIDTH / 2
    box(cell, "met4", plates[0][2] - 1.5, plates[0][1], plates[1][0] + 1.5, plates[0][3])
    box(cell, "met4", middle - SPINE, VCM_PAD[0], middle + SPINE, plates[0][1] + 0.5)
    for low, high, layers in ((strap[0], strap[1], ("met3",)), (VCM_PAD[0], VCM_PAD[1], ("met2", "met3"))):
        for layer in layers:
            box(cell, layer, middle - SPINE, low, middle + SPINE, high)
        cuts(cell, "via2", middle - SPINE + 0.1, low + 0.1, middle + SPINE - 0.1, high - 0.1, VIA2, 0.45)
        cuts(cell, "via3", middle - SPINE + 0.1, low + 0.1, middle + SPINE - 0.1, high - 0.1, VIA3, 0.4)

    # Substrate taps at both ends, for the strips' body
    for x0 in (TAP_X, WIDTH - TAP_X - TAP_WIDTH):
        _, top = tap(cell, x0, TAP_SPAN[0], TAP_SPAN[1], "p")
        strip(cell, x0 + TAP_WIDTH / 2, -0.2, top)

    # Ports
    for net, y in INPUT_ROWS.items():
        label(cell, "met2", net, 0.3, y)
        label(cell, "met2", net, WIDTH - 0.3, y)
    label(cell, "met2", "vcm", middle, sum(VCM_PAD) / 2)
    label(cell, "met1", "vss", middle, -VSS_RAIL / 2)
    return cell, widths


# ------------------------------------------------------------------------------
# Strip current density
# ------------------------------------------------------------------------------

def strip_density(widths):
    """Worst current per um of drawn strip width in either side, in uA/um."""
    worst = (0.0, "")
    for net, side_widths in widths.items():
        if not side_widths:
            raise ValueError(f"{net} has no strips")
        density = WORST_CURRENT / sum(side_widths) * 1e6
        note = (f"{net} side, {WORST_CURRENT * 1e3:.1f} mA at 1.2 Vpp and ff_cold in {len(side_widths)} strips"
                f" of {min(side_widths):.2f} um")
        worst = max(worst, (density, note))
    return worst


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    top, widths = termination()
    (x0, y0), (x1, y1) = top.bounding_box()
    density, strips = strip_density(widths)
    print(f"area_um2           = {(x1 - x0) * (y1 - y0):.0f}    ({x1 - x0:.2f} x {y1 - y0:.2f} um)")
    print(f"vss_drop_mv        = {0.0:.2f}    (no DC reaches vss, since the MIMs block it and the strips end on vcm)")
    print(f"density_ua_per_um  = {density:.1f}    ({strips})")

    # No GDS is written over the limit, so that make stops here
    if density > DENSITY_LIMIT:
        sys.exit(f"la_term: {density:.1f} uA/um in a strip, over the {DENSITY_LIMIT:.0f} uA/um of the model")

    library = gdstk.Library("la_term", unit=1e-6, precision=1e-9)
    library.add(top)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    print(f"wrote {OUTPUT}")
