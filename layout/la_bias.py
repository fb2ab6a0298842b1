# ==============================================================================
# la_bias.py    Layout of the mirror bias block la_bias
# ==============================================================================

import pathlib
import sys

import gdstk

from rules import (COLUMN, HEAD, IMPLANT, NWELL_ENCLOSE, SHEET, STRIP, TAP_SPACE, TAP_WIDTH, VIA_LANDING, VIA_OHMS,
                   DENSITY_LIMIT, Island, box, cuts, gate_contact, label, mim, rail, resistor, resistor_markers, row,
                   strip, tap, via1, via2, via3)

OUTPUT = pathlib.Path("build/layout/la_bias.gds")

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Heights from the bottom of the vdd rail. The pfets stand on the vdd rail,
# the nfets hang from the vss rail, and the met2 tracks run between them.
VDD_RAIL      = 3.00
P_BOTTOM      = 4.00     # diffusion bottom of every pfet
MIRROR_FINGER = 7.50
TRACK_WIDTH   = 0.40
TRACK_PITCH   = 0.70
FIRST_TRACK   = 12.75
N_TOP         = 31.40    # diffusion top of every nfet
TAP_HEIGHT    = 3.00
VSS_BOTTOM    = 32.00
VSS_RAIL      = 3.00
HEIGHT        = VSS_BOTTOM + VSS_RAIL
VBB_PORT      = VSS_BOTTOM - 0.50    # met2 pad of vbb under the vss rail
WELL_TAP      = (VDD_RAIL + 0.20, VDD_RAIL + 0.61)    # n tap along the whole well, under the pfets

# Tracks from the bottom up. Nets on one track never overlap along it. The
# five lines of the pfet row take the lowest tracks, so that any nfet above
# the row can reach a higher track past the row's drains.
TRACKS = (
    ("vbp",),
    ("vref",),
    ("vbd",),
    ("nb", "iref"),
    ("ng", "rate"),
    ("nref",),
    ("nv", "fast"),
    ("nr1", "pd"),
    ("nf",),
    ("vbb",),
    ("vbg",),
    ("vbr",),
    ("vcm",),
    ("pdi",),
    ("pdb",),
    ("fastb",),
    ("fasti",),
    ("rateb",),
    ("ratei",),
)
TRACK_Y = {net: FIRST_TRACK + i * TRACK_PITCH for i, nets in enumerate(TRACKS) for net in nets}
LEFT_PORTS  = ("vbg", "vbr", "vbd", "vref", "pdi", "pdb", "fasti", "fastb", "vcm")
RIGHT_PORTS = ("iref", "pd", "fast", "rate")

# Columns
BANK_X        = 0.50
MIRROR_X      = 31.50
LOGIC_X       = MIRROR_X + 36.00
PAD_OFFSET    = 0.525    # side pad of a small device from its diffusion, so that pad and drain sit 1.2 um apart
SPACING       = 0.60     # between the outlines of two small devices
EDGE          = 1.00     # from the last device to the right edge

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Mirror units of the pfet row, two fingers of 7.5 um each, palindromic so
# that every line shares the row's centroid: A xmpd, G xpg, B xpb, D xpd, R xpr
MIRROR_ORDER = "DGBADGBARDGBARABGDRABGDABGD"
MIRROR_NETS  = {"A": "vbp", "G": "ng", "B": "nb", "D": "vbd", "R": "vref"}

# Line diodes xdb, xdg, xdd above the units B, G and D that feed them, and the
# nref row above source columns of the pfet row
DIODE_UNIT    = 15       # first unit of "BGD" in MIRROR_ORDER
NREF_COLUMN   = 21       # pfet row column under nref's drain
CLAMP_COLUMNS = (3, 7, 11, 41, 45, 49)

# Clamps above the pfet row: (name, drain, gate, width)
CLAMPS = (("xcrp", "vref", "pdi", 1.0), ("xcd", "vbd", "pdi", 2.0), ("xcref", "nref", "pdi", 1.0),
          ("xcg", "vbg", "pdi", 2.0), ("xcb", "vbb", "pdi", 2.0), ("xcrb", "vbr", "rateb", 2.0))

