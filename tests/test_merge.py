# ==============================================================================
# test_merge.py    Finger merging of an extracted netlist
# ==============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("merge", os.path.join(ROOT, "layout", "merge.py"))
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)


def run(tmp_path, name):
    target = tmp_path / "merged.spice"
    status = merge.main([os.path.join(CASES, name), str(target)])
    return status, target.read_text().splitlines() if target.exists() else []


def test_fingers_merged(tmp_path):
    status, lines = run(tmp_path, "merge_fingers.spice")
    assert status == 0
    devices = [line for line in lines if line.startswith("X") and "fet" in line]
    assert len(devices) == 2

    # outp sorts before tail, so the summed outp side is the drain
    pair = devices[0].split()
    assert pair[1:5] == ["outp", "inp", "tail", "vss"]
    values = dict(item.split("=") for item in pair[6:])
    assert float(values["w"]) == pytest.approx(6)
    assert values["nf"] == "3"
    assert float(values["ad"]) == pytest.approx(1.5)
    assert float(values["pd"]) == pytest.approx(9)
    assert float(values["as"]) == pytest.approx(3)
    assert float(values["ps"]) == pytest.approx(18)

    tail = dict(item.split("=") for item in devices[1].split()[6:])
    assert tail["nf"] == "1" and float(tail["w"]) == pytest.approx(4)
    assert "X4 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.25" in lines
    assert "C0 outp vss 1.5e-15" in lines


def test_garbled_value_fails(tmp_path, capsys):
    status, lines = run(tmp_path, "merge_garbled.spice")
    assert status == 1
    assert lines == []
    assert "2u5" in capsys.readouterr().err


def test_no_transistor_fails(tmp_path, capsys):
    status, lines = run(tmp_path, "merge_no_devices.spice")
    assert status == 1
    assert "no transistor" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    status, lines = run(tmp_path, "merge_absent.spice")
    assert status == 1
