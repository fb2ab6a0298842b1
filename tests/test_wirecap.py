# ==============================================================================
# test_wirecap.py    Wiring capacitance of extracted ports
# ==============================================================================

import os

import pytest

from perlim import wirecap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_each_port_sums_its_own_capacitors_only():
    cell, ports, totals = wirecap.read(read("wirecap_block.spice"))
    assert cell == "blk" and ports == ["a", "b", "vss"]
    assert totals["a"] == pytest.approx(6.0e-15)
    assert totals["b"] == pytest.approx(3.0e-15)
    assert totals["vss"] == pytest.approx(4.5e-15)


def test_garbled_capacitor_fails():
    with pytest.raises(wirecap.WireCapError, match="line 3"):
        wirecap.read(read("wirecap_garbled.spice"))


def test_netlist_without_subcircuit_fails():
    with pytest.raises(wirecap.WireCapError, match="no .subckt"):
        wirecap.read("C0 a b 1e-15\n")


def test_missing_file_fails(capsys):
    assert wirecap.main([os.path.join(CASES, "no_such_netlist.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_inner_net_named_is_summed():
    _, _, totals = wirecap.read(read("wirecap_block.spice"), nets=("inner",))
    assert totals["inner"] == pytest.approx(0.5e-15)
