# ==============================================================================
# test_measure.py    Measure post scripts on synthetic records
# ==============================================================================

import filecmp
import importlib.util
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)

from perlim import measure  # noqa: E402

PRBS = ["prbs", "--ui-ps", "800", "--start-ns", "2", "--lead-bits", "16", "--bits", "127"]
WAKE = ["wake", "--en-ns", "10", "--period-ns", "1.6"]
FIGURE = re.compile(r"^([a-z_]+) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", os.path.join(CASES, "make_cases.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stdout line is not 'name = number': {line!r}"
        assert match[1] not in figures, f"figure {match[1]} printed twice"
        figures[match[1]] = float(match[2])
    return figures


def run(capsys, arguments, name):
    status = measure.main(arguments + ["--file", os.path.join(CASES, name)])
    stdout, stderr = capsys.readouterr()
    return status, parse(stdout), stderr


def run_module(arguments, cwd=ROOT, env=None):
    environment = dict(os.environ, PYTHONPATH=ROOT, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", "perlim.measure"] + arguments, cwd=cwd,
                          env=environment, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Pattern and records
# ------------------------------------------------------------------------------

def test_prbs7_sequence():
    bits = measure.prbs7(2 * 127)
    assert bits[:8] == [1, 1, 1, 1, 1, 1, 1, 0]
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:127] == load_generator().lfsr_prbs7(127)

    # the complement is no shift of the sequence
    complement = [1 - bit for bit in bits[:127]]
    assert all(complement != bits[shift:shift + 127] for shift in range(127))


def test_records_match_generator(tmp_path):
    names = load_generator().write_all(str(tmp_path))
    assert len(names) == len(set(names)) >= 30
    match, mismatch, errors = filecmp.cmpfiles(CASES, str(tmp_path), names, shallow=False)
    assert not mismatch and not errors, f"regenerate tests/cases: {mismatch + errors}"


def test_repeated_time_point_accepted():
    time, vd = measure.read_waveform(os.path.join(CASES, "prbs_clean_d0.dat"))
    assert np.any(np.diff(time) == 0)
    assert time.size == vd.size


def test_crossings_hysteresis():
    time = np.arange(9) * 1e-10
    vd = np.array([-1.0, -1.0, 0.05, -0.05, 0.0, 1.0, 1.0, -1.0, -1.0])
    times, directions = measure.crossings(time, vd, 0.1)
    assert list(directions) == [1, -1]
    assert times[0] == pytest.approx(4e-10)
    assert times[1] == pytest.approx(6.5e-10)


# ------------------------------------------------------------------------------
# PRBS eye
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "prbs_clean_d0.dat", "prbs_clean_d2.dat", "prbs_clean_d7.dat",
    "prbs_slow_edge.dat", "prbs_glitch.dat",
])
def test_prbs_clean(capsys, name):
    status, figures, stderr = run(capsys, PRBS, name)
    assert status == 0, stderr
    assert set(figures) == {"vout_mvpp", "ddj_ui", "bit_errors"}
    assert figures["vout_mvpp"] == pytest.approx(500, rel=0.01)
    assert abs(figures["ddj_ui"]) < 0.002
    assert figures["bit_errors"] == 0


# Edges are moved by two known amounts, so the peak-to-peak is their difference
# (40 + 20 ps and 60 + 20 ps at 800 ps).
@pytest.mark.parametrize("name, ddj", [
    ("prbs_ddj_fall.dat",      0.075),
    ("prbs_ddj_rise.dat",      0.075),
    ("prbs_ddj_big_late.dat",  0.100),
    ("prbs_ddj_big_early.dat", 0.100),
])
def test_prbs_ddj(capsys, name, ddj):
    status, figures, stderr = run(capsys, PRBS, name)
    assert status == 0, stderr
    assert figures["ddj_ui"] == pytest.approx(ddj, abs=0.01)
    assert figures["vout_mvpp"] == pytest.approx(500, rel=0.01)
    assert figures["bit_errors"] == 0


def test_prbs_inverted(capsys):
    status, figures, stderr = run(capsys, PRBS, "prbs_inverted.dat")
    assert status == 0, stderr
    assert figures["vout_mvpp"] == pytest.approx(-500, rel=0.01)
    assert figures["bit_errors"] >= 50


