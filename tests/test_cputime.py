# ==============================================================================
# test_cputime.py    CPU table of the sign-off
# ==============================================================================

import os

import pytest

from perlim import cputime

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_runs_summed_by_bench():
    benches = {bench.name: bench for bench in cputime.read_log(read("cputime_log.txt"))}
    assert set(benches) == {"wake", "prbs_small", "model", "prbs_small (fault dcoc_polarity)"}
    assert benches["wake"].runs == 2
    assert benches["wake"].cpu_s == pytest.approx(1014.0)
    assert benches["prbs_small"].cpu_s == pytest.approx(142.0)
    assert benches["model"].cpu_s == pytest.approx(5.0)


def test_longest_run_in_either_order():
    wake = {bench.name: bench for bench in cputime.read_log(read("cputime_log.txt"))}["wake"]
    assert (wake.longest_s, wake.longest_run) == (pytest.approx(600.0), "ss_cold")
    prbs = {bench.name: bench for bench in cputime.read_log(read("cputime_log.txt"))}["prbs_small"]
    assert (prbs.longest_s, prbs.longest_run) == (pytest.approx(102.0), "tt")


def test_failed_run_kept_and_named():
    benches = {bench.name: bench for bench in cputime.read_log(read("cputime_log.txt"))}
    assert benches["prbs_small"].failed == ["tt_sample_1: exited with non-zero status 1"]
    assert "failed, tt_sample_1" in cputime.table(benches.values())


def test_table_largest_first_in_minutes():
    text = cputime.table(cputime.read_log(read("cputime_log.txt")), total_s=1500)
    rows = [line.split()[0] for line in text.splitlines() if line and not line.startswith("=")]
    assert rows[:3] == ["Bench", "wake", "prbs_small"]
    assert "16.9" in text.splitlines()[3]
    assert [line.split()[2:4] for line in text.splitlines() if line.startswith("All simulations")] == [["6", "19.9"]]
    assert [line.split()[3] for line in text.splitlines() if line.startswith("Sign-off in all")] == ["25.0"]


def test_fault_named_only_in_its_own_folder():
    assert cputime.bench_of("/work/faults/perlim/build/signoff/perlim/spec/wake/tt") == ("wake", "tt")
    assert cputime.bench_of("/a/build/signoff/perlim/faults/dcoc_divider/run/spec/model/tt/macro") == (
        "model (fault dcoc_divider)", "tt/macro")


def test_garbled_line_refused():
    with pytest.raises(cputime.CpuTimeError, match="line 2"):
        cputime.read_log(read("cputime_garbled.txt"))


def test_folder_outside_a_bench_refused():
    with pytest.raises(cputime.CpuTimeError, match="not a bench"):
        cputime.read_log("1.0 0.0 1.0 /work/perlim/build\n")


def test_empty_log_refused():
    with pytest.raises(cputime.CpuTimeError, match="no timed"):
        cputime.read_log("")


def test_total_below_simulations_refused():
    with pytest.raises(cputime.CpuTimeError, match="less than"):
        cputime.table(cputime.read_log(read("cputime_log.txt")), total_s=100)


def test_missing_log_fails():
    assert cputime.main([os.path.join(CASES, "no_such_log.txt")]) == 1
