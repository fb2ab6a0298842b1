# ==============================================================================
# test_density.py    Resistor current densities
# ==============================================================================

import os

import pytest

from perlim import density

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_resistors_found_with_widths_and_current_names():
    found = density.resistors(density.subcircuits(read("density_netlist.spice")), "perlim", "xpos")
    assert [(item.path, item.width_um, item.vector) for item in found] == [
        ("xpos.xleft.xr1", 2.85, "@r.xpos.xleft.xr1.rbody[i]"),
        ("xpos.xleft.xr2", 5.73, "@r.xpos.xleft.xr2.x0.rbody[i]"),
        ("xpos.xterm", 1.41, "@r.xpos.xterm.rbody[i]"),
    ]
    assert found[0].nodes == ("a", "b")


def test_multiplied_strip_refused():
    cells = density.subcircuits(read("density_multiplied.spice"))
    with pytest.raises(density.DensityError, match="m=2"):
        density.resistors(cells, "perlim", "xpos")


def test_missing_top_refused():
    with pytest.raises(density.DensityError, match="no subcircuit"):
        density.resistors(density.subcircuits(read("density_netlist.spice")), "la_nokit", "xpos")


# ------------------------------------------------------------------------------
# Peaks
# ------------------------------------------------------------------------------

def test_density_known_answer():
    # 1.146 mA in one 5.73 um strip is 200 uA/um
    assert density.density(1.146e-3, 5.73) == pytest.approx(200.0)


def test_peaks_read_in_order():
    text = "peak_1 = 2.0e-03\nnoise\npeak_0 = 1.0e-03\n"
    assert density.read_peaks(text, 2) == [1.0e-3, 2.0e-3]


@pytest.mark.parametrize("text, message", [
    ("peak_0 = 1.0e-03\n", "missing"),
    ("peak_0 = 1.0e-03\npeak_1 = abc\n", "not a number"),
    ("peak_0 = 1.0e-03\npeak_1 = nan\n", "peak_1"),
    ("peak_0 = 1.0e-03\npeak_0 = 1.0e-03\npeak_1 = 1\n", "twice"),
    ("peak_0 = 1.0e-03\npeak_1 = 1\npeak_2 = 1\n", "names no resistor"),
])
def test_bad_peaks_refused(text, message):
    with pytest.raises(density.DensityError, match=message):
        density.read_peaks(text, 2)


def test_worst_is_density_not_current_in_both_orders():
    # the narrow strip carries less current but more per um
    wide, narrow = ("wide", 5.73, 1.0e-3), ("narrow", 1.41, 0.4e-3)
    assert density.worst([wide, narrow])[0] == "narrow"
    assert density.worst([narrow, wide])[0] == "narrow"


def test_worst_over_both_macros():
    found = density.resistors(density.subcircuits(read("density_netlist.spice")), "perlim", "xpos")
    found += density.resistors(density.subcircuits(read("density_netlist.spice")), "perlim", "xneg")
    rows = density.by_resistor(found, [1e-3, 2e-3, 3e-3, 4e-3, 1e-3, 2e-3])
    assert [(name, current) for name, _, current in rows] == [
        ("xleft.xr1 (a, b)", 4e-3), ("xleft.xr2 (a, b)", 2e-3), ("xterm (inn, vcm)", 3e-3)]


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_record_read():
    rows = density.read_record(os.path.join(CASES, "density_record.txt"))
    assert density.worst(rows)[0] == "xbuf.xrp1 (vdd, outp)"
    assert density.density(rows[1][2], rows[1][1]) == pytest.approx(400.0)


@pytest.mark.parametrize("name", ["density_garbled.txt", "density_absent.txt"])
def test_bad_record_refused(name):
    with pytest.raises(density.DensityError):
        density.read_record(os.path.join(CASES, name))


def test_strips_grouped_by_parent_terminals_and_width():
    rows = [("xbuf.xrp1 (vdd, outp)", 5.73, 1e-3), ("xbuf.xrp2 (vdd, outp)", 5.73, 2e-3),
            ("xbuf.xrn1 (vdd, outn)", 5.73, 1.5e-3), ("xcore.x33 (vdd, outp)", 5.73, 0.5e-3)]
    assert density.grouped(rows) == [("xbuf (vdd, outp)", 5.73, 2, 2e-3), ("xbuf (vdd, outn)", 5.73, 1, 1.5e-3),
                                     ("xcore (vdd, outp)", 5.73, 1, 0.5e-3)]