# Small devices right of the pfet row, nfet above pfet where both exist:
# (name, finger width, columns, gates, pad side), l=0.15 throughout
LOGIC = (
    (("xdr", 5.0, ("nr1", "vref", "nr1", "vref"), ("vref",) * 3, 1), None),
    (None, ("xcbp", 1.0, ("vdd", "vbp"), ("pdb",), "left")),
    (None, ("xsv", 4.0, ("vcm", "nf"), ("pdi",), "left")),
    (("xsrbn", 2.0, ("vbr", "vbg"), ("ratei",), "left"), ("xsrbp", 4.0, ("vbr", "vbg"), ("rateb",), "right")),
    (("xrin", 2.0, ("vss", "ratei"), ("rateb",), "left"), ("xrip", 4.0, ("vdd", "ratei"), ("rateb",), "left")),
    (("xibfn", 2.0, ("vss", "fasti"), ("fastb",), "left"), ("xibfp", 4.0, ("vdd", "fasti"), ("fastb",), "left")),
    (("xibpn", 2.0, ("vss", "pdi"), ("pdb",), "left"), ("xibpp", 4.0, ("vdd", "pdi"), ("pdb",), "left")),
    (("xsrn", 5.0, ("nref", "iref", "nref"), ("pdb",) * 2, "left"),
     ("xsrp", 5.0, ("nref", "iref", "nref", "iref", "nref"), ("pdi",) * 4, "right")),
    (("xran", 2.0, ("rateb", None, "vss"), ("rate", "pdb"), "left"),
     ("xrap", 2.0, ("vdd", "rateb", "vdd"), ("rate", "pdb"), "left")),
    (("xifn", 1.0, ("vss", "fastb"), ("fast",), "left"), ("xifp", 2.0, ("vdd", "fastb"), ("fast",), "left")),
    (("xipdn", 1.0, ("vss", "pdb"), ("pd",), "left"), ("xipdp", 2.0, ("vdd", "pdb"), ("pd",), "left")),
)

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

RESISTOR_WIDTH = 1.41
BANK_GAP       = 0.62    # wider than the rule, so that a riser from a lower head passes between strips
BANK_PITCH     = RESISTOR_WIDTH + BANK_GAP
BANK_BOTTOM    = VDD_RAIL + 0.60
RISER_WIDTH    = RESISTOR_WIDTH - 0.04    # xrr's rise to the vss rail, as wide as its head

# Strips in series from left to right: (name, strip length, strips, net at
# the first head, net at the last head, first head at the top)
BANK = (
    ("xrv", 4.15, 4, "vdd", "nv", False),
    ("xrf", 4.10, 2, "nv", "nf", False),
    ("xrr", 3.50, 4, "nr1", "vss", True),
    ("xrg", 2.00, 1, "vbg", "ng", True),
    ("xrb", 2.00, 1, "vbb", "nb", True),
)

# Worst static current of each resistor over the five corners and both
# settings, from an operating point of cells/la_bias.spice with 100 uA into
# iref: xrv carries xnv's current (ff_cold), xrr xpr's (ff_hot). vcm feeds a
# termination whose source sits at vcm, and vbg and vbb only reach gates, so
# xrf, xrg and xrb carry no static current.
RESISTOR_CURRENT = {"xrv": 114e-6, "xrr": 108e-6, "xrf": 0.0, "xrg": 0.0, "xrb": 0.0}

# Worst rail currents, from the same operating point at ff_hot, the corner of
# the largest supply current (1.12 mA from vdd)
UNIT_CURRENT = {"A": 210e-6 / 6, "G": 230e-6 / 6, "B": 230e-6 / 6, "D": 230e-6 / 6, "R": 108e-6 / 3}
NREF_CURRENT = {"xdref": 100e-6, "xmpn": 210e-6, "xnv": 113e-6}
DIODE_CURRENT = 230e-6
DROP_LIMIT    = 3e-3     # V, worst source to its rail's pin

# ------------------------------------------------------------------------------
# MIM
# ------------------------------------------------------------------------------

MIM_X     = MIRROR_X + 7.0
MIM_SIZE  = 20.0
MIM_Y     = N_TOP + 0.30 - MIM_SIZE
MIM_TAP_X = MIM_X - 1.70   # via stack from the top plate down to the vref track, 1.2 um off the bottom plate


