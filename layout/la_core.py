# ==============================================================================
# la_core.py    Layout of the gain-cell chain la_core
# ==============================================================================

import pathlib
import sys

import gdstk

import rules
from rules import (COLUMN, GATE, HEAD, IMPLANT, VIA1, VIA2, RESISTOR_SPACE, SHEET, STRIP, VIA_LANDING, VIA_OHMS,
                   DENSITY_LIMIT, TAP_SPACE, TAP_WIDTH, Island, box, column_contacts, cuts, gate_contact, label,
                   rail, resistor, strip, via1, via2)

OUTPUT = pathlib.Path("build/layout/la_core.gds")

# ------------------------------------------------------------------------------
# Rules of this block
# ------------------------------------------------------------------------------

PITCH         = GATE + COLUMN
SOURCE_STRIP  = 0.50     # met1 over a tail source, down into the rail

# Load strips of res_high_po
RESISTOR_WIDTH = 5.73
STRIP_PITCH    = RESISTOR_WIDTH + RESISTOR_SPACE

# Bias lines that carry current in each setting. vbr sits at vss with rate low.
SETTINGS = {"1.25 Gb/s": ("vbn",), "2.5 Gb/s": ("vbn", "vbr")}

# Tail currents of one cell at tt
TAIL_CURRENT = {
    "1.25 Gb/s": {"tail_a": 3.3e-3, "tail_b": 2.0e-3, "tail_feedback": 0.37e-3},
    "2.5 Gb/s":  {"tail_a": 3.3e-3, "tail_b": 2.0e-3, "tail_feedback": 0.37e-3 * 7 / 4},
}

# Worst tail currents, from an operating point of the schematic macro at
# ff_hot, the corner of the highest currents. The correction tail of the offset
# loop lands on osp and osn of x1. The feedback tail of the 2.5 Gb/s setting is
# the 1.25 Gb/s figure scaled from 4 to 7 units.
WORST_CURRENT = {
    "1.25 Gb/s": {"tail_a": 3.854e-3, "tail_b": 2.295e-3, "tail_feedback": 0.446e-3,         "correction": 0.960e-3},
    "2.5 Gb/s":  {"tail_a": 3.854e-3, "tail_b": 2.295e-3, "tail_feedback": 0.446e-3 * 7 / 4, "correction": 0.960e-3},
}
DROP_LIMIT    = 3e-3     # V, worst tail source to the vss pin

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Heights in the cell, from the top of the vss rail. The two rows of a
# differential pair sit 0.6 um apart to hold down the coupling between them.
ROW_WIDTH     = 0.50
ROW_PITCH     = 1.10
TAIL_BOTTOM   = 0.50
TAIL_TOP      = 5.50
VBN_ROW       = (6.30, 6.80)
VBR_ROW       = (7.10, 7.60)
BIAS_ROWS     = {"vbn": VBN_ROW, "vbr": VBR_ROW}
TAIL_BUS      = (7.90, 8.90)
GATE_FAR      = 10.15    # row centres under stage A, the far one kept off the tail bus
GATE_NEAR     = GATE_FAR + ROW_PITCH
PAIR_BOTTOM   = GATE_NEAR + 1.05    # stage A
PAIR_TOP      = PAIR_BOTTOM + 7.0
DRAIN_NEAR    = PAIR_TOP + 0.75
DRAIN_FAR     = DRAIN_NEAR + ROW_PITCH
RESISTOR_BASE = DRAIN_FAR + 1.05
ROW_GAP       = 1.00     # between the two rows of load strips
STRAP_REACH   = 0.30     # vdd strap of the lower row, past the poly
LOAD_LENGTH   = {"stage_a": 12.84, "stage_b": 10.88}
CELL_HEIGHT   = RESISTOR_BASE + 2 * (LOAD_LENGTH["stage_a"] + 2 * HEAD) + ROW_GAP + 0.50
VSS_RAIL      = 7.00     # taller than vdd's, since its drop moves the tail currents
VDD_RAIL      = 5.00

