# ==============================================================================
# la_dcoc.py    Layout of the offset-cancellation loop la_dcoc
# ==============================================================================

import pathlib
import sys

import gdstk

import rules
from rules import (HEAD, RESISTOR_SPACE, SHEET, STRIP, TAP_SPACE, TAP_WIDTH, VIA1, VIA2, VIA3, VIA_LANDING, VIA_OHMS,
                   DENSITY_LIMIT, LVT_ENCLOSE, MIM_MET3, MIM_MET4, MIM_SPACE, NWELL_ENCLOSE, Island, box, cuts,
                   gate_contact, label, rail, resistor, resistor_markers, strip, via1, via2, via3)

OUTPUT = pathlib.Path("build/layout/la_dcoc.gds")

# ------------------------------------------------------------------------------
# Limits and currents
# ------------------------------------------------------------------------------

DROP_LIMIT      = 3e-3     # V, any source to its rail label

# Worst resistor currents. The correction tail is la_core's "correction" figure,
# an operating point of the schematic macro at ff_hot, and a full steer puts
# all of it into one degeneration strip. The others are the worst currents of
# the density bench over its five corners (build/records/density.rst).
CORRECTION_TAIL = 0.960e-3
WORST_CURRENT   = {"r1": 0.215e-3, "r2": 0.104e-3, "r3": 0.061e-3, "xrf": 0.008e-3, "xrb": 0.003e-3}

# Supply current of the OTAs and the local bias, from the schematic's
# comments: 52 uA of fast tails, at most 18 uA in the cascode diode and about
# 8 uA in the reference legs at tt, with half as much again for ff_hot
OTA_CURRENT     = 0.12e-3

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Heights from the bottom edge. vdd runs along the bottom, vss along the top,
# where it abuts la_core's vss rail. The OTAs and the local bias fill a band
# over the vdd rail, and the correction pair, the integrator and the divider
# stand on the band.
WIDTH         = 193.20
VDD_RAIL      = 2.00
TRACK         = 0.30     # met2 signal track
TRACK_PITCH   = 0.60
RISER         = 0.40     # met3 between tracks
BOTTOM_TRACKS = {"vbn": 2.65, "vref": 3.25, "pd": 3.85, "fast": 4.45, "fastb": 5.05, "pdb": 5.65}
UPPER         = 42.80    # top of the band
TOP_TRACKS    = (UPPER + 63.10, UPPER + 63.70)    # port rows under the vss rail
VSS_RAIL      = (UPPER + 64.30, UPPER + 67.30)    # clear of the divider's top heads

# Integrator: six equal units of cap_mim_m3_1, three across and two up
MIM_UNIT      = 28.40
MIM_COLUMNS   = 3
MIM_ROWS      = 2
MIM_X         = 33.50    # left capm edge
MIM_Y         = UPPER + 0.90
MIM_PITCH     = MIM_UNIT + MIM_SPACE
MIM_TAB       = 2.00     # bottom plate reaching left for vref's vias

# Correction pair at the left end, under x1
PAIR_X        = 3.20
PAIR_TOP      = UPPER + 61.90
PAIR_FINGER   = 5.00
PAIR_LENGTH   = 0.15
PAIR_ORDER    = (("p", 4), ("n", 8), ("p", 8), ("n", 8), ("p", 4))   # xcp, xcn on one centroid
ISLAND_GAP    = 0.70
STRAP_OFFSET  = {"integ": 1.00, "vref": 2.00}     # stacks up to the integrator's straps, right of the pair
PAIR_TRACKS   = {"integ": UPPER + 55.90, "vref": UPPER + 55.10, "corr_p": UPPER + 54.50, "corr_n": UPPER + 53.90}
OS_TRACKS     = {"osp": TOP_TRACKS[0], "osn": TOP_TRACKS[1]}
DEGENERATION  = {"width": 5.73, "length": 2.25, "top": UPPER + 53.20}
STRIP_X       = 4.00
TAIL_TRACK    = UPPER + 46.10    # corr_tail
TAIL_X        = 6.00
TAIL_TOP      = UPPER + 44.90
TAIL_FINGERS  = 10
TAIL_LENGTH   = 0.25
VSS_BUS       = (UPPER + 38.10, UPPER + 39.30)     # met2 under the tail sources
VBN_TRACK     = UPPER + 37.40
VSS_STRAP     = (0.30, 2.30)       # met3 and met4 from the band's bus up to the rail
VSS_LABEL     = 1.30
VBN_RISER     = 23.40

# Divider at the right end, under x3: strips of both sides side by side on
# one base, the two sides of each resistor in adjacent pairs, dummies at both
# ends. Every end of a resistor is a bottom head.
DIVIDER_WIDTH = 2.85
DIVIDER_PITCH = DIVIDER_WIDTH + RESISTOR_SPACE
DIVIDER_BASE  = UPPER + 0.90
DIVIDER_ORDER = ["dummy"] + ["r1p", "r1p", "r1n", "r1n", "r2p", "r2p", "r2n", "r2n",
                             "r3p", "r3p", "r3n", "r3n", "r3p", "r3p", "r3n", "r3n"] + ["dummy"]
DIVIDER_X     = WIDTH - 0.30 - len(DIVIDER_ORDER) * DIVIDER_PITCH + RESISTOR_SPACE
STRIP_LENGTH  = {"r1p": 86.44 / 2, "r1n": 86.44 / 2, "r2p": 25.05 / 2, "r2n": 25.05 / 2,
                 "r3p": 235.5 / 4, "r3n": 235.5 / 4, "dummy": 235.5 / 4}
CHAINS        = {"r1p": (1, 2), "r1n": (3, 4), "r2p": (5, 6), "r2n": (7, 8),
                 "r3p": (9, 10, 13, 14), "r3n": (11, 12, 15, 16)}