class Wires:
    """Verticals and tracks of the block, with a check that no two nets touch."""

    def __init__(self, cell):
        self.cell, self.verticals, self.reach = cell, [], {}

    def drop(self, x, y, net):
        """met1 from height y to the net's track, with its via1."""
        track = TRACK_Y[net]
        end = track - VIA_LANDING if y > track else track + VIA_LANDING
        strip(self.cell, x, min(y, end), max(y, end))
        via1(self.cell, x, track)
        self.verticals.append((x, min(y, end), max(y, end), net))
        self.reach.setdefault(net, []).append(x)

    def check(self):
        clearance = STRIP + 0.14
        for i, (x, low, high, net) in enumerate(self.verticals):
            for other_x, other_low, other_high, other in self.verticals[i + 1:]:
                if net != other and abs(x - other_x) < clearance and low < other_high + 0.14 and other_low < high + 0.14:
                    raise ValueError(f"{net} at x {x:.3f} meets {other} at x {other_x:.3f}")

    def tracks(self, width):
        spans = {}
        for net, xs in self.reach.items():
            left = 0.0 if net in LEFT_PORTS else min(xs) - 0.3
            right = width if net in RIGHT_PORTS else max(xs) + 0.3
            spans[net] = (left, right)
            row(self.cell, "met2", TRACK_Y[net], left, right, TRACK_WIDTH)
        for nets in TRACKS:
            placed = sorted(spans[net] + (net,) for net in nets)
            for (_, right, net), (left, _, other) in zip(placed, placed[1:]):
                if left < right + 0.3:
                    raise ValueError(f"{net} and {other} overlap on one track")


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

def rail_strip(cell, island, k, polarity):
    """Column k straight into its rail."""
    island.strip(k, VDD_RAIL - 0.2 if polarity == "p" else VSS_BOTTOM + 0.2)


def mirror_row(cell, wires):
    """The pfet units off vbp in one row, sources down into the vdd rail, drains up."""
    gates = 2 * len(MIRROR_ORDER) + 2
    island = Island(cell, MIRROR_X, P_BOTTOM, P_BOTTOM + MIRROR_FINGER, gates, polarity="p")
    for k in range(gates):
        island.gate(k, False, True)
    bar = island.bar(island.gate_span(1)[0], island.gate_span(gates - 2)[1], +1)

    # Sources, and a vbp pad over every inner source
    sources = []
    for k in range(1, gates, 2):
        rail_strip(cell, island, k, "p")
        sources.append(island.column(k))
        if 1 < k < gates - 1:
            gate_contact(cell, island.column(k), bar)
            wires.drop(island.column(k), bar, "vbp")

    # Drains
    for u, kind in enumerate(MIRROR_ORDER):
        k = 2 + 2 * u
        wires.drop(island.column(k), island.contacts[k][0], MIRROR_NETS[kind])

    # Dummies on vdd
    for k, outer, inner in ((0, 0, 1), (gates - 1, gates, gates - 1)):
        pad = island.dummy(k, +1)
        left, right = sorted((island.column(outer), island.column(inner)))
        box(cell, "met1", left - STRIP / 2, VDD_RAIL - 0.2, right + STRIP / 2, pad + 0.145)
    return island, sources


def diode_row(cell, wires, mirror):
    """xdb, xdg and xdd in one island with vss dummies, each drain over its feeding unit."""
    nets = ("nb", "ng", "vbd")
    x0 = mirror.column(2 + 2 * DIODE_UNIT) - 2 * mirror.pitch - COLUMN / 2
    island = Island(cell, x0, N_TOP - 5.0, N_TOP, 2 * len(nets) + 2)
    for k in range(island.gates):
        island.gate(k, k not in (0, island.gates - 1), False)
    for i, net in enumerate(nets):
        drain = 2 + 2 * i
        bar = island.bar(island.gate_span(drain - 1)[0], island.gate_span(drain)[1], -1)
        gate_contact(cell, island.column(drain), bar)
        wires.drop(island.column(drain), island.contacts[drain][1], net)
    sources = []
    for k in range(1, island.gates + 1, 2):
        rail_strip(cell, island, k, "n")
        sources.append(island.column(k))
    for k, outer, inner in ((0, 0, 1), (island.gates - 1, island.gates, island.gates - 1)):
        pad = island.dummy(k, -1)
        left, right = sorted((island.column(outer), island.column(inner)))
        box(cell, "met1", left - STRIP / 2, pad - 0.145, right + STRIP / 2, VSS_BOTTOM + 0.2)
    return island, sources


