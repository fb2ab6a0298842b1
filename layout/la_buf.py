# ==============================================================================
# la_buf.py    Layout of the CML output buffer la_buf
# ==============================================================================

import pathlib
import sys

import gdstk

import rules
from rules import (CUT, HEAD, IMPLANT, LICON_PITCH, VIA1, VIA2, VIA3, RESISTOR_SPACE, SHEET, STRIP, VIA_LANDING,
                   VIA_OHMS, DENSITY_LIMIT, TAP_SPACE, TAP_WIDTH, Island, box, column_contacts, cuts, gate_contact,
                   label, rail, rail_ohm_per_um, resistor, resistor_markers, strip, via1, via2)

OUTPUT = pathlib.Path("build/layout/la_buf.gds")

# ------------------------------------------------------------------------------
# Rules of this block
# ------------------------------------------------------------------------------

PAIR_GATE     = 0.15
TAIL_GATE     = 0.25
SOURCE_STRIP  = 0.50     # met1 over a tail source, down into the rail

# Load strips of res_high_po
RESISTOR_WIDTH  = 5.73
RESISTOR_LENGTH = 9.29
STRIP_PITCH     = RESISTOR_WIDTH + RESISTOR_SPACE

# Worst current, the whole tail in one side at ff_hot (cells/la_buf.spice,
# comment on the loads). It flows from vdd through one side's loads and the
# pair into the tail and vss.
WORST_CURRENT = 15.8e-3
DROP_LIMIT    = 3e-3     # V, on each rail

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Heights, from the top of the vss rail. Rails and inputs sit at la_core's
# heights, so that the two blocks abut.
TAIL_BOTTOM   = 0.50
TAIL_TOP      = 5.50
VBN_ROW       = (6.30, 6.80)
TAIL_BUS      = (7.20, 9.20)
TAP_ROW       = (9.35, 9.76)    # substrate tap across, under the pair's gate rows
TAIL_VIAS     = (7.45, 7.77)    # tail drains at the bottom of the bus
PAIR_VIAS     = (8.63, 8.95)    # pair sources at its top, a met1 space clear of the tail drains
DRAIN_VIAS    = 0.16     # two via1 on each pair drain, this far either side of the row's centre
GATE_FAR      = 10.15
GATE_NEAR     = 11.25
PAIR_BOTTOM   = 12.30
PAIR_TOP      = 17.30
ROW_WIDTH     = 0.50
DRAIN_WIDTH   = 1.00     # drain rows carry a whole side's current
DRAIN_NEAR    = 18.30
DRAIN_FAR     = 19.90
INPUT_ROWS    = {"inp": 20.05, "inn": 21.15}
RESISTOR_BASE = 21.20
ROW_GAP       = 1.00     # between the two rows of load strips
STRAP_REACH   = 0.30     # vdd strap of the lower row, past the poly
CELL_HEIGHT   = 57.70
VSS_RAIL      = 7.00
VDD_RAIL      = 5.00

# Columns
WIDTH         = 89.60
VBN_DROP      = (0.30, 0.80)    # met2 from the vbn row down to the vss rail
LINK_VERTICALS = {"inp": 0.9, "inn": 2.1}
TAIL_X        = 2.40
PAIR_X        = 18.50
LOAD_X        = 1.945
DRAIN_START   = 9.00

# Load strips in two rows, the lower row first: A is outp, B outn, D a dummy.
# The upper row holds the sides in mirrored order, so that both sides share
# one centroid across and up the block.
LOAD_ORDER    = ("DABBAABBAABBAD", "DBAABBAABBAABD")
LOAD_NETS     = ("outp", "outn")
DROP_WIDTH    = 1.20     # met3 from a load head to its drain row
DROP_OFFSET   = 1.20     # of each drop from its column centre
DROP_PAD      = 1.00     # half width of the met2 under a drop
FEED_WIDTH    = 2.70     # met4 from the vdd rail down to the strap, beside the upper drop


def row(cell, layer, centre, x0, x1, width=ROW_WIDTH):
    rules.row(cell, layer, centre, x0, x1, width)


def via1_pair(cell, x, y):
    for offset in (-DRAIN_VIAS, DRAIN_VIAS):
        via1(cell, x, y + offset)


# ------------------------------------------------------------------------------
# Transistor islands
# ------------------------------------------------------------------------------