BRIDGE_LEVEL  = {"p": 0.55, "n": 1.55}     # met2 across the bottom heads, above the base
BRIDGES       = {"tap_p": (2, 5, "p"), "sense_p": (6, 9, "p"), "r3p": (10, 13, "p"),
                 "tap_n": (4, 7, "n"), "sense_n": (8, 11, "n"), "r3n": (12, 15, "n")}
TERMINALS     = (("feed_p", 1, "p"), ("feed_n", 3, "n"), ("tap_p", 5, "p"), ("tap_n", 7, "n"),
                 ("sense_p", 9, "p"), ("sense_n", 11, "n"), ("vss", 0, "p"), ("vss", 14, "p"), ("vss", 16, "p"))
TAP_CAP       = 8.00     # xcf, over the r2 strips
INPUT_X       = {"inp": 186.00, "inn": 189.00}     # under x3's outputs

# ------------------------------------------------------------------------------
# Band
# ------------------------------------------------------------------------------

# Rows of the band. The pfet row stands on its gate tracks over the vdd rail
# and sends its drains up into a channel of met2 tracks. The nfet row hangs
# its gates into a second channel and sends its drains and sources up into a
# third, under the vss bus. Nets that change channel climb on met3 risers.
P_BOTTOM      = 9.30
P_HEIGHT      = 8.00
N_BOTTOM      = 32.00
N_HEIGHT      = 5.00
VSS_BAND      = (41.30, 42.30)
BAND_STRAPS   = ((132.20, 133.60), (191.20, 192.90))    # vss bus up to the rail, beside the left strap
BAND_GAP      = 1.00     # between islands
NARROW        = 0.35     # strip width of xrb and xrf


def ladder(first, *levels):
    """Track heights from the first up, one level per group of nets."""
    return {net: round(first + TRACK_PITCH * k, 3) for k, nets in enumerate(levels) for net in nets}


CHANNELS = {
    "p_down": ladder(6.25, ("bias_p",), ("ngate",), ("fgate",), ("fcasc",)),
    "p_up":   ladder(18.10, ("vss", "nmir_1", "fmir_1", "inp"), ("bias_r", "nmir_2", "fmir_2", "inn"),
                     ("bias_p", "feed_p"), ("bias_f", "feed_n"), ("bias_n",), ("ngate",), ("integ",), ("fout",),
                     ("fgate",), ("fcasc",)),
    "n_down": ladder(24.40, ("bias_n", "ntail"), ("bias_f",), ("bias_r",), ("vref",), ("sense_p",), ("sense_n",),
                     ("tap_p",), ("tap_n",), ("ngate", "fout"), ("pd", "fgate"), ("fast", "vbn"), ("fastb", "fcasc")),
    "n_up":   ladder(37.80, ("ncas_1", "fcas_1"), ("ncas_2", "fcas_2"), ("fsrc_1",), ("fsrc_2",), ("integ", "bias_p"),
                     ("fgate",)),
}
CHANNELS["p_down"].update({net: BOTTOM_TRACKS[net] for net in ("pd", "fast", "fastb", "vbn", "vref")})
CHANNELS["n_up"]["vss"] = sum(VSS_BAND) / 2


def alternate(first, second, gates):
    return [first if c % 2 == 0 else second for c in range(gates + 1)]


# Islands left to right: devices, L, finger W, columns, gates, nets that leave
# upwards. A strips entry is a serpentine of narrow strips: count, length, ends.
P_ROW = (
    ("strips", "xrb", 22, 7.00, ("vss", "bias_r")),
    ("tap",),
    ("xbpd", 0.5, 8.0, ["vdd", "bias_p"], ["bias_p"], {"bias_p"}),
    ("xbpf", 0.5, 4.0, alternate("vdd", "bias_f", 3), ["bias_p"] * 3, {"bias_f"}),
    ("xbpn", 0.5, 4.0, ["vdd", "bias_n"], ["bias_p"], {"bias_n"}),
    ("tap",),
    ("xn3/xn4", 4.0, 2.0, ["nmir_1", "vdd", "nmir_2"], ["ngate"] * 2, {"nmir_1", "nmir_2"}),
    ("xn3c", 1.0, 4.0, ["ngate", "nmir_1"], ["ngate"], {"ngate", "nmir_1"}),
    ("xn4c", 1.0, 4.0, ["integ", "nmir_2", "integ"], ["ngate"] * 2, {"integ", "nmir_2"}),
    ("xn3c", 1.0, 4.0, ["nmir_1", "ngate"], ["ngate"], {"ngate", "nmir_1"}),
    ("xsip", 0.35, 5.0, ["integ", "fout", "integ"], ["fastb"] * 2, {"integ", "fout"}),
    ("xsrp", 0.15, 4.0, ["fgate", "fout"], ["fast"], {"fgate", "fout"}),
    ("tap",),
    ("xf3/xf4", 1.0, 8.0, ["fmir_1", "vdd", "fmir_2", "vdd"] * 3 + ["fmir_1"], ["fgate"] * 12, {"fmir_1", "fmir_2"}),
    ("tap",),
    ("xf3/xf4", 1.0, 8.0, ["fmir_1", "vdd", "fmir_2", "vdd"] * 3 + ["fmir_1"], ["fgate"] * 12, {"fmir_1", "fmir_2"}),
    ("tap",),
    ("xf3c", 0.5, 4.0, alternate("fgate", "fmir_1", 6), ["fcasc"] * 6, {"fgate", "fmir_1"}),
    ("xf4c", 0.5, 4.0, alternate("fout", "fmir_2", 12), ["fcasc"] * 12, {"fout", "fmir_2"}),
    ("xf3c", 0.5, 4.0, alternate("fgate", "fmir_1", 6), ["fcasc"] * 6, {"fgate", "fmir_1"}),
    ("xfcb", 0.5, 1.5, ["vdd", "fcasc"], ["fcasc"], {"fcasc"}),
    ("tap",),
    ("xsp", 0.15, 5.0, alternate("feed_p", "inp", 4), ["pd"] * 4, {"feed_p", "inp"}),
    ("xsn", 0.15, 5.0, alternate("feed_n", "inn", 4), ["pd"] * 4, {"feed_n", "inn"}),
    ("tap",),
)
P_START       = 44.00
RB_BASE       = 6.10     # xrb's strips under the pfet row's height