def nref_row(cell, wires, mirror):
    """xdref, xmpn and xnv off nref in one island, each drain over a source of the pfet row.

    Both end columns are drains, so each dummy is tied to its neighbour's
    drain and drops out as a shorted device.
    """
    x0 = mirror.column(NREF_COLUMN) - COLUMN / 2 - mirror.pitch
    island = Island(cell, x0, N_TOP - 5.0, N_TOP, 6)
    for k in range(6):
        island.gate(k, True, False)
    bar = island.bar(island.gate_span(0)[0], island.gate_span(4)[1], -1)
    gate_contact(cell, island.column(1), bar)
    for k, net in ((1, "nref"), (3, "vbp"), (5, "nv")):
        wires.drop(island.column(k), island.contacts[k][1], net)
    sources = []
    for k in (2, 4):
        rail_strip(cell, island, k, "n")
        sources.append(island.column(k))

    # Dummies: the left one shares the nref bar, the right one has its own
    low, high = island.contacts[0]
    box(cell, "met1", island.column(0) - STRIP / 2, low, island.column(1) + STRIP / 2, high)
    pad = island.dummy(5, -1)
    box(cell, "met1", island.column(5) - STRIP / 2, pad - 0.145, island.column(6) + STRIP / 2, high)
    return island, sources


def device(cell, wires, x0, polarity, finger, columns, gates, pad):
    """One small device of l=0.15; pad is "left", "right" or a column index for a diode."""
    fingers = len(gates)
    bottom, top = (P_BOTTOM, P_BOTTOM + finger) if polarity == "p" else (N_TOP - finger, N_TOP)
    side = +1 if polarity == "p" else -1
    island = Island(cell, x0, bottom, top, fingers, length=0.15, polarity=polarity)
    rail_net = "vdd" if polarity == "p" else "vss"
    for k in range(fingers):
        island.gate(k, side < 0, side > 0)

    # Gate bars, the first group padded on the left and the last on the right
    groups = []
    for k, net in enumerate(gates):
        if groups and groups[-1][0] == net:
            groups[-1][2] = k
        else:
            groups.append([net, k, k])
    for i, (net, first, last) in enumerate(groups):
        left, right = island.gate_span(first)[0], island.gate_span(last)[1]
        if isinstance(pad, int):
            x = island.column(pad)
        elif (len(groups) == 1 and pad == "left") or (len(groups) > 1 and i == 0):
            x = x0 - PAD_OFFSET
        else:
            x = island.x1 + PAD_OFFSET
        y = island.bar(min(left, x - 0.135), max(right, x + 0.135), side)
        gate_contact(cell, x, y)
        wires.drop(x, y, net)

    # Columns
    for k, net in enumerate(columns):
        if net == rail_net:
            rail_strip(cell, island, k, polarity)
        elif net is None:
            island.strip(k, island.contacts[k][0])
        else:
            wires.drop(island.column(k), island.contacts[k][0] if side > 0 else island.contacts[k][1], net)
    return island


def extent(x0, spec):
    """Left and right outline of a small device, pads included."""
    _, _, columns, _, pad = spec
    x1 = x0 + (len(columns) - 1) * 0.5 + COLUMN
    groups = len(set(spec[3]))
    left = x0 - PAD_OFFSET - 0.2 if pad == "left" or groups > 1 else x0
    right = x1 + PAD_OFFSET + 0.2 if pad == "right" or groups > 1 else x1
    return left, right


# ------------------------------------------------------------------------------
# Taps and well
# ------------------------------------------------------------------------------

def substrate_tap(cell, x0):
    tap(cell, x0, N_TOP - TAP_HEIGHT, N_TOP, "p")
    strip(cell, x0 + TAP_WIDTH / 2, N_TOP - TAP_HEIGHT + 0.1, VSS_BOTTOM + 0.2)


# ------------------------------------------------------------------------------
# Resistor bank
# ------------------------------------------------------------------------------