def test_prbs_half_amplitude(capsys):
    status, figures, stderr = run(capsys, PRBS, "prbs_half.dat")
    assert status == 0, stderr
    assert figures["vout_mvpp"] == pytest.approx(250, rel=0.01)
    assert figures["bit_errors"] == 0


def test_prbs_stuck(capsys):
    status, figures, stderr = run(capsys, PRBS, "prbs_stuck.dat")
    assert status == 0
    assert set(figures) == {"vout_mvpp", "bit_errors"}
    assert figures["bit_errors"] >= 60
    assert abs(figures["vout_mvpp"]) < 1
    assert "never crosses zero" in stderr


def test_prbs_few_edges(capsys):
    status, figures, stderr = run(capsys, PRBS, "prbs_partial.dat")
    assert status == 0
    assert "ddj_ui" not in figures
    assert figures["bit_errors"] >= 20
    assert "edges found" in stderr


def run_prbs_pair(capsys, first, second):
    arguments = PRBS + ["--file", os.path.join(CASES, first), "--label", "pos",
                        "--file", os.path.join(CASES, second), "--label", "neg"]
    status = measure.main(arguments)
    stdout, stderr = capsys.readouterr()
    return status, parse(stdout), stderr


# one record has 0.075 UI at full amplitude, the other no jitter at half
@pytest.mark.parametrize("first, second, jitter, eye", [
    ("prbs_ddj_fall.dat", "prbs_half.dat", ("pos", "neg"), ("neg", "pos")),
    ("prbs_half.dat", "prbs_ddj_fall.dat", ("neg", "pos"), ("pos", "neg")),
])
def test_prbs_worst_of_two(capsys, first, second, jitter, eye):
    status, figures, stderr = run_prbs_pair(capsys, first, second)
    assert status == 0, stderr
    assert figures[f"ddj_{jitter[0]}_ui"] == pytest.approx(0.075, abs=0.01)
    assert abs(figures[f"ddj_{jitter[1]}_ui"]) < 0.002
    assert figures[f"vout_{eye[0]}_mvpp"] == pytest.approx(250, rel=0.01)
    assert figures[f"vout_{eye[1]}_mvpp"] == pytest.approx(500, rel=0.01)
    assert figures["ddj_ui"] == pytest.approx(0.075, abs=0.01)
    assert figures["vout_mvpp"] == pytest.approx(250, rel=0.01)
    assert figures["bit_errors"] == 0


def test_prbs_worst_with_stuck_record(capsys):
    status, figures, stderr = run_prbs_pair(capsys, "prbs_ddj_fall.dat", "prbs_stuck.dat")
    assert status == 0
    assert "ddj_ui" not in figures
    assert figures["ddj_pos_ui"] == pytest.approx(0.075, abs=0.01)
    assert figures["bit_errors"] >= 60
    assert "ddj_ui is missing from a record" in stderr


def test_prbs_worst_with_bad_record(capsys):
    status, figures, stderr = run_prbs_pair(capsys, "prbs_clean_d0.dat", "garbled.dat")
    assert status == 2
    assert figures == {}
    assert "garbled.dat" in stderr


# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------

# en at 10 ns, toggling from 12 ns with 1.6 ns periods. The early cases are bad
# for periods 0 to 9 (end 28 ns), the late ones for 30 to 34 (end 68 ns), and
# the stretched one has eight 2.0 ns periods (end 28 ns).
@pytest.mark.parametrize("name, wake, periods", [
    ("wake_early40.dat",   18.0, 40),
    ("wake_early60.dat",   18.0, 40),
    ("wake_late40.dat",    58.0, 50),
    ("wake_late60.dat",    58.0, 50),
    ("wake_stretched.dat", 18.0, 40),
    ("wake_within.dat",     2.0, 40),
])
def test_wake(capsys, name, wake, periods):
    status, figures, stderr = run(capsys, WAKE, name)
    assert status == 0, stderr
    assert figures["wake_ns"] == pytest.approx(wake, abs=0.01)
    assert figures["periods"] == periods
    assert 45 <= figures["duty_last_pct"] <= 55


def test_wake_relaxing_duty(capsys):
    # duty 70 % falling by 0.2 / 30 each period reaches 55 % at period 22.5, 48.0 ns
    status, figures, stderr = run(capsys, WAKE, "wake_relax.dat")
    assert status == 0, stderr
    assert abs(figures["wake_ns"] - 38.0) <= 1.6
    assert figures["duty_last_pct"] == pytest.approx(50, abs=0.1)
    assert figures["periods"] == 60