N_ROW = (
    ("tap",),
    ("xbnd", 4.0, 1.0, alternate("bias_n", "vss", 4), ["bias_n"] * 4, {"vss"}),
    ("tap",),
    ("xbnd", 4.0, 1.0, alternate("bias_n", "vss", 4), ["bias_n"] * 4, {"vss"}),
    ("tap",),
    ("xbnd", 4.0, 1.0, alternate("bias_n", "vss", 4), ["bias_n"] * 4, {"vss"}),
    ("tap",),
    ("xbnd/xnt", 4.0, 1.0, alternate("bias_n", "vss", 3) + ["ntail"], ["bias_n"] * 4, {"vss"}),
    ("tap",),
    ("xbfd", 2.0, 3.0, ["bias_f", "vss"], ["bias_f"], {"vss"}),
    ("xbr", 0.25, 5.0, ["bias_r", "bias_p"], ["vref"], {"bias_p"}),
    ("tap",),
    ("xn1/xn2", 4.0, 5.0, ["ncas_1", "ntail", "ncas_2", "ntail", "ncas_1"],
     ["sense_p", "sense_n", "sense_n", "sense_p"], {"ncas_1", "ncas_2"}),
    ("xn1c", 1.0, 5.0, ["ngate", "ncas_1"], ["tap_p"], {"ncas_1"}),
    ("xn2c", 1.0, 5.0, ["integ", "ncas_2", "integ"], ["tap_n"] * 2, {"ncas_2", "integ"}),
    ("xn1c", 1.0, 5.0, ["ncas_1", "ngate"], ["tap_p"], {"ncas_1"}),
    ("tap",),
    ("xsr", 0.15, 1.0, ["integ", "vref"], ["pd"], {"integ"}),
    ("xsin", 0.15, 2.0, ["integ", "fout"], ["fast"], {"integ"}),
    ("xsrn", 0.15, 2.0, ["fgate", "fout"], ["fastb"], {"fgate"}),
    ("tap",),
    ("strips", "xrf", 8, 2.59, ("fsrc_1", "fsrc_2")),
    ("tap",),
    ("xft1/xft2", 2.0, 5.0, ["fsrc_1", "vss", "fsrc_2", "vss", "fsrc_1", "vss", "fsrc_2"], ["bias_f"] * 6,
     {"vss", "fsrc_1", "fsrc_2"}),
    ("tap",),
    ("xf1", 0.5, 5.0, alternate("fcas_1", "fsrc_1", 3), ["sense_p"] * 3, {"fcas_1", "fsrc_1"}),
    ("xf2", 0.5, 5.0, alternate("fcas_2", "fsrc_2", 6), ["sense_n"] * 6, {"fcas_2", "fsrc_2"}),
    ("xf1", 0.5, 5.0, alternate("fsrc_1", "fcas_1", 3), ["sense_p"] * 3, {"fcas_1", "fsrc_1"}),
    ("tap",),
    ("xf1c", 0.5, 5.0, alternate("fgate", "fcas_1", 6), ["tap_p"] * 6, {"fcas_1"}),
    ("xf2c", 0.5, 5.0, alternate("fout", "fcas_2", 12), ["tap_n"] * 12, {"fcas_2"}),
    ("xf1c", 0.5, 5.0, alternate("fgate", "fcas_1", 6), ["tap_p"] * 6, {"fcas_1"}),
    ("tap",),
    ("xfcn", 0.25, 0.5, ["fcasc", "vss"], ["vbn"], {"vss"}),
    ("tap",),
)
N_START       = 0.60
RF_BASE       = N_BOTTOM - 0.875

# Risers of the band, each joining its net's tracks in the channels named.
# vref's reaches on into the integrator's bottom plate and integ's meets a
# met4 strap up to the top plates, so both sit under the integrator.
RISERS = {
    "vss":    (43.50,  ("p_up", "n_up")),
    "bias_r": (62.50,  ("p_up", "n_down")),
    "bias_p": (64.90,  ("p_down", "p_up", "n_up")),
    "bias_f": (70.50,  ("p_up", "n_down")),
    "bias_n": (72.60,  ("p_up", "n_down")),
    "vref":   (88.00,  ("p_down", "n_down")),
    "ngate":  (93.00,  ("p_down", "p_up", "n_down")),
    "integ":  (96.50,  ("p_up", "n_up")),
    "pd":     (112.20, ("p_down", "n_down")),
    "fast":   (114.00, ("p_down", "n_down")),
    "fastb":  (115.90, ("p_down", "n_down")),
    "fgate":  (117.60, ("p_down", "p_up", "n_down", "n_up")),
    "fout":   (118.50, ("p_up", "n_down")),
    "fcasc":  (156.50, ("p_down", "p_up", "n_down")),
    "vbn":    (178.50, ("p_down", "n_down")),
}


def track(cell, centre, x0, x1):
    rules.row(cell, "met2", centre, x0, x1, TRACK)