def bank(cell, wires):
    """Series strips side by side with a shorted dummy at each end; returns strip widths and the vbb riser."""
    widths = {}
    slot = 0
    longest = max(length for _, length, _, _, _, _ in BANK)

    def dummy(left):
        resistor(cell, left, BANK_BOTTOM, longest, RESISTOR_WIDTH)
        box(cell, "met1", left + 0.02, VDD_RAIL - 0.2, left + RESISTOR_WIDTH - 0.02,
            BANK_BOTTOM + longest + 2 * HEAD - 0.02)

    dummy(BANK_X)
    slot += 1
    vbb_x = None
    for name, length, count, first, last, first_on_top in BANK:
        heads = []
        for i in range(count):
            left = BANK_X + slot * BANK_PITCH
            heads.append((left, resistor(cell, left, BANK_BOTTOM, length, RESISTOR_WIDTH)))
            slot += 1
        widths[name] = [RESISTOR_WIDTH] * count

        # Jumpers alternate between the two ends
        for i in range(count - 1):
            on_top = first_on_top if i % 2 else not first_on_top
            (left, ends), (right, other) = heads[i], heads[i + 1]
            span = ends[1] if on_top else ends[0]
            box(cell, "met1", left + 0.02, span[0], right + RESISTOR_WIDTH - 0.02, span[1])

        # Ends: a top head rises from its centre, a lower head through the gap outside it
        last_on_top = first_on_top if count % 2 == 0 else not first_on_top
        for (left, ends), on_top, net, outward in ((heads[0], first_on_top, first, -1),
                                                   (heads[-1], last_on_top, last, +1)):
            centre = left + RESISTOR_WIDTH / 2
            if net == "vdd":
                strip(cell, centre, VDD_RAIL - 0.2, ends[0][0] + 0.1)
            elif net == "vss":
                strip(cell, centre, ends[1][1] - 0.1, VSS_BOTTOM + 0.2, RISER_WIDTH)
            elif on_top:
                wires.drop(centre, ends[1][1] - 0.1, net)
                if net == "vbb":
                    vbb_x = centre
            else:
                riser = centre + outward * (RESISTOR_WIDTH + BANK_GAP) / 2
                box(cell, "met1", centre, ends[0][0], riser, ends[0][1])
                wires.drop(riser, ends[0][0] + 0.1, net)
    dummy(BANK_X + slot * BANK_PITCH)
    right = BANK_X + slot * BANK_PITCH + RESISTOR_WIDTH
    resistor_markers(cell, BANK_X, BANK_BOTTOM, right, BANK_BOTTOM + longest + 2 * HEAD, side=0.3)
    return widths, vbb_x


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def block():
    cell = gdstk.Cell("la_bias")
    wires = Wires(cell)
    widths, vbb_x = bank(cell, wires)

    # pfet row and the nfets above it
    mirror, p_sources = mirror_row(cell, wires)
    diodes, diode_sources = diode_row(cell, wires, mirror)
    nref, nref_sources = nref_row(cell, wires, mirror)
    for (name, drain, gate, width), column in zip(CLAMPS, CLAMP_COLUMNS):
        x0 = mirror.column(column) + PAD_OFFSET
        device(cell, wires, x0, "n", width, ("vss", drain), (gate,), "left")

    # Small devices, left to right
    cursor = LOGIC_X
    for nfet, pfet in LOGIC:
        specs = [spec for spec in (nfet, pfet) if spec]
        left = min(extent(0.0, spec)[0] for spec in specs)
        x0 = cursor - left
        for polarity, spec in (("n", nfet), ("p", pfet)):
            if spec:
                _, finger, columns, gates, pad = spec
                device(cell, wires, x0, polarity, finger, columns, gates, pad)
        cursor = x0 + max(extent(0.0, spec)[1] for spec in specs) + SPACING
    width = cursor - SPACING + EDGE + TAP_SPACE + TAP_WIDTH

    # Taps, and the well over every pfet
    for x in (mirror.x0 - TAP_SPACE - TAP_WIDTH, nref.x1 + TAP_SPACE, mirror.x1 + TAP_SPACE,
              width - EDGE / 2 - TAP_WIDTH):
        substrate_tap(cell, x)
    well_left = mirror.x0 - TAP_SPACE - TAP_WIDTH - NWELL_ENCLOSE
    well_right = width - EDGE / 2 + NWELL_ENCLOSE
    box(cell, "nwell", well_left, VDD_RAIL - 0.2, well_right, P_BOTTOM + MIRROR_FINGER + 0.4)

    # One tap along the well's foot, since taps at the ends of the pfet row
    # leave its middle over 15 um from a tap
    tap_left, tap_right = well_left + NWELL_ENCLOSE, well_right - NWELL_ENCLOSE
    box(cell, "tap", tap_left, WELL_TAP[0], tap_right, WELL_TAP[1])
    box(cell, "nsdm", tap_left - IMPLANT, WELL_TAP[0] - IMPLANT, tap_right + IMPLANT, WELL_TAP[1] + IMPLANT)
    middle = sum(WELL_TAP) / 2
    cuts(cell, "licon", tap_left + 0.1, middle - 0.085, tap_right - 0.1, middle + 0.085, 0.17, 0.34)
    box(cell, "li", tap_left + 0.02, middle - 0.165, tap_right - 0.02, middle + 0.165)
    cuts(cell, "mcon", tap_left + 0.1, middle - 0.085, tap_right - 0.1, middle + 0.085, 0.17, 0.36)
    box(cell, "met1", tap_left, VDD_RAIL - 0.2, tap_right, WELL_TAP[1])

    # Decoupling of vref: bottom plate into the vss rail, top plate out to the
    # left and down onto the vref track
    plate = mim(cell, MIM_X, MIM_Y, MIM_SIZE, MIM_SIZE)
    box(cell, "met3", MIM_X - 0.2, MIM_Y + MIM_SIZE, MIM_X + MIM_SIZE + 0.2, VSS_BOTTOM + 0.5)
    track = TRACK_Y["vref"]
    box(cell, "met4", MIM_TAP_X - 0.2, track - 0.3, plate[0] + 1.0, track + 0.3)
    via3(cell, MIM_TAP_X, track)
    via2(cell, MIM_TAP_X, track)
    box(cell, "met3", MIM_TAP_X - 0.25, track - 0.25, MIM_TAP_X + 0.25, track + 0.25)
    wires.reach["vref"].append(MIM_TAP_X)

    # Rails, tracks and the vbb port under the vss rail
    vdd_vias = rail(cell, 0.0, VDD_RAIL, width)
    vss_vias = rail(cell, VSS_BOTTOM, HEIGHT, width)
    strip(cell, vbb_x, TRACK_Y["vbb"], VBB_PORT + VIA_LANDING)
    box(cell, "met2", vbb_x - 0.2, VBB_PORT - 0.3, vbb_x + 0.2, VBB_PORT + 0.3)
    via1(cell, vbb_x, VBB_PORT)
    wires.check()
    wires.tracks(width)

    # Ports
    for net in LEFT_PORTS:
        label(cell, "met2", net, 0.3, TRACK_Y[net])
    for net in RIGHT_PORTS:
        label(cell, "met2", net, width - 0.3, TRACK_Y[net])
    label(cell, "met2", "vbb", vbb_x, VBB_PORT)
    label(cell, "met1", "vdd", width / 2, VDD_RAIL / 2)
    label(cell, "met1", "vss", width / 2, VSS_BOTTOM + VSS_RAIL / 2)

    sources = {"p": (p_sources, mirror), "n_diode": (diode_sources, diodes), "n_ref": (nref_sources, nref)}
    return cell, width, widths, sources, {"vdd": vdd_vias, "vss": vss_vias}