@pytest.mark.parametrize("name, wake, periods", [
    ("wake_stops.dat", 70.0, 20),
    ("wake_dead.dat",  50.0, 0),
])
def test_wake_not_toggling(capsys, name, wake, periods):
    status, figures, stderr = run(capsys, WAKE, name)
    assert status == 0
    assert figures["wake_ns"] == pytest.approx(wake, abs=1e-6)
    assert figures["periods"] == periods
    assert "record end" in stderr


def run_pair(capsys, first, second, labels=("pos", "neg")):
    arguments = WAKE + ["--file", os.path.join(CASES, first), "--label", labels[0],
                        "--file", os.path.join(CASES, second), "--label", labels[1]]
    status = measure.main(arguments)
    stdout, stderr = capsys.readouterr()
    return status, parse(stdout), stderr


# early cases wake at 18 ns, late ones at 58 ns
@pytest.mark.parametrize("first, second, first_wake, second_wake", [
    ("wake_early40.dat", "wake_late60.dat", 18.0, 58.0),
    ("wake_late60.dat",  "wake_early40.dat", 58.0, 18.0),
])
def test_wake_worst_of_two(capsys, first, second, first_wake, second_wake):
    status, figures, stderr = run_pair(capsys, first, second)
    assert status == 0, stderr
    assert figures["wake_pos_ns"] == pytest.approx(first_wake, abs=0.01)
    assert figures["wake_neg_ns"] == pytest.approx(second_wake, abs=0.01)
    assert figures["wake_ns"] == pytest.approx(58.0, abs=0.01)


def test_wake_worst_with_bad_record(capsys):
    status, figures, stderr = run_pair(capsys, "wake_early40.dat", "garbled.dat")
    assert status == 2
    assert figures == {}
    assert "garbled.dat" in stderr


def test_wake_labels_required(capsys):
    arguments = WAKE + ["--file", os.path.join(CASES, "wake_early40.dat"),
                        "--file", os.path.join(CASES, "wake_late60.dat")]
    with pytest.raises(SystemExit) as stop:
        measure.main(arguments)
    assert stop.value.code == 2
    assert "--label" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [PRBS, WAKE], ids=["prbs", "wake"])
@pytest.mark.parametrize("name, problem", [
    ("missing.dat",     "not found"),
    ("empty.dat",       "empty file"),
    ("header_only.dat", "no data rows"),
    ("no_header.dat",   "no header"),
    ("no_vd.dat",       "no 'vd' column"),
    ("truncated.dat",   "line 11: row has 1 of 2 fields"),
    ("garbled.dat",     "line 11: non-numeric"),
    ("nan.dat",         "line 11: non-finite"),
    ("backwards.dat",   "line 12: time goes backwards"),
])
def test_bad_record(capsys, arguments, name, problem):
    status, figures, stderr = run(capsys, arguments, name)
    assert status == 2
    assert figures == {}
    assert len(stderr.splitlines()) == 1
    assert name in stderr and problem in stderr


@pytest.mark.parametrize("arguments, name", [
    (PRBS[:-1] + ["254"], "prbs_clean_d2.dat"),
    (["prbs", "--start-ns", "10"], "prbs_clean_d2.dat"),
    (WAKE, "wake_cut.dat"),
    (["wake", "--en-ns", "75"], "wake_early40.dat"),
], ids=["prbs_bits", "prbs_start", "wake_cut", "wake_late_en"])
def test_record_too_short(capsys, arguments, name):
    status, figures, stderr = run(capsys, arguments, name)
    assert status == 2
    assert figures == {}
    assert name in stderr and "record ends at" in stderr


# ------------------------------------------------------------------------------
# Module entry
# ------------------------------------------------------------------------------

def test_module_prbs():
    result = run_module(PRBS + ["--file", os.path.join(CASES, "prbs_ddj_fall.dat")])
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["ddj_ui"] == pytest.approx(0.075, abs=0.01)
    assert figures["bit_errors"] == 0


def test_module_stuck_exits_zero():
    result = run_module(PRBS + ["--file", os.path.join(CASES, "prbs_stuck.dat")])
    assert result.returncode == 0
    assert "ddj_ui" not in parse(result.stdout)