def riser(cell, x, heights, top=None):
    """met3 at x with a via2 on each track height, reaching on to top if given."""
    low, high = min(heights), max(heights)
    box(cell, "met3", x - RISER / 2, low - RISER / 2, x + RISER / 2, top if top is not None else high + RISER / 2)
    for y in heights:
        via2(cell, x, y)


# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------

def fingers(cell, x0, bottom, width, length, columns, gates, up, polarity="n", dummies=(False, False)):
    """One island from its column and gate nets; returns it with its stubs.

    Columns whose net is in up leave upwards, the others downwards. Every gate
    reaches a bar below the diffusion with its pad over a neighbouring up
    column, so that every down stub and pad stays clear of the up stubs. A
    stub is (x, net, start, direction).
    """
    count = len(gates)
    left = 1 if dummies[0] else 0
    island = Island(cell, x0, bottom, bottom + width, count + left + (1 if dummies[1] else 0), length, polarity)
    stubs = []

    # Gate bars and pads
    served = [False] * count
    for c, net in enumerate(columns):
        if net not in up:
            continue
        group = [j for j in (c - 1, c) if 0 <= j < count and not served[j]]
        if len(group) == 2 and gates[group[0]] != gates[group[1]]:
            group = group[:1]
        if not group:
            continue

        # A lone gate right of its pad waits for the next column, since its
        # bar would come within a poly space of the bar on its left
        if group == [c] and c > 0 and c + 1 < len(columns) and columns[c + 1] in up:
            continue
        x = island.column(c + left)
        for j in group:
            island.gate(j + left, True, False)
            served[j] = True
        spans = [island.gate_span(j + left) for j in group]
        pad = island.bar(min(spans[0][0], x - 0.135), max(spans[-1][1], x + 0.135), -1)
        gate_contact(cell, x, pad)
        stubs.append((x, gates[group[0]], pad + 0.145, -1))
    if not all(served):
        raise ValueError(f"gates {[g for g, s in zip(gates, served) if not s]} have no up column for a pad")

    # Source and drain columns
    for c, net in enumerate(columns):
        low, high = island.contacts[c + left]
        x = island.column(c + left)
        stubs.append((x, net, low, +1) if net in up else (x, net, high, -1))

    # End dummies on a down column, shorted to it
    for side, used in enumerate(dummies):
        if not used:
            continue
        k, outer, inner = (0, 0, 1) if side == 0 else (island.gates - 1, island.gates, island.gates - 1)
        if columns[inner - left] in up:
            raise ValueError("a dummy needs a down column beside it")
        pad = island.dummy(k, -1)
        island.strip(outer, pad)
        a, b = sorted((island.column(outer), island.column(inner)))
        box(cell, "met1", a - STRIP / 2, pad - 0.145, b + STRIP / 2, pad + 0.145)
    return island, stubs


def stub_via(cell, x, start, direction, y):
    """met1 from a stub's end at start to a via1 on the track at height y."""
    end = y + direction * VIA_LANDING
    strip(cell, x, min(start, end), max(start, end))
    via1(cell, x, y)


def wire(cell, stubs, tracks, reach=None):
    """Stubs of the nets in tracks down or up to them, and the tracks under their vias."""
    spans = {}
    for x, net, start, direction in stubs:
        if net not in tracks:
            continue
        stub_via(cell, x, start, direction, tracks[net])
        spans.setdefault(net, []).append(x)
    for net, xs in (reach or {}).items():
        spans.setdefault(net, []).extend(xs)
    for net, xs in spans.items():
        track(cell, tracks[net], min(xs) - 0.2, max(xs) + 0.2)
    return spans


def substrate_tap(cell, x0, bottom, top):
    low, high = rules.tap(cell, x0, bottom, top, "p")
    return (x0 + TAP_WIDTH / 2, "vss", low, high)


# ------------------------------------------------------------------------------
# Band rows
# ------------------------------------------------------------------------------

def serpentine(cell, x0, y0, count, length, ends, width=NARROW):
    """Strips joined head to head, entered and left at the top; returns the right edge and the end stubs."""
    pitch = width + RESISTOR_SPACE
    heads = [resistor(cell, x0 + k * pitch, y0, length, width) for k in range(count)]
    for k in range(count - 1):
        low, high = heads[k][k % 2]
        box(cell, "met1", x0 + k * pitch + 0.02, low, x0 + (k + 1) * pitch + width - 0.02, high)
    right = x0 + count * pitch - RESISTOR_SPACE
    resistor_markers(cell, x0, y0, right, y0 + length + 2 * HEAD)
    stubs = [(x0 + k * pitch + width / 2, net, heads[k][1][0], +1) for k, net in zip((0, count - 1), ends)]
    return right, stubs


def band_row(cell, x, bottom, height, entries, polarity):
    """One row of the band, left to right; returns its stubs and the extents of its transistors and taps."""
    stubs, extents = [], []
    previous = None
    for entry in entries:
        kind = entry[0]
        if previous is not None:
            if "strips" in (kind, previous):
                x += 2 * BAND_GAP
            else:
                x += TAP_SPACE if "tap" in (kind, previous) else BAND_GAP
        if kind == "tap":
            low, high = rules.tap(cell, x, bottom, bottom + height, "p" if polarity == "n" else "n")
            centre = x + TAP_WIDTH / 2
            stubs.append((centre, "vss", low, +1) if polarity == "n" else (centre, "vdd", high, -1))
            extents.append((x, x + TAP_WIDTH))
            x += TAP_WIDTH
        elif kind == "strips":
            _, _, count, length, ends = entry
            base = RB_BASE if polarity == "p" else RF_BASE
            x, strip_stubs = serpentine(cell, x, base, count, length, ends)
            stubs += strip_stubs
        else:
            name, length, width, columns, gates, up = entry
            island, island_stubs = fingers(cell, x, bottom, width, length, columns, gates, up, polarity)
            if name == "xsip":
                box(cell, "lvtn", island.x0 - LVT_ENCLOSE, bottom - LVT_ENCLOSE, island.x1 + LVT_ENCLOSE,
                    bottom + width + LVT_ENCLOSE)
            stubs += island_stubs
            extents.append((island.x0, island.x1))
            x = island.x1
        previous = kind
    return stubs, extents