# ------------------------------------------------------------------------------
# Rail drops
# ------------------------------------------------------------------------------

def rail_drop(injections, rail_height, vias, pin):
    """Worst static drop from a source strip to the rail's pin, in V.

    The rail is taken as one sheet of its four metals in parallel, and each
    island's current as climbing the via stack under its own span. The licons
    and mcons of each finger, the taps and the inverters' switching currents
    are left out, and so are the gate lines' transients at wake.
    """
    siemens_per_square = sum(1 / SHEET[layer] for layer in ("met1", "met2", "met3", "met4"))
    ohm_per_um = 1 / (siemens_per_square * rail_height)
    worst = (0.0, "")
    for x, _, local, where in injections:
        drop = local
        for other_x, current, _, _ in injections:
            if (other_x - pin) * (x - pin) > 0:
                drop += current * ohm_per_um * min(abs(x - pin), abs(other_x - pin))
        worst = max(worst, (drop, where))
    return worst


def stack_ohm(vias, span):
    return sum(VIA_OHMS[layer] / (vias[layer] * span) for layer in vias)


def vdd_injections(sources, vias):
    columns, island = sources["p"]
    total = sum(UNIT_CURRENT[kind] for kind in MIRROR_ORDER)
    stack = stack_ohm(vias, island.x1 - island.x0)
    length = P_BOTTOM + MIRROR_FINGER / 2 - VDD_RAIL + 0.2
    injections = []
    for i, x in enumerate(columns):
        units = [MIRROR_ORDER[u] for u in (i - 1, i) if 0 <= u < len(MIRROR_ORDER)]
        current = sum(UNIT_CURRENT[kind] for kind in units) / 2
        injections.append((x, current, current * SHEET["met1"] * length / STRIP + total * stack, "pfet row"))
    bank_x = BANK_X + BANK_PITCH + RESISTOR_WIDTH / 2
    current = RESISTOR_CURRENT["xrv"]
    injections.append((bank_x, current, current * stack_ohm(vias, RESISTOR_WIDTH), "xrv"))
    return injections


