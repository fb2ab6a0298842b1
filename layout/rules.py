# ==============================================================================
# rules.py    Layers, rules and shapes shared by the layout scripts of perlim
# ==============================================================================
"""Layers and rules of sky130A, and the few shapes that every block draws.

Each layout script places its own devices and draws its own wires; this
module only holds what the kit fixes: the GDS layer numbers, widths, spaces
and enclosures, the heads of a res_high_po strip and the plates of a MIM as
Magic's own generator draws them, and a row of transistor fingers.
"""

import gdstk

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

# GDS numbers from the kit's sky130A.map
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_resistor": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
}
TEXTS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

# Widths, spaces and enclosures from Magic's sky130A.tech, in um
GRID          = 0.005
GATE          = 0.25     # drawn L of a transistor unless given
COLUMN        = 0.35     # source or drain between two gates
ENDCAP        = 0.13
BAR           = (0.27, 0.62)    # gate bar, from the diffusion edge outwards
CUT           = 0.17     # licon and mcon
LICON_PITCH   = 0.34
MCON_PITCH    = 0.36
DIFF_ENCLOSE  = 0.12
STRIP         = 0.26     # met1 over a source or drain column
VIA1          = 0.15
VIA2          = 0.20
VIA3          = 0.20
VIA_LANDING   = 0.16     # met1 past a via1 centre along a strip
TAP_WIDTH     = 0.41
TAP_SPACE     = 0.50     # from an island's diffusion of the other implant
IMPLANT       = 0.125
NWELL_ENCLOSE = 0.20     # of p diffusion, and of an n tap
NWELL_SPACE   = 0.34     # from n diffusion outside the well
LVT_ENCLOSE   = 0.18     # of a low-threshold gate

# Resistor heads as Magic's res_high_po generator draws them: a 2.08 um head
# at each end with 0.19 um licon slots 2.0 um long on a 0.71 um pitch
HEAD           = 2.08
SLOT           = (0.19, 2.0)
SLOT_PITCH     = 0.71
RESISTOR_SPACE = 0.48
RPM_ENCLOSE    = 0.20
PSDM_ENCLOSE   = 0.11

# MIM plates as Magic's cap_mim_m3_1 generator draws them: met3 around the
# capm, via3 on a 0.4 um pitch inset 0.3 um into it, met4 over the vias
MIM_MET3      = 0.20     # met3 past the capm
MIM_VIA_INSET = 0.30
MIM_MET4      = 0.195    # met4 inset from the capm
MIM_SPACE     = 0.84

# Sheet and via resistances, typical, from the extract section of sky130A.tech
SHEET = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}   # ohm/sq
VIA_OHMS = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}                   # ohm each

# The kit's documented range of res_high_po (SKY130 device details, operating
# ranges where the SPICE models are valid), in uA per um of width
DENSITY_LIMIT = 500.0


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    """Centred array of square cuts inside the box; returns their count."""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            box(cell, layer, x, y, x + size, y + size)
    return columns * rows