# Columns, on the 0.6 um grid of the fingers so that strips from above and
# below meet in the tail buses either merged or a full space apart
CELL_WIDTH    = 62.4
CELL_PITCH    = 65.4
STAGE_A_X     = 0.6
FEEDBACK_X    = 27.6
STAGE_B_X     = 38.4
TAIL_A_X      = 2.4
TAIL_F_X      = 28.8
TAIL_B_X      = 42.0
GAP_VERTICALS = {"osp": 34.6, "osn": 35.4, "outp": 36.2, "outn": 37.0}
LINK_VERTICALS = (0.9, 2.1)   # p and n, from the right edge of a cell

# Load strips in two rows, the lower row first: A and B are the two sides of
# the stage, D a dummy. The upper row holds the sides in mirrored order, so
# that both sides share one centroid across and up the cell, and a gradient's
# square and cross terms cancel as well.
LOAD_ORDER    = {"stage_a": ("DABBAD", "DBAABD"), "stage_b": ("DABD", "DBAD")}
LOAD_X        = {"stage_a": 0.39, "stage_b": 0.39 + 6 * STRIP_PITCH}
DROP_WIDTH    = 1.20     # met3 from a load head to its drain row, room for three via2 there
DROP_OFFSET   = 1.20     # of each drop from its column centre
DROP_PAD      = 1.00     # half width of the met2 under a drop


def row(cell, layer, centre, x0, x1, width=ROW_WIDTH):
    rules.row(cell, layer, centre, x0, x1, width)


# ------------------------------------------------------------------------------
# Transistor islands
# ------------------------------------------------------------------------------