def channel(cell, name, stubs, risers):
    """Stubs of one channel to their tracks, and the tracks out to the risers."""
    tracks = CHANNELS[name]
    spans = {}
    for x, net, start, direction in stubs:
        if net == "vdd":
            strip(cell, x, VDD_RAIL - 0.3, start)
            continue
        stub_via(cell, x, start, direction, tracks[net])
        spans.setdefault(net, []).append(x)
    for net, x, channels, _, _ in risers:
        if name in channels:
            spans.setdefault(net, []).append(x)

    # Nets that share a height must stay a met2 space apart along it
    extents = sorted((tracks[net], min(xs) - 0.3, max(xs) + 0.3, net) for net, xs in spans.items())
    for (y, _, end, net), (other_y, start, _, other) in zip(extents, extents[1:]):
        if y == other_y and start < end + 0.3:
            raise ValueError(f"{name}: {net} and {other} overlap at y {y}")
    for y, x0, x1, net in extents:
        if (name, net) != ("n_up", "vss"):
            track(cell, y, x0, x1)


# ------------------------------------------------------------------------------
# Correction pair
# ------------------------------------------------------------------------------

def correction(cell):
    """xcp and xcn on one centroid, their degeneration strips and the tail below."""
    names = {"p": ("osp", "integ", "corr_p"), "n": ("osn", "vref", "corr_n")}
    bottom = PAIR_TOP - PAIR_FINGER
    x = PAIR_X
    stubs = []
    for i, (side, count) in enumerate(PAIR_ORDER):
        drain, gate, source = names[side]
        columns = [source if c % 2 == 0 else drain for c in range(count + 1)]
        ends = (i == 0, i == len(PAIR_ORDER) - 1)
        island, island_stubs = fingers(cell, x, bottom, PAIR_FINGER, PAIR_LENGTH, columns, [gate] * count,
                                       {"osp", "osn"}, dummies=ends)
        stubs += island_stubs
        x = island.x1 + ISLAND_GAP
    pair_right = x - ISLAND_GAP
    for left in (PAIR_X - 0.5 - rules.TAP_WIDTH, pair_right + 0.5):
        x, _, low, _ = substrate_tap(cell, left, bottom, PAIR_TOP)
        strip(cell, x, low, VSS_RAIL[0] + 0.5)

    # Degeneration strips. Their heads reach the tracks on met2, and corr_p
    # on met3 over the corr_n track, since the pair's own stubs fill the
    # channel's met1.
    width, length, top = DEGENERATION["width"], DEGENERATION["length"], DEGENERATION["top"]
    base = top - length - 2 * HEAD
    widths = {}
    for k, (net, name) in enumerate((("corr_p", "xrcp"), ("corr_n", "xrcn"))):
        left = STRIP_X + k * (width + RESISTOR_SPACE + 4.0)
        low_head, high_head = resistor(cell, left, base, length, width)
        resistor_markers(cell, left, base, left + width, top)
        x0, x1 = left + 0.3, left + width - 0.3
        for head in (low_head, high_head):
            box(cell, "met2", x0, head[0] + 0.1, x1, head[1] - 0.1)
            cuts(cell, "via1", x0 + 0.05, head[0] + 0.2, x1 - 0.05, head[1] - 0.2, VIA1, 0.4)
        box(cell, "met2", x0, TAIL_TRACK - TRACK / 2, x1, low_head[1] - 0.1)
        y = PAIR_TRACKS[net]
        if net == "corr_n":
            box(cell, "met2", x0, high_head[0] + 0.1, x1, y + TRACK / 2)
        else:
            cuts(cell, "via2", x0 + 0.05, high_head[0] + 0.2, x1 - 0.05, high_head[1] - 0.2, VIA2, 0.45)
            box(cell, "met3", x0, high_head[0] + 0.1, x1, y + 0.25)
            for xv in (x0 + 0.4, (x0 + x1) / 2, x1 - 0.4):
                via2(cell, xv, y)
        widths[name] = width
    strip_span = (STRIP_X, left + width)

    # Tail, sources down into the vss bus, drains up to corr_tail
    tail_bottom = TAIL_TOP - PAIR_FINGER
    columns = ["vss" if c % 2 == 0 else "corr_tail" for c in range(TAIL_FINGERS + 1)]
    tail, tail_stubs = fingers(cell, TAIL_X, tail_bottom, PAIR_FINGER, TAIL_LENGTH, columns, ["vbn"] * TAIL_FINGERS,
                               {"corr_tail"}, dummies=(True, True))
    for left in (TAIL_X - 0.5 - rules.TAP_WIDTH, tail.x1 + 0.5):
        x, _, _, high = substrate_tap(cell, left, tail_bottom, TAIL_TOP)
        tail_stubs.append((x, "vss", high, -1))

    # Wires
    wire(cell, stubs, dict(OS_TRACKS), reach={"osp": [0.3], "osn": [0.3]})
    stacks = {net: [pair_right + offset] for net, offset in STRAP_OFFSET.items()}
    wire(cell, stubs, PAIR_TRACKS, reach={"corr_p": strip_span, "corr_n": strip_span, **stacks})
    wire(cell, tail_stubs, {"corr_tail": TAIL_TRACK}, reach={"corr_tail": strip_span})
    sources = [s for s in tail_stubs if s[1] == "vss"]
    for x, _, start, _ in sources:
        strip(cell, x, VSS_BUS[0] + 0.1, start)
        cuts(cell, "via1", x - 0.13, VSS_BUS[0] + 0.1, x + 0.13, VSS_BUS[1] - 0.1, VIA1, 0.32)
    box(cell, "met2", VSS_STRAP[0], VSS_BUS[0], max(s[0] for s in sources) + 0.3, VSS_BUS[1])
    wire(cell, tail_stubs, {"vbn": VBN_TRACK}, reach={"vbn": [VBN_RISER]})

    # vss strap to the rail, and the vbn riser from the bottom tracks
    for layer in ("met3", "met4"):
        box(cell, layer, VSS_STRAP[0], VSS_BUS[0], VSS_STRAP[1], VSS_RAIL[1])
    cuts(cell, "via2", VSS_STRAP[0] + 0.1, VSS_BUS[0] + 0.1, VSS_STRAP[1] - 0.1, VSS_BUS[1] - 0.1, VIA2, 0.45)
    cuts(cell, "via3", VSS_STRAP[0] + 0.1, VSS_BUS[0] + 0.1, VSS_STRAP[1] - 0.1, VSS_BUS[1] - 0.1, VIA3, 0.45)
    box(cell, "met3", VBN_RISER - 0.2, BOTTOM_TRACKS["vbn"] - 0.2, VBN_RISER + 0.2, VBN_TRACK + 0.2)
    via2(cell, VBN_RISER, BOTTOM_TRACKS["vbn"])
    via2(cell, VBN_RISER, VBN_TRACK)
    return pair_right, sources, widths