def test_module_bad_record_exits_two():
    result = run_module(WAKE + ["--file", os.path.join(CASES, "garbled.dat")])
    assert result.returncode == 2
    assert result.stdout == ""
    assert "garbled.dat" in result.stderr


def test_module_signoff_dir(tmp_path):
    result = run_module(WAKE + ["--file", "wake_late60.dat"], cwd=str(tmp_path),
                        env={"SIGNOFF_DIR": CASES})
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["wake_ns"] == pytest.approx(58.0, abs=0.01)

    result = run_module(WAKE + ["--file", "wake_late60.dat"], cwd=CASES, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 2
    assert "not found" in result.stderr


# ------------------------------------------------------------------------------
# Settling and the duty after fast falls
# ------------------------------------------------------------------------------

# 60 % to 28 ns, 50.5 % to 60 ns, then 52 % or 48 % to 92 ns
SETTLE = WAKE + ["--settle-pct", "1", "--after-ns", "40"]


@pytest.mark.parametrize("name, low, high", [
    ("wake_rises.dat", 50.5, 52.0),
    ("wake_falls.dat", 48.0, 50.5),
])
def test_wake_settle_and_drift(capsys, name, low, high):
    status, figures, stderr = run(capsys, SETTLE, name)
    assert status == 0, stderr
    assert figures["wake_ns"] == pytest.approx(18.0, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(82.0, abs=0.01)
    assert figures["duty_after_pct"] == pytest.approx(50.5, abs=0.05)
    assert figures["duty_min_pct"] == pytest.approx(low, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(high, abs=0.05)


@pytest.mark.parametrize("first, second", [
    ("wake_early60.dat", "wake_falls.dat"),
    ("wake_falls.dat", "wake_early60.dat"),
])
def test_wake_settle_worst_of_two(capsys, first, second):
    arguments = SETTLE + ["--file", os.path.join(CASES, first), "--label", "pos",
                          "--file", os.path.join(CASES, second), "--label", "neg"]
    status = measure.main(arguments)
    stdout, stderr = capsys.readouterr()
    figures = parse(stdout)
    assert status == 0, stderr
    assert figures["settle_ns"] == pytest.approx(82.0, abs=0.01)
    assert figures["duty_min_pct"] == pytest.approx(48.0, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(50.5, abs=0.05)


def test_wake_after_record_end(capsys):
    status, figures, stderr = run(capsys, WAKE + ["--after-ns", "500"], "wake_rises.dat")
    assert status == 2
    assert figures == {}
    assert "no full period" in stderr


# ------------------------------------------------------------------------------
# Timing from the deck
# ------------------------------------------------------------------------------

def timing_file(tmp_path, text):
    path = tmp_path / "timing.txt"
    path.write_text(text)
    return str(path)


def test_prbs_timing_file(capsys, tmp_path):
    timing = timing_file(tmp_path, "ui_ps = 800\nstart_ns = 2\n")
    status, figures, stderr = run(capsys, ["prbs", "--timing", timing, "--bits", "127"], "prbs_clean_d0.dat")
    assert status == 0, stderr
    _, reference, _ = run(capsys, PRBS, "prbs_clean_d0.dat")
    assert figures == reference


def test_prbs_timing_half_ui(capsys, tmp_path):
    # the same record read as 400 ps bits holds no PRBS7 at its bit centres
    timing = timing_file(tmp_path, "ui_ps = 400\nstart_ns = 2\n")
    status, figures, stderr = run(capsys, ["prbs", "--timing", timing], "prbs_clean_d0.dat")
    assert status == 0, stderr
    assert figures["bit_errors"] > 20


@pytest.mark.parametrize("text, problem", [
    ("",                           "empty"),
    ("ui_ps 800\n",                "not 'name = value'"),
    ("ui_ps = 800 ps\n",           "not 'name = value'"),
    ("ui_ps = 800\nui_ps = 400\n", "twice"),
    ("period_ns = 1.6\n",          "not one of"),
    ("ui_ps = fast\n",             "not a valid value"),
    ("ui_ps = -800\n",             "not a valid value"),
])
def test_timing_file_bad(capsys, tmp_path, text, problem):
    timing = timing_file(tmp_path, text)
    with pytest.raises(SystemExit) as stop:
        measure.main(["prbs", "--start-ns", "2", "--timing", timing,
                      "--file", os.path.join(CASES, "prbs_clean_d0.dat")])
    assert stop.value.code == 2
    assert problem in capsys.readouterr().err


def test_timing_file_missing(capsys, tmp_path):
    with pytest.raises(SystemExit) as stop:
        measure.main(["prbs", "--start-ns", "2", "--timing", str(tmp_path / "none.txt"),
                      "--file", os.path.join(CASES, "prbs_clean_d0.dat")])
    assert stop.value.code == 2
    assert "cannot read timing file" in capsys.readouterr().err


def test_timing_given_twice(capsys, tmp_path):
    timing = timing_file(tmp_path, "ui_ps = 800\nstart_ns = 2\n")
    with pytest.raises(SystemExit) as stop:
        measure.main(PRBS + ["--timing", timing, "--file", os.path.join(CASES, "prbs_clean_d0.dat")])
    assert stop.value.code == 2
    assert "both on the command line" in capsys.readouterr().err


def test_start_needed(capsys):
    with pytest.raises(SystemExit) as stop:
        measure.main(["prbs", "--file", os.path.join(CASES, "prbs_clean_d0.dat")])
    assert stop.value.code == 2
    assert "start_ns is needed" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Wake cut short, and ready
# ------------------------------------------------------------------------------

def test_wake_end_cuts_late_periods(capsys):
    # the bad periods of wake_late60 start at 60 ns, after the cut at 50 ns
    status, figures, stderr = run(capsys, WAKE + ["--end-ns", "50"], "wake_late60.dat")
    assert status == 0, stderr
    assert figures["wake_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["periods"] < 25


@pytest.mark.parametrize("end", ["5", "200"])
def test_wake_end_outside(capsys, end):
    status, figures, stderr = run(capsys, WAKE + ["--end-ns", end], "wake_late60.dat")
    assert status == 2
    assert figures == {}
    assert "end" in stderr


@pytest.mark.parametrize("ready, wake", [("40", 30.0), ("20", 18.0)])
def test_wake_ready(capsys, ready, wake):
    # wake_early40 holds its duty from 28 ns, 18 ns after en
    status, figures, stderr = run(capsys, WAKE + ["--ready-ns", ready], "wake_early40.dat")
    assert status == 0, stderr
    assert figures["ready_delay_ns"] == pytest.approx(float(ready) - 10, abs=1e-9)
    assert figures["wake_ns"] == pytest.approx(wake, abs=0.01)


def test_wake_ready_outside(capsys):
    status, figures, stderr = run(capsys, WAKE + ["--ready-ns", "5"], "wake_early40.dat")
    assert status == 2
    assert "outside the record" in stderr


# ------------------------------------------------------------------------------
# Burst
# ------------------------------------------------------------------------------

# Preamble of 800 ps periods from 12 ns, bad to 20 ns, then PRBS7 of 400 ps
# bits from 44 ns with 7 lead-in bits; en at 10 ns
BURST = ["burst", "--en-ns", "10", "--lead-bits", "7", "--settle-pct", "1"]


def test_burst(capsys, tmp_path):
    timing = timing_file(tmp_path, "ui_ps = 400\nstart_ns = 44\n")
    status, figures, stderr = run(capsys, BURST + ["--timing", timing], "burst.dat")
    assert status == 0, stderr
    assert figures["wake_ns"] == pytest.approx(10.0, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(10.0, abs=0.01)
    assert figures["periods"] == 39
    assert figures["bit_errors"] == 0
    assert figures["ddj_ui"] < 0.01
    assert figures["vout_mvpp"] == pytest.approx(600, abs=1)


def test_burst_wrong_ui(capsys):
    # read as 200 ps bits, every preamble period is twice its expected length
    # and the PRBS7 bits fall on the wrong grid
    status, figures, stderr = run(capsys, BURST + ["--ui-ps", "200", "--start-ns", "44"], "burst.dat")
    assert status == 0, stderr
    assert figures["wake_ns"] == pytest.approx(33.2, abs=0.01)
    assert figures["bit_errors"] > 20


@pytest.mark.parametrize("name", ["garbled.dat", "missing.dat"])
def test_burst_bad_record(capsys, name):
    status, figures, stderr = run(capsys, BURST + ["--ui-ps", "400", "--start-ns", "44"], name)
    assert status == 2
    assert figures == {}