def vss_injections(sources, vias):
    # Each diode splits over the sources either side; xmpn's two fingers share
    # the nref row's two sources with xdref and xnv
    shares = {"n_diode": [DIODE_CURRENT / 2, DIODE_CURRENT, DIODE_CURRENT, DIODE_CURRENT / 2],
              "n_ref":   [NREF_CURRENT["xdref"] + NREF_CURRENT["xmpn"] / 2, NREF_CURRENT["xmpn"] / 2 + NREF_CURRENT["xnv"]]}
    strip_ohm = SHEET["met1"] * (2.5 + VSS_BOTTOM - N_TOP + 0.2) / STRIP
    injections = []
    for name, currents in shares.items():
        columns, island = sources[name]
        stack = stack_ohm(vias, island.x1 - island.x0)
        where = "line diodes" if name == "n_diode" else "nref row"
        for x, current in zip(columns, currents):
            injections.append((x, current, current * strip_ohm + sum(currents) * stack, where))

    # xrr's lower end rises over the bank straight into the rail
    riser = BANK_X + 10 * BANK_PITCH + RESISTOR_WIDTH / 2
    current = RESISTOR_CURRENT["xrr"]
    riser_ohm = SHEET["met1"] * (VSS_BOTTOM - BANK_BOTTOM) / RISER_WIDTH + stack_ohm(vias, RISER_WIDTH)
    injections.append((riser, current, current * riser_ohm, "xrr"))
    return injections


# ------------------------------------------------------------------------------
# Resistor current density
# ------------------------------------------------------------------------------

def density(widths):
    """Worst current per um of drawn strip width, in uA/um; every strip of a resistor carries its whole current."""
    worst = (0.0, "")
    for name, strips in widths.items():
        current = RESISTOR_CURRENT[name]
        value = current / min(strips) * 1e6
        worst = max(worst, (value, f"{name}, {current * 1e6:.0f} uA in {len(strips)} strips of {min(strips):.2f} um"))
    return worst


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    top, width, widths, sources, vias = block()
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"area_um2           = {(x1 - x0) * (y1 - y0):.0f}    ({x1 - x0:.2f} x {y1 - y0:.2f} um)")

    vdd_drop, vdd_where = rail_drop(vdd_injections(sources, vias["vdd"]), VDD_RAIL, vias["vdd"], width / 2)
    vss_drop, vss_where = rail_drop(vss_injections(sources, vias["vss"]), VSS_RAIL, vias["vss"], width / 2)
    worst_density, where = density(widths)
    print(f"vdd_drop_mv        = {vdd_drop * 1e3:.3f}    (ff_hot, worst source, {vdd_where}, to the vdd pin)")
    print(f"vss_drop_mv        = {vss_drop * 1e3:.3f}    (ff_hot, worst source, {vss_where}, to the vss pin)")
    print(f"density_ua_per_um  = {worst_density:.1f}    ({where})")

    failures = []
    if worst_density > DENSITY_LIMIT:
        failures.append(f"{worst_density:.1f} uA/um in a strip, over the {DENSITY_LIMIT:.0f} uA/um of the model")
    for rail_name, drop in (("vdd", vdd_drop), ("vss", vss_drop)):
        if drop > DROP_LIMIT:
            failures.append(f"{drop * 1e3:.2f} mV of {rail_name} drop, over {DROP_LIMIT * 1e3:.0f} mV")
    if failures:
        sys.exit("\n".join(f"la_bias: {failure}" for failure in failures))

    library = gdstk.Library("la_bias", unit=1e-6, precision=1e-9)
    library.add(top)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    print(f"wrote {OUTPUT}")