# ------------------------------------------------------------------------------
# Integrator
# ------------------------------------------------------------------------------

def stack(cell, x, y):
    """via2 and via3 on one met3 pad, from a met2 track up to met4."""
    via2(cell, x, y)
    via3(cell, x, y)
    box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def integrator(cell, integ_x, vref_x):
    """Units with one bottom plate (vref) and bridged top plates (integ), and their straps left."""
    right = MIM_X + MIM_COLUMNS * MIM_PITCH - MIM_SPACE
    top = MIM_Y + MIM_ROWS * MIM_PITCH - MIM_SPACE
    plates = {}
    for i in range(MIM_COLUMNS):
        for j in range(MIM_ROWS):
            plates[i, j] = rules.mim(cell, MIM_X + i * MIM_PITCH, MIM_Y + j * MIM_PITCH, MIM_UNIT, MIM_UNIT)
    box(cell, "met3", MIM_X - MIM_MET3, MIM_Y - MIM_MET3, right + MIM_MET3, top + MIM_MET3)

    # Top plates bridged across the gaps
    for (i, j), (x0, y0, x1, y1) in plates.items():
        if i < MIM_COLUMNS - 1:
            box(cell, "met4", x1, y0 + 2.0, x1 + 2 * MIM_MET4 + MIM_SPACE, y1 - 2.0)
        if j < MIM_ROWS - 1:
            box(cell, "met4", x0 + 2.0, y1, x1 - 2.0, y1 + 2 * MIM_MET4 + MIM_SPACE)

    # vref: a tab of the bottom plate, via3 up to a met4 strap
    y = PAIR_TRACKS["vref"]
    box(cell, "met3", MIM_X - MIM_TAB - 1.0, y - 0.6, MIM_X, y + 0.2)
    cuts(cell, "via3", MIM_X - MIM_TAB - 0.9, y - 0.5, MIM_X - 1.0, y + 0.1, VIA3, 0.4)
    box(cell, "met4", vref_x - 0.2, y - 0.6, MIM_X - 0.7, y + 0.2)
    stack(cell, vref_x, y)

    # integ: a met4 strap from the upper left top plate
    y = PAIR_TRACKS["integ"]
    plate = plates[0, MIM_ROWS - 1]
    box(cell, "met4", integ_x - 0.2, y - 0.2, plate[0] + 2.0, y + 0.4)
    stack(cell, integ_x, y)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

def divider(cell):
    """Strips on one base joined into their chains; returns the strip centres and the terminals."""
    heads, centres = [], []
    for k, name in enumerate(DIVIDER_ORDER):
        left = DIVIDER_X + k * DIVIDER_PITCH
        length = STRIP_LENGTH[name]
        heads.append(resistor(cell, left, DIVIDER_BASE, length, DIVIDER_WIDTH))
        centres.append(left + DIVIDER_WIDTH / 2)
    right = DIVIDER_X + len(DIVIDER_ORDER) * DIVIDER_PITCH - RESISTOR_SPACE
    resistor_markers(cell, DIVIDER_X, DIVIDER_BASE, right, DIVIDER_BASE + STRIP_LENGTH["r3p"] + 2 * HEAD)

    def join(a, b, end):
        low, high = heads[a][end]
        box(cell, "met1", centres[a] - DIVIDER_WIDTH / 2 + 0.02, low, centres[b] + DIVIDER_WIDTH / 2 - 0.02, high)

    def landing(k, y):
        for x in (centres[k] - 0.8, centres[k] + 0.8):
            via1(cell, x, y)

    # Top joints within each chain
    for chain in CHAINS.values():
        for i in range(0, len(chain) - 1, 2):
            join(chain[i], chain[i + 1], 1)

    # Bottom joints and terminals on met2 under the bottom heads
    covered = set()
    for a, b, level in BRIDGES.values():
        y = DIVIDER_BASE + BRIDGE_LEVEL[level]
        track(cell, y, centres[a] - 1.0, centres[b] + 1.0)
        landing(a, y)
        landing(b, y)
        covered |= {(k, level) for k in range(a, b + 1)}
    terminals = []
    for net, k, level in TERMINALS:
        y = DIVIDER_BASE + BRIDGE_LEVEL[level]
        if (k, level) not in covered:
            track(cell, y, centres[k] - 1.0, centres[k] + 1.0)
            landing(k, y)
        terminals.append((net, centres[k], y))

    # Dummies shorted along their length, the right one to the vss end beside it
    for k in (0, len(DIVIDER_ORDER) - 1):
        box(cell, "met1", centres[k] - DIVIDER_WIDTH / 2 + 0.02, heads[k][0][0], centres[k] + DIVIDER_WIDTH / 2 - 0.02,
            heads[k][1][1])
    join(len(DIVIDER_ORDER) - 2, len(DIVIDER_ORDER) - 1, 0)
    return centres, terminals