def pair(cell, x0, finger, units, drain_rows, gate_rows):
    """Two devices in ABBA order of two-finger units, pads and sources below."""
    order = "ABBA" * (units // 2)
    island = Island(cell, x0, PAIR_TOP - finger, PAIR_TOP, 2 * len(order) + 2)
    bus_vias = (sum(TAIL_BUS) / 2 - 0.16, sum(TAIL_BUS) / 2 + 0.16)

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
        island.strip(drain, highest_drain + VIA_LANDING)
        via1(cell, island.column(drain), drain_rows[kind])

    # Sources
    for k in range(1, island.gates, 2):
        island.strip(k, bus_vias[0] - VIA_LANDING)
        for y in bus_vias:
            via1(cell, island.column(k), y)

    # Dummies, tied to the sources
    for k, outer, inner in ((0, 0, 1), (island.gates - 1, island.gates, island.gates - 1)):
        pad = island.dummy(k, -1)
        island.strip(outer, pad)
        left, right = sorted((island.column(outer), island.column(inner)))
        box(cell, "met1", left - STRIP / 2, bus_vias[0] - VIA_LANDING, right + STRIP / 2, pad + 0.145)
        for y in bus_vias:
            via1(cell, island.column(outer), y)
    return island


def tail(cell, x0, groups):
    """Unit fingers of one tail in groups by bias line, sources down into the rail, drains up."""
    lines = [line for line, count in groups for _ in range(count)]
    fingers = len(lines)
    island = Island(cell, x0, TAIL_BOTTOM, TAIL_TOP, fingers + 2)
    bus_vias = (sum(TAIL_BUS) / 2 - 0.16, sum(TAIL_BUS) / 2 + 0.16)

    # Gates on one bar above for each line, pads over the inner sources
    first = 1
    for line, count in groups:
        last = first + count - 1
        for k in range(first, last + 1):
            island.gate(k, False, True)
        bar = island.bar(island.gate_span(first)[0], island.gate_span(last)[1], +1)
        height = sum(BIAS_ROWS[line]) / 2
        pads = [k for k in range(first + 1, last + 1) if k % 2]
        if not pads:
            raise ValueError(f"{line} fingers {first} to {last} have no inner source for a gate pad")
        for k in pads:
            gate_contact(cell, island.column(k), bar)
            strip(cell, island.column(k), bar, height + VIA_LANDING)
            via1(cell, island.column(k), height)
        first = last + 1

    # Sources straight into the rail, the row's own vss strap; drains up to the bus
    sources = []
    for k in range(1, fingers + 2):
        if k % 2:
            island.strip(k, -0.2, width=SOURCE_STRIP)
            sources.append((island.column(k), [lines[g - 1] for g in (k - 1, k) if 1 <= g <= fingers]))
        else:
            island.strip(k, bus_vias[1] + VIA_LANDING)
            for y in bus_vias:
                via1(cell, island.column(k), y)

    # Dummies, on vss at a source end and on the tail at a drain end. A vss
    # dummy's tie is solid up to the contacts, since a notch next to the rail
    # breaks the wide-metal space of 0.28 um.
    island.dummy(0, -1)
    box(cell, "met1", island.column(0) - STRIP / 2, -0.2, island.column(1) + SOURCE_STRIP / 2, island.contacts[0][1])
    if fingers % 2:
        island.dummy(fingers + 1, +1)
        island.strip(fingers + 2, bus_vias[1] + VIA_LANDING)
        for y in bus_vias:
            via1(cell, island.column(fingers + 2), y)
    else:
        island.dummy(fingers + 1, -1)
        box(cell, "met1", island.column(fingers + 1) - SOURCE_STRIP / 2, -0.2, island.column(fingers + 2) + STRIP / 2,
            island.contacts[0][1])

    # Substrate taps at both ends
    for left in (x0 - TAP_SPACE - TAP_WIDTH, island.x1 + TAP_SPACE):
        box(cell, "tap", left, TAIL_BOTTOM, left + TAP_WIDTH, TAIL_TOP)
        box(cell, "psdm", left - IMPLANT, TAIL_BOTTOM - IMPLANT, left + TAP_WIDTH + IMPLANT, TAIL_TOP + IMPLANT)
        _, top = column_contacts(cell, left + TAP_WIDTH / 2, TAIL_BOTTOM, TAIL_TOP)
        strip(cell, left + TAP_WIDTH / 2, -0.2, top)

    island.sources = sources
    return island


# ------------------------------------------------------------------------------
# Poly resistors
# ------------------------------------------------------------------------------

def load_drop(cell, x, head, net, nets, rows):
    """met3 from a strip's lower head down across both drain rows, via on its own row."""
    box(cell, "met2", x - DROP_PAD, head[0], x + DROP_PAD, head[1])
    cuts(cell, "via1", x - DROP_PAD + 0.05, head[0] + 0.1, x + DROP_PAD - 0.05, head[1] - 0.1, VIA1, 0.4)
    cuts(cell, "via2", x - 0.5, head[0] + 0.1, x + 0.5, head[1] - 0.1, VIA2, 0.45)
    box(cell, "met3", x - DROP_WIDTH / 2, min(rows[other] for other in nets) - 0.2, x + DROP_WIDTH / 2, head[1])
    for offset in (-0.4, 0.0, 0.4):
        via2(cell, x + offset, rows[net])


def load_group(cell, stage, nets, rows):
    """Loads of one stage in two rows of strips; returns the drawn strip widths of each side."""
    x0, length = LOAD_X[stage], LOAD_LENGTH[stage]
    orders = LOAD_ORDER[stage]
    columns = len(orders[0])
    height = length + 2 * HEAD
    bases = (RESISTOR_BASE, RESISTOR_BASE + height + ROW_GAP)
    right = x0 + columns * STRIP_PITCH - RESISTOR_SPACE
    widths = {net: [] for net in nets}

    # Strips. Drops sit on the outer side of a column in the lower row and on
    # the inner side in the upper row, mirrored about the middle of the group,
    # so that both sides of the stage get the same drops and crossings.
    for k in range(columns):
        left = x0 + k * STRIP_PITCH
        centre = left + RESISTOR_WIDTH / 2
        outward = -1 if 2 * k < columns - 1 else 1
        heads = [resistor(cell, left, base, length, RESISTOR_WIDTH) for base in bases]
        kinds = [order[k] for order in orders]
        if "D" in kinds:
            if kinds != ["D", "D"]:
                raise ValueError(f"{stage}: column {k} mixes a dummy with a load")
            continue
        for row_index, ((bottom, _), kind) in enumerate(zip(heads, kinds)):
            net = nets["AB".index(kind)]
            widths[net].append(RESISTOR_WIDTH)
            side = outward if row_index == 0 else -outward
            load_drop(cell, centre + side * DROP_OFFSET, bottom, net, nets, rows)
        top = heads[1][1]
        box(cell, "met1", left + 0.02, top[0], left + RESISTOR_WIDTH - 0.02, CELL_HEIGHT + 0.5)

    # vdd strap over the top heads of the lower row
    strap = (bases[0] + HEAD + length - 0.02, bases[0] + height + STRAP_REACH)
    for layer in ("met1", "met2"):
        box(cell, layer, x0 + 0.02, strap[0], right - 0.02, strap[1])
    cuts(cell, "via1", x0 + 0.1, strap[0] + 0.1, right - 0.1, strap[1] - 0.1, VIA1, 0.4)

    # Dummies shorted and stacked up to the rail, which also feeds the strap
    for k in (0, columns - 1):
        left = x0 + k * STRIP_PITCH
        box(cell, "met1", left + 0.02, bases[0] + 0.06, left + RESISTOR_WIDTH - 0.02, CELL_HEIGHT + 0.5)
        for layer in ("met2", "met3"):
            box(cell, layer, left + 0.02, strap[0], left + RESISTOR_WIDTH - 0.02, CELL_HEIGHT + 0.5)
        cuts(cell, "via2", left + 0.1, strap[0] + 0.1, left + RESISTOR_WIDTH - 0.1, strap[1] - 0.1, VIA2, 0.45)

    # Markers reach half a strip space sideways, so that those of the two
    # stages meet rather than leave a gap under their spacing rules
    top, side = bases[1] + height, RESISTOR_SPACE / 2
    box(cell, "psdm", x0 - side, bases[0] - 0.11, right + side, top + 0.11)
    box(cell, "rpm", x0 - side, bases[0] - 0.2, right + side, top + 0.2)
    return widths


# ------------------------------------------------------------------------------
# Gain cell
# ------------------------------------------------------------------------------

def gain_cell():
    cell = gdstk.Cell("la_gain")
    gate_shift_b = PAIR_TOP - 6.0 - PAIR_BOTTOM
    gate_shift_feedback = PAIR_TOP - 4.0 - PAIR_BOTTOM

    # Stage A: xm1 (A) drives osn from inp, xm2 (B) osp from inn
    stage_a = pair(cell, STAGE_A_X, 7.0, 10, {"A": DRAIN_FAR, "B": DRAIN_NEAR}, {"A": GATE_FAR, "B": GATE_NEAR})

    # Feedback pair: xm5 (A) drives osp from outp, xm6 (B) osn from outn
    feedback = pair(cell, FEEDBACK_X, 4.0, 2, {"A": DRAIN_NEAR, "B": DRAIN_FAR},
                    {"A": GATE_FAR + gate_shift_feedback, "B": GATE_NEAR + gate_shift_feedback})

    # Stage B: xm3 (A) drives outn from osp, xm4 (B) outp from osn
    stage_b = pair(cell, STAGE_B_X, 6.0, 8, {"A": DRAIN_FAR, "B": DRAIN_NEAR},
                   {"A": GATE_FAR + gate_shift_b, "B": GATE_NEAR + gate_shift_b})

    # Tails
    tails = {"tail_a":        tail(cell, TAIL_A_X, (("vbn", 35),)),
             "tail_feedback": tail(cell, TAIL_F_X, (("vbn", 4), ("vbr", 3))),
             "tail_b":        tail(cell, TAIL_B_X, (("vbn", 21),))}
    for name, above in (("tail_a", stage_a), ("tail_feedback", feedback), ("tail_b", stage_b)):
        below = tails[name]
        row(cell, "met2", sum(TAIL_BUS) / 2, min(above.x0, below.x0 - 0.3), max(above.x1, below.x1 + 0.3), TAIL_BUS[1] - TAIL_BUS[0])

    # Drain rows: osp and osn over stage A and the feedback pair, outp and outn over stage B
    drains = {"osp": DRAIN_NEAR, "osn": DRAIN_FAR, "outp": DRAIN_NEAR, "outn": DRAIN_FAR}
    for net in ("osp", "osn"):
        row(cell, "met2", drains[net], STAGE_A_X, GAP_VERTICALS[net] + 0.285)
    for net in ("outp", "outn"):
        row(cell, "met2", drains[net], GAP_VERTICALS[net] - 0.285, CELL_WIDTH)

    # Gate rows: inp and inn from the left edge, the rest from the gap between
    # the feedback pair and stage B, each near row meeting a far drain row so
    # that both nets of a pair climb the same height
    row(cell, "met2", GATE_FAR, 0.0, stage_a.x1)
    row(cell, "met2", GATE_NEAR, 0.0, stage_a.x1)
    gates = {"outp": GATE_FAR + gate_shift_feedback, "outn": GATE_NEAR + gate_shift_feedback,
             "osp": GATE_FAR + gate_shift_b, "osn": GATE_NEAR + gate_shift_b}
    for net in ("outp", "outn"):
        row(cell, "met2", gates[net], feedback.x0, GAP_VERTICALS[net] + 0.285)
    for net in ("osp", "osn"):
        row(cell, "met2", gates[net], GAP_VERTICALS[net] - 0.285, stage_b.x1)
    for net, x in GAP_VERTICALS.items():
        box(cell, "met3", x - 0.2, gates[net] - 0.2, x + 0.2, drains[net] + 0.2)
        via2(cell, x, gates[net])
        via2(cell, x, drains[net])

    # Loads
    loads = {"stage_a": load_group(cell, "stage_a", ("osp", "osn"), drains),
             "stage_b": load_group(cell, "stage_b", ("outp", "outn"), drains)}
    return cell, tails, loads


# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------

def core():
    gain, tails, loads = gain_cell()
    cell = gdstk.Cell("la_core")
    width = 2 * CELL_PITCH + CELL_WIDTH
    for i in range(3):
        cell.add(gdstk.Reference(gain, (i * CELL_PITCH, 0)))

    # Rails and bias lines
    vias = rail(cell, -VSS_RAIL, 0, width)
    rail(cell, CELL_HEIGHT, CELL_HEIGHT + VDD_RAIL, width)
    for bounds in BIAS_ROWS.values():
        row(cell, "met2", sum(bounds) / 2, 0, width, bounds[1] - bounds[0])

    # Links from each cell's outputs to the next one's inputs
    gate_below = {DRAIN_NEAR: GATE_FAR, DRAIN_FAR: GATE_NEAR}
    names = (("a1p", "a1n"), ("a2p", "a2n"))
    for i in range(2):
        edge = i * CELL_PITCH + CELL_WIDTH
        for offset, drain, name in zip(LINK_VERTICALS, (DRAIN_NEAR, DRAIN_FAR), names[i]):
            x, gate = edge + offset, gate_below[drain]
            row(cell, "met2", drain, edge - 0.1, x + 0.285)
            row(cell, "met2", gate, x - 0.285, edge + CELL_PITCH - CELL_WIDTH + 0.1)
            box(cell, "met3", x - 0.2, gate - 0.2, x + 0.2, drain + 0.2)
            via2(cell, x, drain)
            via2(cell, x, gate)
            label(cell, "met3", name, x, (gate + drain) / 2)

    # Ports
    label(cell, "met2", "inp", 0.3, GATE_FAR)
    label(cell, "met2", "inn", 0.3, GATE_NEAR)
    label(cell, "met2", "osp", STAGE_A_X + 0.3, DRAIN_NEAR)
    label(cell, "met2", "osn", STAGE_A_X + 0.3, DRAIN_FAR)
    label(cell, "met2", "outp", width - 0.3, DRAIN_NEAR)
    label(cell, "met2", "outn", width - 0.3, DRAIN_FAR)
    label(cell, "met2", "vbn", 0.3, sum(VBN_ROW) / 2)
    label(cell, "met2", "vbr", 0.3, sum(VBR_ROW) / 2)
    label(cell, "met1", "vdd", width / 2, CELL_HEIGHT + VDD_RAIL / 2)
    label(cell, "met1", "vss", width / 2, -VSS_RAIL / 2)
    return gain, cell, tails, loads, vias, width


# ------------------------------------------------------------------------------
# Drop on vss
# ------------------------------------------------------------------------------

def vss_drop(tails, vias, width, setting):
    """Worst static drop from a tail source to the vss label in one setting, in V.

    The rail is taken as one sheet of its four metals in parallel, and all of
    a tail's current as climbing the via stack under its own row. The licons
    and mcons of each finger are left out: the bias diode's fingers carry
    about the same current through the same contacts, so both shift alike.
    """
    siemens_per_square = sum(1 / SHEET[layer] for layer in ("met1", "met2", "met3", "met4"))
    rail_ohm_per_um = 1 / (siemens_per_square * VSS_RAIL)
    strip_ohm = SHEET["met1"] * ((TAIL_TOP - TAIL_BOTTOM) / 2 + TAIL_BOTTOM + 0.2) / SOURCE_STRIP
    pin = width / 2    # where core() puts the vss label

    # Only the fingers on a live bias line carry current
    live = SETTINGS[setting]
    injections = []
    for i in range(3):
        for name, island in tails.items():
            total = TAIL_CURRENT[setting][name]
            fingers = sum(line in live for _, lines in island.sources for line in lines)
            length = island.x1 - island.x0
            stack_ohm = sum(VIA_OHMS[layer] / (vias[layer] * length) for layer in vias)
            for x, lines in island.sources:
                current = total * sum(line in live for line in lines) / fingers
                local = current * strip_ohm + total * stack_ohm
                injections.append((i * CELL_PITCH + x, current, local, f"x{i + 1} {name}"))

    worst = (0.0, "")
    for x, _, local, where in injections:
        rail_drop = 0.0
        for other_x, current, _, _ in injections:
            if (other_x - pin) * (x - pin) > 0:
                rail_drop += current * rail_ohm_per_um * min(abs(x - pin), abs(other_x - pin))
        worst = max(worst, (local + rail_drop, where))
    return worst


# ------------------------------------------------------------------------------
# Load current density
# ------------------------------------------------------------------------------

def load_density(loads, setting):
    """Worst current per um of drawn strip width in any load in one setting, in uA/um.

    A fully switched cell puts its whole stage A tail into one stage A load,
    while the feedback current flows in the other. In x1 the whole correction
    tail can land on either load.
    """
    worst_current = WORST_CURRENT[setting]
    cases = []
    for i in range(3):
        correction = worst_current["correction"] if i == 0 else 0.0
        current = max(worst_current["tail_a"], worst_current["tail_feedback"]) + correction
        cases.append((current, "stage_a", f"stage A load of x{i + 1}"))
        cases.append((worst_current["tail_b"], "stage_b", f"stage B load of x{i + 1}"))

    worst = (0.0, "")
    for current, stage, where in cases:
        for widths in loads[stage].values():
            if not widths:
                raise ValueError(f"{where} has no strips")
            density = current / sum(widths) * 1e6
            note = f"{where}, {current * 1e3:.2f} mA in {len(widths)} strips of {min(widths):.2f} um"
            worst = max(worst, (density, note))
    return worst


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    gain, top, tails, loads, vias, width = core()
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"cell_area_um2      = {CELL_WIDTH * CELL_HEIGHT:.0f}    ({CELL_WIDTH:.2f} x {CELL_HEIGHT:.2f} um between the rails)")
    print(f"core_area_um2      = {(x1 - x0) * (y1 - y0):.0f}    ({x1 - x0:.2f} x {y1 - y0:.2f} um)")

    # No GDS is written over either limit in either setting, so that make stops here on every run
    failures = []
    for setting in SETTINGS:
        drop, where = vss_drop(tails, vias, width, setting)
        density, strips = load_density(loads, setting)
        print(f"vss_drop_mv        = {drop * 1e3:.2f}    ({setting}, worst tail source, {where}, to the vss pin)")
        print(f"density_ua_per_um  = {density:.1f}    ({setting}, {strips})")
        if density > DENSITY_LIMIT:
            failures.append(f"{density:.1f} uA/um in a load strip at {setting}, over the {DENSITY_LIMIT:.0f} uA/um of the model")
        if drop > DROP_LIMIT:
            failures.append(f"{drop * 1e3:.2f} mV of vss drop under a tail at {setting}, over {DROP_LIMIT * 1e3:.0f} mV")
    if failures:
        sys.exit("\n".join(f"la_core: {failure}" for failure in failures))

    library = gdstk.Library("la_core", unit=1e-6, precision=1e-9)
    library.add(gain, top)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    print(f"wrote {OUTPUT}")