def pair(cell, x0, units, drain_rows, gate_rows):
    """xm1 (A) and xm2 (B) in ABBA order of two-finger units, pads and sources below."""
    order = "ABBA" * (units // 2)
    island = Island(cell, x0, PAIR_BOTTOM, PAIR_TOP, 2 * len(order) + 2, length=PAIR_GATE)

    # Units. Every strip crosses both rows of its kind, so that the two
    # devices see the same strip lengths and crossings.
    lowest_gate, highest_drain = min(gate_rows.values()), max(drain_rows.values())
    for u, kind in enumerate(order):
        drain = 2 + 2 * u
        island.gate(drain - 1, True, False)
        island.gate(drain, True, False)
        left, right = island.gate_span(drain - 1)[0], island.gate_span(drain)[1]
        pad = island.bar(left, right, -1)
        gate_contact(cell, island.column(drain), pad)
        strip(cell, island.column(drain), lowest_gate - VIA_LANDING, pad)
        via1(cell, island.column(drain), gate_rows[kind])
        island.strip(drain, highest_drain + DRAIN_VIAS + VIA_LANDING)
        via1_pair(cell, island.column(drain), drain_rows[kind])

    # Sources
    for k in range(1, island.gates, 2):
        island.strip(k, PAIR_VIAS[0] - VIA_LANDING)
        for y in PAIR_VIAS:
            via1(cell, island.column(k), y)

    # Dummies, tied to the sources
    for k, outer, inner in ((0, 0, 1), (island.gates - 1, island.gates, island.gates - 1)):
        pad = island.dummy(k, -1)
        island.strip(outer, pad)
        left, right = sorted((island.column(outer), island.column(inner)))
        box(cell, "met1", left - STRIP / 2, PAIR_VIAS[0] - VIA_LANDING, right + STRIP / 2, pad + 0.145)
        for y in PAIR_VIAS:
            via1(cell, island.column(outer), y)
    return island


def tail(cell, x0, fingers):
    """Unit fingers of xmt in one row, sources down into the rail, drains up to the bus."""
    island = Island(cell, x0, TAIL_BOTTOM, TAIL_TOP, fingers + 2, length=TAIL_GATE)

    # Gates on one bar above, pads over the inner sources
    for k in range(1, fingers + 1):
        island.gate(k, False, True)
    bar = island.bar(island.gate_span(1)[0], island.gate_span(fingers)[1], +1)
    height = sum(VBN_ROW) / 2
    for k in range(3, fingers, 2):
        gate_contact(cell, island.column(k), bar)
        strip(cell, island.column(k), bar, height + VIA_LANDING)
        via1(cell, island.column(k), height)

    # Sources straight into the rail, drains up to the bus
    sources = []
    for k in range(1, fingers + 2):
        if k % 2:
            island.strip(k, -0.2, width=SOURCE_STRIP)
            sources.append((island.column(k), sum(1 <= g <= fingers for g in (k - 1, k))))
        else:
            island.strip(k, TAIL_VIAS[1] + VIA_LANDING)
            for y in TAIL_VIAS:
                via1(cell, island.column(k), y)

    # Dummies on vss at both ends. A dummy's tie is solid up to the contacts,
    # since a notch next to the rail breaks the wide-metal space of 0.28 um.
    if fingers % 2:
        raise ValueError("the tail needs an even finger count to end on a source")
    island.dummy(0, -1)
    box(cell, "met1", island.column(0) - STRIP / 2, -0.2, island.column(1) + SOURCE_STRIP / 2, island.contacts[0][1])
    island.dummy(fingers + 1, -1)
    box(cell, "met1", island.column(fingers + 1) - SOURCE_STRIP / 2, -0.2, island.column(fingers + 2) + STRIP / 2,
        island.contacts[0][1])

    island.sources = sources
    return island


def taps(cell, x0, x1):
    """Substrate tap around the tail's ends and across under the pair, tied to the rail at both ends.

    The row across keeps the pair's middle within the 15 um of a tap that
    the latch-up rule asks, which taps at the tail's ends alone miss.
    """
    ends = (x0 - TAP_SPACE - TAP_WIDTH, x1 + TAP_SPACE)
    for left in ends:
        box(cell, "tap", left, TAIL_BOTTOM, left + TAP_WIDTH, TAP_ROW[1])
        box(cell, "psdm", left - IMPLANT, TAIL_BOTTOM - IMPLANT, left + TAP_WIDTH + IMPLANT, TAP_ROW[1] + IMPLANT)
        _, top = column_contacts(cell, left + TAP_WIDTH / 2, TAIL_BOTTOM, TAP_ROW[1])
        strip(cell, left + TAP_WIDTH / 2, -0.2, top)
    left, right = ends[0], ends[1] + TAP_WIDTH
    box(cell, "tap", left, TAP_ROW[0], right, TAP_ROW[1])
    box(cell, "psdm", left - IMPLANT, TAP_ROW[0] - IMPLANT, right + IMPLANT, TAP_ROW[1] + IMPLANT)
    middle = sum(TAP_ROW) / 2
    box(cell, "li", left, middle - CUT / 2 - 0.08, right, middle + CUT / 2 + 0.08)
    cuts(cell, "licon", left + 0.5, middle - CUT / 2, right - 0.5, middle + CUT / 2, CUT, LICON_PITCH)


# ------------------------------------------------------------------------------
# Load strips
# ------------------------------------------------------------------------------

def load_drop(cell, x, head, net, rows):
    """met3 from a strip's lower head down across both drain rows, vias on its own row."""
    box(cell, "met2", x - DROP_PAD, head[0], x + DROP_PAD, head[1])
    cuts(cell, "via1", x - DROP_PAD + 0.05, head[0] + 0.1, x + DROP_PAD - 0.05, head[1] - 0.1, VIA1, 0.4)
    cuts(cell, "via2", x - 0.5, head[0] + 0.1, x + 0.5, head[1] - 0.1, VIA2, 0.45)
    box(cell, "met3", x - DROP_WIDTH / 2, min(rows.values()) - DRAIN_WIDTH / 2, x + DROP_WIDTH / 2, head[1])
    for dx in (-0.4, 0.0, 0.4):
        for dy in (-0.25, 0.25):
            via2(cell, x + dx, rows[net] + dy)


def loads(cell, rows):
    """Both sides' loads in two rows of strips; returns the strip widths of each side and the vdd paths."""
    height = RESISTOR_LENGTH + 2 * HEAD
    bases = (RESISTOR_BASE, RESISTOR_BASE + height + ROW_GAP)
    columns = len(LOAD_ORDER[0])
    right = LOAD_X + columns * STRIP_PITCH - RESISTOR_SPACE
    strap = (bases[0] + HEAD + RESISTOR_LENGTH - 0.02, bases[0] + height + STRAP_REACH)
    widths = {net: [] for net in LOAD_NETS}
    feeds = []

    # Strips. Drops sit on the outer side of a column in the lower row and on
    # the inner side in the upper row, mirrored about the middle of the group.
    for k in range(columns):
        left = LOAD_X + k * STRIP_PITCH
        centre = left + RESISTOR_WIDTH / 2
        outward = -1 if 2 * k < columns - 1 else 1
        heads = [resistor(cell, left, base, RESISTOR_LENGTH, RESISTOR_WIDTH) for base in bases]
        kinds = [order[k] for order in LOAD_ORDER]
        if "D" in kinds:
            if kinds != ["D", "D"]:
                raise ValueError(f"load column {k} mixes a dummy with a load")
            continue
        for row_index, ((bottom, _), kind) in enumerate(zip(heads, kinds)):
            net = LOAD_NETS["AB".index(kind)]
            widths[net].append(RESISTOR_WIDTH)
            side = outward if row_index == 0 else -outward
            load_drop(cell, centre + side * DROP_OFFSET, bottom, net, rows)
        top = heads[1][1]
        box(cell, "met1", left + 0.02, top[0], left + RESISTOR_WIDTH - 0.02, CELL_HEIGHT + 0.5)

        # Lower row's vdd: the strap under it is fed from the rail by met4
        # on the side away from the upper drop, since a strap fed only at
        # its ends drops over 2 mV at the middle.
        feed = sorted((centre, centre + outward * FEED_WIDTH))
        box(cell, "met3", feed[0], strap[0], feed[1], strap[1])
        box(cell, "met4", feed[0], strap[0], feed[1], CELL_HEIGHT + 0.5)
        feeds.append({
            "x": centre,
            "upper": (CELL_HEIGHT - top[1], RESISTOR_WIDTH - 0.04),
            "lower": (CELL_HEIGHT - sum(strap) / 2, FEED_WIDTH),
            "via1": cuts(cell, "via1", left + 0.1, strap[0] + 0.1, left + RESISTOR_WIDTH - 0.1, strap[1] - 0.1,
                         VIA1, 0.4),
            "via2": cuts(cell, "via2", feed[0] + 0.1, strap[0] + 0.1, feed[1] - 0.1, strap[1] - 0.1, VIA2, 0.45),
            "via3": cuts(cell, "via3", feed[0] + 0.1, strap[0] + 0.1, feed[1] - 0.1, strap[1] - 0.1, VIA3, 0.4),
        })

    # vdd strap over the top heads of the lower row
    for layer in ("met1", "met2"):
        box(cell, layer, LOAD_X + 0.02, strap[0], right - 0.02, strap[1])

    # Dummies shorted and stacked up to the rail
    for k in (0, columns - 1):
        left = LOAD_X + k * STRIP_PITCH
        box(cell, "met1", left + 0.02, bases[0] + 0.06, left + RESISTOR_WIDTH - 0.02, CELL_HEIGHT + 0.5)
        for layer in ("met2", "met3"):
            box(cell, layer, left + 0.02, strap[0], left + RESISTOR_WIDTH - 0.02, CELL_HEIGHT + 0.5)
        for layer, size, pitch in (("via1", VIA1, 0.4), ("via2", VIA2, 0.45)):
            cuts(cell, layer, left + 0.1, strap[0] + 0.1, left + RESISTOR_WIDTH - 0.1, strap[1] - 0.1, size, pitch)

    resistor_markers(cell, LOAD_X, bases[0], right, bases[1] + height)
    return widths, feeds


# ------------------------------------------------------------------------------
# Buffer
# ------------------------------------------------------------------------------

def buffer():
    cell = gdstk.Cell("la_buf")

    # Rails
    vss_vias = rail(cell, -VSS_RAIL, 0, WIDTH)
    vdd_vias = rail(cell, CELL_HEIGHT, CELL_HEIGHT + VDD_RAIL, WIDTH)

    # Tail and pair: xm1 (A) drives outn from inp, xm2 (B) outp from inn
    drains = {"outp": DRAIN_NEAR, "outn": DRAIN_FAR}
    gates = {"inp": GATE_FAR, "inn": GATE_NEAR}
    current_source = tail(cell, TAIL_X, 140)
    inputs = pair(cell, PAIR_X, 26, {"A": drains["outn"], "B": drains["outp"]},
                  {"A": gates["inp"], "B": gates["inn"]})
    taps(cell, current_source.x0, current_source.x1)
    row(cell, "met2", sum(TAIL_BUS) / 2, current_source.x0 - 0.3, current_source.x1 + 0.3, TAIL_BUS[1] - TAIL_BUS[0])

    # Bias line, down to the rail at the left end
    row(cell, "met2", sum(VBN_ROW) / 2, VBN_DROP[0], current_source.x1, VBN_ROW[1] - VBN_ROW[0])
    box(cell, "met2", VBN_DROP[0], 0.30, VBN_DROP[1], VBN_ROW[1])

    # Inputs from the left edge down to the gate rows, as la_core links its cells
    for net, x in LINK_VERTICALS.items():
        row(cell, "met2", INPUT_ROWS[net], 0.0, x + 0.285)
        row(cell, "met2", gates[net], x - 0.285, inputs.x1)
        box(cell, "met3", x - 0.2, gates[net] - 0.2, x + 0.2, INPUT_ROWS[net] + 0.2)
        via2(cell, x, gates[net])
        via2(cell, x, INPUT_ROWS[net])

    # Drain rows out to the right edge
    for net, y in drains.items():
        row(cell, "met2", y, DRAIN_START, WIDTH, DRAIN_WIDTH)
    widths, feeds = loads(cell, drains)

    # Ports
    for net, y in INPUT_ROWS.items():
        label(cell, "met2", net, 0.3, y)
    for net, y in drains.items():
        label(cell, "met2", net, WIDTH - 0.3, y)
    label(cell, "met2", "vbn", sum(VBN_DROP) / 2, 0.55)
    label(cell, "met1", "vdd", WIDTH / 2, CELL_HEIGHT + VDD_RAIL / 2)
    label(cell, "met1", "vss", WIDTH / 2, -VSS_RAIL / 2)
    return cell, current_source, widths, feeds, vss_vias, vdd_vias


# ------------------------------------------------------------------------------
# Rail drops
# ------------------------------------------------------------------------------

def worst_rail_drop(injections, rail_height):
    """Worst drop to a label at the middle of a rail, from (x, current, local drop, where) injections.

    The rail is taken as one sheet of its four metals in parallel.
    """
    per_um = rail_ohm_per_um(rail_height)
    pin = WIDTH / 2
    worst = (0.0, "")
    for x, _, local, where in injections:
        along = sum(current * per_um * min(abs(x - pin), abs(other - pin))
                    for other, current, _, _ in injections if (other - pin) * (x - pin) > 0)
        worst = max(worst, (local + along, where))
    return worst


def stack_ohm(vias, width):
    """Via stack of a rail, met1 to met4, under a wire of the given width."""
    return sum(VIA_OHMS[layer] / (vias[layer] * width) for layer in vias)


def vss_drop(island, vias):
    """Worst static drop from a tail source to the vss label, in V.

    The whole tail current is spread evenly over its fingers and climbs the
    rail's via stack under the row. The licons and mcons of each finger are
    left out, because the diode in la_bias that sets vbn sees the same
    contact drop per finger.
    """
    strip_ohm = SHEET["met1"] * ((TAIL_TOP - TAIL_BOTTOM) / 2 + TAIL_BOTTOM + 0.2) / SOURCE_STRIP
    fingers = sum(count for _, count in island.sources)
    climb = WORST_CURRENT * stack_ohm(vias, island.x1 - island.x0)
    injections = []
    for x, count in island.sources:
        current = WORST_CURRENT * count / fingers
        injections.append((x, current, current * strip_ohm + climb, f"tail source at x {x:.2f}"))
    return worst_rail_drop(injections, VSS_RAIL)


def vdd_drop(feeds, vias):
    """Worst static drop from the vdd label to a load head, in V.

    With one side carrying the whole tail, each column holds one live strip,
    in the upper or the lower row. An upper strip is fed down its own met1,
    a lower one down its met4 feed and the via stack into the strap. Left
    out are the heads' licons and mcons and any current along the strap.
    """
    current = WORST_CURRENT / len(feeds)
    injections = []
    for feed in feeds:
        length, width = feed["upper"]
        upper = SHEET["met1"] * length / width
        length, width = feed["lower"]
        lower = (SHEET["met4"] * length / width + stack_ohm(vias, width)
                 + sum(VIA_OHMS[layer] / feed[layer] for layer in ("via1", "via2", "via3")))
        local, row_name = max((upper, "upper"), (lower, "lower"))
        injections.append((feed["x"], current, current * local, f"{row_name} load head at x {feed['x']:.2f}"))
    return worst_rail_drop(injections, VDD_RAIL)


# ------------------------------------------------------------------------------
# Load current density
# ------------------------------------------------------------------------------

def load_density(widths):
    """Worst current per um of drawn strip width in either side, in uA/um."""
    worst = (0.0, "")
    for net, side in widths.items():
        if not side:
            raise ValueError(f"{net} has no load strips")
        density = WORST_CURRENT / sum(side) * 1e6
        note = f"{net} loads, {WORST_CURRENT * 1e3:.1f} mA at ff_hot in {len(side)} strips of {min(side):.2f} um"
        worst = max(worst, (density, note))
    return worst


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    top, current_source, widths, feeds, vss_vias, vdd_vias = buffer()
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"area_um2           = {(x1 - x0) * (y1 - y0):.0f}    ({x1 - x0:.2f} x {y1 - y0:.2f} um)")

    vss, vss_where = vss_drop(current_source, vss_vias)
    vdd, vdd_where = vdd_drop(feeds, vdd_vias)
    density, strips = load_density(widths)
    print(f"vss_drop_mv        = {vss * 1e3:.2f}    ({WORST_CURRENT * 1e3:.1f} mA, worst {vss_where}, to the vss pin)")
    print(f"vdd_drop_mv        = {vdd * 1e3:.2f}    ({WORST_CURRENT * 1e3:.1f} mA, vdd pin to the worst {vdd_where})")
    print(f"density_ua_per_um  = {density:.1f}    ({strips})")

    # No GDS is written over a limit, so that make stops here
    failures = []
    if density > DENSITY_LIMIT:
        failures.append(f"{density:.1f} uA/um in a load strip, over the {DENSITY_LIMIT:.0f} uA/um of the model")
    for name, drop in (("vss", vss), ("vdd", vdd)):
        if drop > DROP_LIMIT:
            failures.append(f"{drop * 1e3:.2f} mV of {name} drop, over {DROP_LIMIT * 1e3:.0f} mV")
    if failures:
        sys.exit("\n".join(f"la_buf: {failure}" for failure in failures))

    library = gdstk.Library("la_buf", unit=1e-6, precision=1e-9)
    library.add(top)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    print(f"wrote {OUTPUT}")