def tap_cap(cell, centres):
    """xcf over the r2 strips, its bottom plate over tap_n's strip; returns the bottom of its capm."""
    y0 = DIVIDER_BASE + STRIP_LENGTH["r2p"] + 2 * HEAD + 2.0
    rules.mim(cell, centres[5] - 1.0, y0, TAP_CAP, TAP_CAP)
    return y0


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def block():
    cell = gdstk.Cell("la_dcoc")
    rail(cell, 0.0, VDD_RAIL, WIDTH)
    rail(cell, VSS_RAIL[0], VSS_RAIL[1], WIDTH)
    pair_right, sources, widths = correction(cell)
    integrator(cell, pair_right + STRAP_OFFSET["integ"], pair_right + STRAP_OFFSET["vref"])
    centres, terminals = divider(cell)
    cap_y = tap_cap(cell, centres)

    # Band rows and the pfets' well
    p_stubs, p_extents = band_row(cell, P_START, P_BOTTOM, P_HEIGHT, P_ROW, "p")
    n_stubs, _ = band_row(cell, N_START, N_BOTTOM, N_HEIGHT, N_ROW, "n")
    box(cell, "nwell", p_extents[0][0] - NWELL_ENCLOSE, P_BOTTOM - NWELL_ENCLOSE, p_extents[-1][1] + NWELL_ENCLOSE,
        P_BOTTOM + P_HEIGHT + NWELL_ENCLOSE)

    # Risers of the band, of the divider's ends and of the inputs. tap_p is
    # xcf's top plate, so its riser stops short of the bottom plate by the
    # MIM's met3 space and climbs the rest on met4.
    risers = [(net, x, channels, [], None) for net, (x, channels) in RISERS.items()]
    for net, x, y in terminals:
        top = None
        if net == "tap_p":
            top = cap_y - 1.8
            via3(cell, x, cap_y - 2.0)
            box(cell, "met4", x - 0.3, cap_y - 2.2, x + 0.3, cap_y + 1.5)
        elif net == "tap_n":
            top = cap_y + 0.5
        channels = ("n_up",) if net == "vss" else ("p_up",) if net.startswith("feed") else ("n_down",)
        risers.append((net, x, channels, [y], top))
    for net, x in INPUT_X.items():
        risers.append((net, x, ("p_up",), [TOP_TRACKS[-1]], None))
    for name, stubs in (("p_down", [s for s in p_stubs if s[3] < 0]), ("p_up", [s for s in p_stubs if s[3] > 0]),
                        ("n_down", [s for s in n_stubs if s[3] < 0]), ("n_up", [s for s in n_stubs if s[3] > 0])):
        channel(cell, name, stubs, risers)
    for net, x, channels, extra, top in risers:
        riser(cell, x, [CHANNELS[name][net] for name in channels] + extra, top)

    # Integrator plates from the band: vref's riser into the bottom plate, integ on met4 into the top plates
    x, _ = RISERS["vref"]
    box(cell, "met3", x - RISER / 2, CHANNELS["n_down"]["vref"], x + RISER / 2, MIM_Y)
    x, _ = RISERS["integ"]
    via3(cell, x, CHANNELS["n_up"]["integ"])
    box(cell, "met4", x - 0.5, CHANNELS["n_up"]["integ"] - 0.2, x + 0.5, MIM_Y + 2.0)

    # Band vss bus, tied to the left strap and up to the rail by two more
    box(cell, "met2", VSS_STRAP[0], VSS_BAND[0], WIDTH - 0.3, VSS_BAND[1])
    straps = [(VSS_STRAP, VSS_BUS[0])] + [(strap, VSS_RAIL[1]) for strap in BAND_STRAPS]
    for (x0, x1), top in straps:
        for layer in ("met3", "met4"):
            box(cell, layer, x0, VSS_BAND[0], x1, top)
        cuts(cell, "via2", x0 + 0.1, VSS_BAND[0] + 0.1, x1 - 0.1, VSS_BAND[1] - 0.1, VIA2, 0.45)
        cuts(cell, "via3", x0 + 0.1, VSS_BAND[0] + 0.1, x1 - 0.1, VSS_BAND[1] - 0.1, VIA3, 0.45)

    # Ports
    label(cell, "met2", "osp", 0.3, OS_TRACKS["osp"])
    label(cell, "met2", "osn", 0.3, OS_TRACKS["osn"])
    for net, x in INPUT_X.items():
        track(cell, TOP_TRACKS[-1], x - 0.6, x + 0.6)
        label(cell, "met2", net, x, TOP_TRACKS[-1])
    for net, y in BOTTOM_TRACKS.items():
        track(cell, y, 1.0 if net != "pdb" else WIDTH - 2.0, WIDTH)
    for net in ("vbn", "vref", "pd", "fast", "fastb", "pdb"):
        label(cell, "met2", net, WIDTH - 0.3, BOTTOM_TRACKS[net])
    label(cell, "met1", "vdd", WIDTH - 1.0, VDD_RAIL / 2)
    label(cell, "met1", "vss", VSS_LABEL, sum(VSS_RAIL) / 2)
    supplies = {net: [s[0] for s in stubs if s[1] == net] for net, stubs in (("vdd", p_stubs), ("vss", n_stubs))}
    widths.update({"xrb": NARROW, "xrf": NARROW})
    return cell, sources, supplies, widths