def via1(cell, x, y):
    box(cell, "via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)


def via2(cell, x, y):
    box(cell, "via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
    box(cell, "met2", x - 0.185, y - 0.145, x + 0.185, y + 0.145)
    box(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(cell, x, y):
    box(cell, "via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)
    box(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, "met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def row(cell, layer, centre, x0, x1, width):
    box(cell, layer, x0, centre - width / 2, x1, centre + width / 2)


def strip(cell, x, y0, y1, width=STRIP):
    box(cell, "met1", x - width / 2, y0, x + width / 2, y1)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXTS[layer][0], texttype=TEXTS[layer][1]))


def rail(cell, y0, y1, x1, x0=0.0):
    """Supply rail of met1 to met4 joined by via arrays; returns the via counts per um."""
    for layer in ("met1", "met2", "met3", "met4"):
        box(cell, layer, x0, y0, x1, y1)
    counts = {}
    for layer, size, pitch in (("via1", VIA1, 0.5), ("via2", VIA2, 0.6), ("via3", VIA3, 0.6)):
        counts[layer] = cuts(cell, layer, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2, size, pitch) / (x1 - x0 - 0.4)
    return counts


def rail_ohm_per_um(height, layers=("met1", "met2", "met3", "met4")):
    """Resistance along a rail of the given metals in parallel, per um of length."""
    return 1 / (sum(1 / SHEET[layer] for layer in layers) * height)


# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------

def column_contacts(cell, centre, bottom, top):
    """Licons, li and mcons up a source or drain column; returns their span."""
    licon_count = int((top - bottom - 2 * DIFF_ENCLOSE - CUT) / LICON_PITCH + 1e-6) + 1
    first = snap((bottom + top - (licon_count - 1) * LICON_PITCH - CUT) / 2)
    for j in range(licon_count):
        y = first + j * LICON_PITCH
        box(cell, "licon", centre - CUT / 2, y, centre + CUT / 2, y + CUT)
    li_bottom, li_top = first - 0.08, first + (licon_count - 1) * LICON_PITCH + CUT + 0.08
    box(cell, "li", centre - CUT / 2, li_bottom, centre + CUT / 2, li_top)
    cuts(cell, "mcon", centre - CUT / 2, li_bottom + 0.06, centre + CUT / 2, li_top - 0.06, CUT, MCON_PITCH)
    return li_bottom, li_top


def gate_contact(cell, x, y):
    """Licon on a gate bar, up to a met1 pad."""
    box(cell, "licon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    box(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "li", x - 0.165, y - 0.125, x + 0.165, y + 0.125)
    box(cell, "mcon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    box(cell, "met1", x - STRIP / 2, y - 0.145, x + STRIP / 2, y + 0.145)


def tap(cell, x0, bottom, top, well):
    """Substrate tap (well "p") or n-well tap (well "n") of TAP_WIDTH; returns its contacts' span."""
    box(cell, "tap", x0, bottom, x0 + TAP_WIDTH, top)
    box(cell, "psdm" if well == "p" else "nsdm", x0 - IMPLANT, bottom - IMPLANT, x0 + TAP_WIDTH + IMPLANT, top + IMPLANT)
    return column_contacts(cell, x0 + TAP_WIDTH / 2, bottom, top)


# ------------------------------------------------------------------------------
# Transistor fingers
# ------------------------------------------------------------------------------

class Island:
    """A row of fingers: column k, gate k right of it.

    polarity "n" draws an nfet island under nsdm, "p" a pfet island under
    psdm; the n-well, a low-threshold marker and the taps are the caller's,
    since islands often share them.
    """

    def __init__(self, cell, x0, bottom, top, gates, length=GATE, polarity="n"):
        self.cell, self.x0, self.bottom, self.top, self.gates = cell, x0, bottom, top, gates
        self.length, self.pitch = length, length + COLUMN
        self.x1 = x0 + gates * self.pitch + COLUMN
        implant = "nsdm" if polarity == "n" else "psdm"
        box(cell, "diff", x0, bottom, self.x1, top)
        box(cell, implant, x0 - IMPLANT, bottom - IMPLANT, self.x1 + IMPLANT, top + IMPLANT)
        self.contacts = [column_contacts(cell, self.column(k), bottom, top) for k in range(gates + 1)]

    def column(self, k):
        return self.x0 + k * self.pitch + COLUMN / 2

    def gate_span(self, k):
        return self.x0 + k * self.pitch + COLUMN, self.x0 + (k + 1) * self.pitch

    def gate(self, k, below, above):
        """Poly of gate k, reaching a bar on the side or sides given."""
        low = self.bottom - (BAR[1] if below else ENDCAP)
        high = self.top + (BAR[1] if above else ENDCAP)
        x0, x1 = self.gate_span(k)
        box(self.cell, "poly", x0, low, x1, high)

    def bar(self, x0, x1, side):
        y0, y1 = (self.bottom - BAR[1], self.bottom - BAR[0]) if side < 0 else (self.top + BAR[0], self.top + BAR[1])
        box(self.cell, "poly", x0, y0, x1, y1)
        return (y0 + y1) / 2

    def pad(self, k, side):
        """Gate contact over column k, beyond the diffusion on the side given."""
        y = self.bar(self.column(k) - 0.135, self.column(k) + 0.135, side)
        gate_contact(self.cell, self.column(k), y)
        return y

    def strip(self, k, end, width=STRIP):
        """met1 from column k's contacts to height end."""
        low, high = self.contacts[k]
        strip(self.cell, self.column(k), min(low, end), max(high, end), width)

    def dummy(self, k, side):
        """Dummy gate k, tied through a pad over outer column to the inner column."""
        outer = 0 if k == 0 else self.gates
        self.gate(k, side < 0, side > 0)
        x0, x1 = self.gate_span(k)
        self.bar(min(x0, self.column(outer) - 0.135), max(x1, self.column(outer) + 0.135), side)
        return self.pad(outer, side)


# ------------------------------------------------------------------------------
# Poly resistors
# ------------------------------------------------------------------------------

def resistor(cell, x0, y0, length, width):
    """One res_high_po strip with Magic's heads; returns its two head met1 spans, bottom first.

    The markers psdm and rpm are the caller's, drawn over each group of
    strips side by side with resistor_markers.
    """
    x1, top = x0 + width, y0 + length + 2 * HEAD
    box(cell, "poly", x0, y0, x1, top)
    box(cell, "npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, top + 0.095)
    box(cell, "poly_resistor", x0, y0 + HEAD, x1, y0 + HEAD + length)
    slots = max(1, round(width / SLOT_PITCH))
    first = x0 + (width - (slots - 1) * SLOT_PITCH - SLOT[0]) / 2
    heads = []
    for base in (y0, y0 + HEAD + length):
        slot = base + (0.08 if base == y0 else 0.0)
        for i in range(slots):
            left = first + i * SLOT_PITCH
            box(cell, "licon", left, slot, left + SLOT[0], slot + SLOT[1])
        li_bottom = y0 if base == y0 else base - 0.08
        box(cell, "li", x0, li_bottom, x1, li_bottom + 2.16)
        cuts(cell, "mcon", x0, li_bottom + 0.08, x1, li_bottom + 2.08, CUT, MCON_PITCH)
        heads.append((li_bottom + 0.06, li_bottom + 2.105))
        box(cell, "met1", x0 + 0.02, heads[-1][0], x1 - 0.02, heads[-1][1])
    return heads


def resistor_markers(cell, x0, y0, x1, y1, side=RESISTOR_SPACE / 2):
    """psdm and rpm over strips whose poly spans x0..x1 and y0..y1."""
    box(cell, "psdm", x0 - side, y0 - PSDM_ENCLOSE, x1 + side, y1 + PSDM_ENCLOSE)
    box(cell, "rpm", x0 - max(side, RPM_ENCLOSE), y0 - RPM_ENCLOSE, x1 + max(side, RPM_ENCLOSE), y1 + RPM_ENCLOSE)


# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------

def mim(cell, x0, y0, width, length):
    """cap_mim_m3_1 of width x length um with its lower left capm corner at (x0, y0).

    The met3 bottom plate reaches MIM_MET3 past the capm; the top plate is
    met4 over a via3 array. Contacts to the bottom plate are the caller's,
    a capm space away. Returns the met4 top plate's box.
    """
    x1, y1 = x0 + width, y0 + length
    box(cell, "met3", x0 - MIM_MET3, y0 - MIM_MET3, x1 + MIM_MET3, y1 + MIM_MET3)
    box(cell, "capm", x0, y0, x1, y1)
    cuts(cell, "via3", x0 + MIM_VIA_INSET, y0 + MIM_VIA_INSET, x1 - MIM_VIA_INSET, y1 - MIM_VIA_INSET, VIA3, 0.4)
    plate = (x0 + MIM_MET4, y0 + MIM_MET4, x1 - MIM_MET4, y1 - MIM_MET4)
    box(cell, "met4", *plate)
    return plate