# ------------------------------------------------------------------------------
# Drop and density
# ------------------------------------------------------------------------------

def strap_ohm(x0, x1, bottom):
    """met3 and met4 of a strap from bottom up to the vss rail."""
    return (VSS_RAIL[0] - bottom) / (1 / SHEET["met3"] + 1 / SHEET["met4"]) / (x1 - x0)


def vss_drop(sources, band_sources):
    """Worst static drop from a source to the vss label, in V.

    The correction tail is shared equally by its source columns, each down
    its own stub and via1s into the bus, then along the bus, up the via stack
    and strap and along the rail to the label. The band's whole current is
    taken at each of its sources in turn and runs along the band's bus to the
    nearest strap, which bounds every band source. Above the tail's bus the
    left strap carries both currents. Licons and mcons are left out.
    """
    rail_ohm_per_um = rules.rail_ohm_per_um(VSS_RAIL[1] - VSS_RAIL[0])
    stack_ohm = (VIA_OHMS["via2"] + VIA_OHMS["via3"]) / 8
    upper = strap_ohm(*VSS_STRAP, VSS_BUS[0]) + rail_ohm_per_um * abs(VSS_LABEL - sum(VSS_STRAP) / 2)

    # Correction tail
    share = CORRECTION_TAIL / len(sources)
    stub_ohm = SHEET["met1"] * (TAIL_TOP - PAIR_FINGER - VSS_BUS[1]) / STRIP + VIA_OHMS["via1"] / 3
    bus_ohm_per_um = SHEET["met2"] / (VSS_BUS[1] - VSS_BUS[0])
    common = CORRECTION_TAIL * stack_ohm + (CORRECTION_TAIL + OTA_CURRENT) * upper
    worst = (0.0, "")
    for x, _, _, _ in sources:
        along = sum(share * bus_ohm_per_um * (min(x, other) - VSS_STRAP[0]) for other, _, _, _ in sources)
        worst = max(worst, (common + along + share * stub_ohm, f"correction tail source at x {x:.1f}"))

    # Band
    band_ohm_per_um = SHEET["met2"] / (VSS_BAND[1] - VSS_BAND[0])
    for x in band_sources:
        x0, x1 = min((VSS_STRAP,) + BAND_STRAPS, key=lambda strap: abs(x - sum(strap) / 2))
        centre = (x0 + x1) / 2
        local = OTA_CURRENT * (band_ohm_per_um * abs(x - centre) + stack_ohm)
        if (x0, x1) == VSS_STRAP:
            lower = strap_ohm(x0, x1, VSS_BAND[0]) - strap_ohm(x0, x1, VSS_BUS[0])
            drop = local + OTA_CURRENT * lower + (CORRECTION_TAIL + OTA_CURRENT) * upper
        else:
            drop = local + OTA_CURRENT * (strap_ohm(x0, x1, VSS_BAND[0]) + rail_ohm_per_um * abs(centre - VSS_LABEL))
        worst = max(worst, (drop, f"band source at x {x:.1f}"))
    return worst


def vdd_drop(band_sources):
    """Worst static drop from a pfet source to the vdd label, in V.

    The band's whole current is taken down the met1 stub of the source
    farthest from the label and along the rail, which bounds every source.
    Licons and mcons are left out.
    """
    label_x = WIDTH - 1.0
    x = max(band_sources, key=lambda source: abs(source - label_x))
    stub_ohm = SHEET["met1"] * (P_BOTTOM + 0.5 - VDD_RAIL) / STRIP
    rail_ohm = rules.rail_ohm_per_um(VDD_RAIL) * abs(label_x - x)
    return OTA_CURRENT * (stub_ohm + rail_ohm), f"band source at x {x:.1f}"


def density(widths):
    """Worst current per um of strip width over every resistor, in uA/um."""
    cases = [(CORRECTION_TAIL / widths[name], f"{name}, the whole correction tail") for name in ("xrcp", "xrcn")]
    cases += [(WORST_CURRENT[name] / DIVIDER_WIDTH, f"divider {name}") for name in ("r1", "r2", "r3")]
    cases += [(WORST_CURRENT[name] / widths[name], name) for name in ("xrf", "xrb")]
    value, where = max(cases)
    return value * 1e6, where


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    top, sources, supplies, widths = block()
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"area_um2           = {(x1 - x0) * (y1 - y0):.0f}    ({x1 - x0:.2f} x {y1 - y0:.2f} um)")
    drops = {"vss": vss_drop(sources, supplies["vss"]), "vdd": vdd_drop(supplies["vdd"])}
    worst, strips = density(widths)
    for net, (drop, where) in drops.items():
        print(f"{net}_drop_mv        = {drop * 1e3:.2f}    ({where}, to the {net} pin)")
    print(f"density_ua_per_um  = {worst:.1f}    ({strips})")

    failures = []
    if worst > DENSITY_LIMIT:
        failures.append(f"{worst:.1f} uA/um in {strips}, over the {DENSITY_LIMIT:.0f} uA/um of the model")
    for net, (drop, where) in drops.items():
        if drop > DROP_LIMIT:
            failures.append(f"{drop * 1e3:.2f} mV of {net} drop at the {where}, over {DROP_LIMIT * 1e3:.0f} mV")
    if failures:
        sys.exit("\n".join(f"la_dcoc: {failure}" for failure in failures))

    library = gdstk.Library("la_dcoc", unit=1e-6, precision=1e-9)
    library.add(top)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    print(f"wrote {OUTPUT}")
