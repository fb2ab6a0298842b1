# ==============================================================================
# test_model.py    Chain model on sections and chains with known answers
# ==============================================================================

import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)

from perlim import model, stimulus  # noqa: E402

Q_1E12 = 7.034484        # 0.5 erfc(Q / sqrt 2) = 1e-12


def case(name):
    return os.path.join(CASES, name)


def linear_parameters(rate):
    """model_linear.json as fitted in the setting of that rate."""
    with open(case("model_linear.json")) as handle:
        parameters = json.load(handle)
    parameters["setting"] = {"rate": rate}
    return parameters


def write_json(folder, name, parameters):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        json.dump(parameters, handle)
    return path


def minus_3db(response, low, high):
    """Frequency where |H|^2 falls to half of |H(0)|^2, by bisection on a monotonic span."""
    target = abs(response(0.0)) / math.sqrt(2)
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(response(middle)) > target:
            low = middle
        else:
            high = middle
    return low


# ------------------------------------------------------------------------------
# Sections and limiters
# ------------------------------------------------------------------------------

def test_one_pole_bandwidth_is_its_pole():
    section = model.OnePole(2.0, 2e9)
    frequency = np.geomspace(1e6, 1e11, 5001)
    assert model.upper_bandwidth(frequency, section.response(frequency)) == pytest.approx(2e9, rel=0.005)

    # time constant of the discrete filter
    step = 1e-12
    output, _ = section.filter(np.ones(2000), step)
    settled = np.flatnonzero(output >= 2.0 * (1 - math.exp(-1)))[0] * step
    assert settled == pytest.approx(1 / (2 * math.pi * 2e9), rel=0.02)
    assert output[-1] == pytest.approx(2.0, rel=1e-6)


def test_one_pole_fit_finds_the_pole():
    frequency = np.geomspace(1e6, 1e10, 201)
    fitted = model.fit_one_pole("test", frequency, model.OnePole(1.7, 3e9).response(frequency),
                                model.REFERENCE_HZ, model.FIT_LOW_HZ)
    assert fitted.pole == pytest.approx(3e9, rel=0.01)
    assert fitted.gain == pytest.approx(1.7, rel=0.001)


@pytest.mark.parametrize("zeta, ratio", [(1 / math.sqrt(2), 1.0), (1.0, math.sqrt(math.sqrt(2) - 1)),
                                         (0.5, None), (2.0, None)])
def test_two_pole_bandwidth_matches_closed_form(zeta, ratio):
    section = model.TwoPole(5.0, 1e9, zeta)
    numeric = minus_3db(section.response, 1e9 * 0.05, 1e9 * 10)
    assert section.bandwidth() == pytest.approx(numeric, rel=1e-6)
    if ratio is not None:
        assert section.bandwidth() == pytest.approx(ratio * 1e9, rel=1e-6)


def test_two_pole_step_overshoot():
    # zeta 0.5 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3 %
    output, _ = model.TwoPole(3.0, 2e9, 0.5).filter(np.ones(5000), 0.5e-12)
    assert output.max() / 3.0 - 1 == pytest.approx(math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.005)
    assert output[-1] == pytest.approx(3.0, rel=1e-3)


def test_two_pole_fit_finds_the_section():
    frequency = np.geomspace(1e6, 1e10, 201)
    fitted = model.fit_two_pole("test", frequency, model.TwoPole(5.5, 2.5e9, 0.7).response(frequency))
    assert fitted.f0 == pytest.approx(2.5e9, rel=0.01)
    assert fitted.zeta == pytest.approx(0.7, rel=0.02)
    assert fitted.gain == pytest.approx(5.5, rel=0.005)


def test_limiter_level_and_slope():
    limiter = model.Limiter(0.7, 5.5)
    assert limiter(np.array([-10.0, 10.0])) == pytest.approx([-0.7, 0.7], rel=1e-9)
    assert (limiter(1e-6) - limiter(-1e-6)) / 2e-6 == pytest.approx(5.5, rel=1e-6)


def test_limiter_fit_from_dc_transfers():
    wide = np.linspace(-1, 1, 101)
    centre = np.linspace(-1e-4, 1e-4, 9)
    truth = model.Limiter(0.35, 1.8)
    fitted = model.fit_limiter("test", wide, truth(wide), centre, truth(centre))
    assert fitted.level == pytest.approx(0.35, rel=0.001)
    assert fitted.slope == pytest.approx(1.8, rel=0.001)


# ------------------------------------------------------------------------------
# BER and sensitivity
# ------------------------------------------------------------------------------

def test_ber_at_known_q():
    sigma = 1e-4
    assert model.ber(Q_1E12 * sigma, sigma) == pytest.approx(1e-12, rel=0.02)
    assert model.ber(0.0, sigma) == pytest.approx(0.5)


def test_sensitivity_bisection_known_answer():
    sigma = 1e-5
    found = model.sensitivity(lambda amplitude: model.ber(amplitude / 2, sigma))
    assert found == pytest.approx(2 * Q_1E12 * sigma, rel=0.002)


def test_sensitivity_without_bracket_fails():
    with pytest.raises(model.ModelError, match="no bracket"):
        model.sensitivity(lambda amplitude: model.ber(amplitude / 2, 1.0))
    with pytest.raises(model.ModelError, match="no bracket"):
        model.sensitivity(lambda amplitude: model.ber(amplitude / 2, 1e-9))


def test_sensitivity_of_a_linear_chain():
    # Gain 27 and 270 uV of output noise put 10 uV at the pins, and the flat
    # bit centres give a half-eye of exactly half the amplitude.
    figures = model.figures(model.load_parameters(case("model_linear.json")))
    assert figures["sigma_uvrms"] == pytest.approx(10.0)
    assert figures["sensitivity_mvpp"] == pytest.approx(2 * Q_1E12 * 10e-3, rel=0.002)


# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("one_level, zero_level", [(0.3, 0.6), (0.6, 0.3)])
def test_half_eye_takes_the_worst_value(one_level, zero_level):
    # one bit of each value is weakened, the one and the zero in turn
    ui = stimulus.UI_PS * 1e-12
    start = stimulus.START_NS * 1e-9
    time, signal = model.prbs_input(2.0, step=2e-12)
    bits = stimulus.levels()
    lead = stimulus.LEAD_BITS
    one = next(k for k in range(lead + 10, len(bits)) if bits[k] == 1)
    zero = next(k for k in range(lead + 10, len(bits)) if bits[k] == 0)
    for index, level in ((one, one_level), (zero, zero_level)):
        flat = (time > start + index * ui + 0.1 * ui) & (time < start + (index + 1) * ui - 0.1 * ui)
        signal[flat] *= level
    eye = model.half_eye(time, signal, start, ui, lead, stimulus.BITS)
    assert eye == pytest.approx(0.3, rel=1e-3)


def test_half_eye_at_400_ps_on_its_own_grid():
    # the weakened bit lies on the 400 ps grid, so an 800 ps grid would miss it
    ui = 400e-12
    start = stimulus.START_NS * 1e-9
    time, signal = model.prbs_input(2.0, step=1e-12, ui_ps=400.0, edge_ps=75.0)
    bits = stimulus.levels()
    lead = stimulus.LEAD_BITS
    one = next(k for k in range(lead + 10, len(bits)) if bits[k] == 1)
    flat = (time > start + one * ui + 0.1 * ui) & (time < start + (one + 1) * ui - 0.1 * ui)
    signal[flat] *= 0.3
    assert model.half_eye(time, signal, start, ui, lead, stimulus.BITS) == pytest.approx(0.3, rel=1e-3)
    with pytest.raises(model.ModelError, match="does not cover"):
        model.half_eye(time, signal, start, 2 * ui, lead, stimulus.BITS)


def test_half_eye_of_800_ps_data_on_a_400_ps_grid_fails():
    time, signal = model.prbs_input(2.0, step=1e-12)
    with pytest.raises(model.ModelError, match="inverted"):
        model.half_eye(time, signal, stimulus.START_NS * 1e-9, 400e-12, stimulus.LEAD_BITS, stimulus.BITS)


@pytest.mark.parametrize("first, second", [(120.0, 80.0), (80.0, 120.0)])
def test_worst_wake_both_orders(first, second):
    worst = model.worst_wake({"pos": {"wake_ns": first, "settle_ns": second},
                              "neg": {"wake_ns": second, "settle_ns": first}})
    assert worst == {"wake_ns": 120.0, "settle_ns": 120.0}


# ------------------------------------------------------------------------------
# Bit-rate settings
# ------------------------------------------------------------------------------

def test_settings_bit_periods():
    assert model.SETTINGS[0] == model.Setting(rate=0, suffix="", ui_ps=800.0, edge_ps=150.0)
    assert model.SETTINGS[1] == model.Setting(rate=1, suffix="_2g5", ui_ps=400.0, edge_ps=75.0)


@pytest.mark.parametrize("ui_ps, edge_ps", [(400.0, 75.0), (800.0, 150.0)])
def test_prbs_input_edges(ui_ps, edge_ps):
    step = 1e-12
    start = stimulus.START_NS * 1e-9
    time, signal = model.prbs_input(2.0, step=step, ui_ps=ui_ps, edge_ps=edge_ps)
    ui = ui_ps * 1e-12

    # every edge crosses zero on a bit boundary, and no two are closer than a bit
    index = np.flatnonzero(np.sign(signal[:-1]) * np.sign(signal[1:]) < 0)
    crossing = time[index] - signal[index] * step / (signal[index + 1] - signal[index])
    bits = (crossing - start) / ui
    assert np.abs(bits - np.round(bits)).max() * ui < 0.5e-12
    assert np.diff(crossing).min() == pytest.approx(ui, abs=0.5e-12)
    assert np.round(bits).max() < stimulus.LEAD_BITS + stimulus.BITS

    # 2 V across one edge time
    assert np.abs(np.diff(signal)).max() / step == pytest.approx(2.0 / (edge_ps * 1e-12), rel=0.01)
    bits_run = stimulus.LEAD_BITS + stimulus.BITS + model.measure.MAX_LATENCY + 1
    assert time[-1] == pytest.approx(start + bits_run * ui, abs=2 * step)


def test_prbs_input_refuses_edges_longer_than_a_bit():
    with pytest.raises(model.ModelError, match="do not fit"):
        model.prbs_input(2.0, ui_ps=400.0, edge_ps=400.0)


@pytest.mark.parametrize("name, faster", [
    ("sensitivity_mvpp",        "sensitivity_2g5_mvpp"),
    ("bw_error_pct",            "bw_error_2g5_pct"),
    ("bw_mhz",                  "bw_2g5_mhz"),
    ("noise_fmin_hz",           "noise_fmin_2g5_hz"),
    ("gain_db",                 "gain_2g5_db"),
    ("sigma_uvrms",             "sigma_2g5_uvrms"),
    ("fast_slew_pos_mv_per_us", "fast_slew_pos_2g5_mv_per_us"),
    ("correction_mv_per_v",     "correction_2g5_mv_per_v"),
    ("integrator_pf",           "integrator_2g5_pf"),
    ("x1_ac_gain",              "x1_ac_gain_2g5"),
    ("x3_zeta",                 "x3_zeta_2g5"),
])
def test_figure_names_of_both_settings(name, faster):
    assert model.figure_name(name, model.SETTINGS[0]) == name
    assert model.figure_name(name, model.SETTINGS[1]) == faster


def test_figure_with_an_unknown_unit_fails():
    with pytest.raises(model.ModelError, match="no known unit"):
        model.figure_name("wake_ns", model.SETTINGS[0])


def test_figures_of_the_faster_setting(tmp_path):
    # the flat linear chain gives the same sensitivity at either bit period
    path = write_json(tmp_path, "model_2g5.json", linear_parameters(1))
    slower = model.figures(model.load_parameters(case("model_linear.json")))
    faster = model.figures(model.load_parameters(path, rate=1))
    assert list(faster) == [model.figure_name(name, model.SETTINGS[1]) for name in slower]
    assert faster["sensitivity_2g5_mvpp"] == pytest.approx(2 * Q_1E12 * 10e-3, rel=0.002)
    assert faster["sigma_2g5_uvrms"] == pytest.approx(10.0)


@pytest.mark.parametrize("ui_ps, edge_ps", [(400.0, 75.0), (800.0, 150.0)])
def test_prbs_half_eye_of_a_linear_chain(ui_ps, edge_ps):
    chain, loop = model.build(model.load_parameters(case("model_linear.json")))
    half = model.prbs_half_eye(chain, loop, 0.01, ui_ps=ui_ps, edge_ps=edge_ps)
    assert half == pytest.approx(27 * 0.005, rel=1e-3)


@pytest.mark.parametrize("rate, ui_ps, edge_ps", [(0, 800.0, 150.0), (1, 400.0, 75.0)])
def test_figures_run_the_eye_at_the_setting_bit_period(tmp_path, monkeypatch, rate, ui_ps, edge_ps):
    runs = set()
    original = model.prbs_half_eye

    def recorded(chain, loop, amplitude, step=model.TIME_STEP, ui_ps=None, edge_ps=None):
        runs.add((ui_ps, edge_ps))
        return original(chain, loop, amplitude, step, ui_ps, edge_ps)

    monkeypatch.setattr(model, "prbs_half_eye", recorded)
    path = write_json(tmp_path, "model.json", linear_parameters(rate))
    model.figures(model.load_parameters(path, rate))
    assert runs == {(ui_ps, edge_ps)}


@pytest.mark.parametrize("change, rate, message", [
    (lambda text: text[:200], 1, "not JSON"),
    (lambda text: text.replace('"zeta": 1.0', '"zeta": "one"', 1), 1, "x1.zeta is not a number"),
    (lambda text: text.replace('"setting": {"rate": 1}', '"setting": {"rate": "fast"}'), 1,
     "setting.rate is not a number"),
    (lambda text: text.replace('"setting": {"rate": 1}', '"setting": {}'), 1, "'setting' has no rate"),
    (lambda text: text, 0, "fitted with rate 1, not rate 0"),
])
def test_bad_faster_parameter_file_fails(tmp_path, change, rate, message):
    path = tmp_path / "model_2g5.json"
    path.write_text(change(json.dumps(linear_parameters(1))))
    with pytest.raises(model.ModelError, match=message):
        model.load_parameters(str(path), rate)


def test_incomplete_faster_parameter_file_fails(tmp_path):
    parameters = linear_parameters(1)
    del parameters["loop"]["fast_gm_s"]
    with pytest.raises(model.ModelError, match="'loop' has no fast_gm_s"):
        model.load_parameters(write_json(tmp_path, "model_2g5.json", parameters), rate=1)

    # a file with no setting predates the faster one
    parameters = linear_parameters(1)
    del parameters["setting"]
    with pytest.raises(model.ModelError, match="no 'setting' section"):
        model.load_parameters(write_json(tmp_path, "model_2g5.json", parameters), rate=1)


def test_slower_file_refused_as_faster(tmp_path):
    path = write_json(tmp_path, "model.json", linear_parameters(0))
    with pytest.raises(model.ModelError, match="fitted with rate 0, not rate 1"):
        model.load_parameters(path, rate=1)


def test_swapped_setting_exits_non_zero(tmp_path, capsys):
    path = write_json(tmp_path, "model_2g5.json", linear_parameters(1))
    assert model.main(["figures", "--params", path]) != 0
    assert "fitted with rate 1, not rate 0" in capsys.readouterr().err
    assert model.main(["wake", "--params", path]) != 0
    assert "fitted with rate 1, not rate 0" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", model.DECKS)
def test_decks_keep_the_settings_apart(tmp_path, name):
    written = {}
    for setting in model.SETTINGS.values():
        path = model.write_deck(name, str(tmp_path), "/pdk/header.spice", "/run/cells.spice", ROOT, setting)
        assert os.path.basename(path) == f"model_{name}{setting.suffix}.sp"
        with open(path) as handle:
            text = handle.read()
        lines = text.splitlines()
        assert "@" not in text
        assert [line.split() for line in lines if line.startswith(".param rate")] == [
            [".param", f"rate={setting.rate}"]]
        assert any(line.startswith("print") and "rate_level" in line for line in lines)
        written[setting.rate] = [line.split()[1] for line in lines if line.startswith("wrdata")]
    assert written[0] and all("_2g5" not in record for record in written[0])
    assert written[1] == [record.replace(".dat", "_2g5.dat") for record in written[0]]


def deck_root(tmp_path, text):
    folder = tmp_path / "benches" / "model"
    folder.mkdir(parents=True)
    (folder / "macro.sp").write_text(text)
    run = tmp_path / "run"
    run.mkdir()
    return str(tmp_path), str(run)


def test_deck_without_the_setting_fails(tmp_path):
    root, run = deck_root(tmp_path, ".include @HEADER@\n.include @NETLIST@\n.include @ROOT@/x\n"
                                    ".param rate=0\nwrdata model_ac@SUFFIX@.dat vin\n")
    with pytest.raises(model.ModelError, match="has no @RATE@"):
        model.write_deck("macro", run, "h", "n", root, model.SETTINGS[1])


def test_deck_with_a_shared_record_fails(tmp_path):
    root, run = deck_root(tmp_path, ".include @HEADER@\n.include @NETLIST@\n.include @ROOT@/x\n"
                                    ".param rate=@RATE@\nwrdata model_ac@SUFFIX@.dat vin\n"
                                    "wrdata model_range.dat vin\n")
    with pytest.raises(model.ModelError, match="model_range.dat would not be kept apart"):
        model.write_deck("macro", run, "h", "n", root, model.SETTINGS[1])


def test_deck_clears_its_stale_records(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    for name in ("model_ac.dat", "model_ac_2g5.dat"):
        (run / name).write_text("frequency vin\n1 1\n")
    model.write_deck("macro", str(run), "h", "n", ROOT, model.SETTINGS[1])
    assert not (run / "model_ac_2g5.dat").exists()
    assert (run / "model_ac.dat").exists()


def test_fit_reads_only_its_own_setting(tmp_path):
    # the slower setting's records are present, the faster one's are not
    (tmp_path / "model_ac.dat").write_text("frequency vin\n1 1\n")
    macro = {"rate_level": 1.0, "gain_db": 43.0, "bw_hz": 2.2e9, "noise_v": 0.03,
             "noise_fmin_hz": 1e6, "noise_fmax_hz": 1e10}
    held = {"rate_level": 1.0, "capacitance_f": 1e-11}
    with pytest.raises(model.ModelError, match="model_ac_2g5.dat: cannot read"):
        model.fit(str(tmp_path), macro, held, model.SETTINGS[1])


def test_fit_refuses_a_run_at_the_other_rate(tmp_path):
    macro = {"rate_level": 0.0}
    with pytest.raises(model.ModelError, match="model_macro_2g5.sp held rate at 0 of vdd, not 1"):
        model.fit(str(tmp_path), macro, {"rate_level": 1.0}, model.SETTINGS[1])
    with pytest.raises(model.ModelError, match="model_open_loop.sp printed no rate_level"):
        model.fit(str(tmp_path), {"rate_level": 0.0}, {}, model.SETTINGS[0])


# ------------------------------------------------------------------------------
# Offset loop
# ------------------------------------------------------------------------------

def test_wake_removes_the_offset():
    # A linear loop with a 37 ns time constant takes a 5 mV offset out.
    parameters = model.load_parameters(case("model_linear.json"))
    parameters["loop"].update(fast_gm_s=1e-4, fast_low_a=1.0, fast_high_a=1.0)
    chain, loop = model.build(parameters)
    for offset in (5e-3, -5e-3):
        _, _, correction = model.wake(chain, loop, offset, stop=400e-9)
        assert correction[-1] == pytest.approx(-offset, rel=0.01)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("model_garbled.json", "not JSON"),
    ("model_incomplete.json", "'x2' has no zeta"),
    ("model_negative.json", "'x3': two-pole damping must be positive"),
    ("model_absent.json", "cannot read"),
])
def test_bad_parameter_file_fails(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.load_parameters(case(name))


def test_bad_parameter_file_exits_non_zero(capsys):
    assert model.main(["figures", "--params", case("model_incomplete.json")]) != 0
    assert "'x2' has no zeta" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [
    ("garbled.dat", "not numeric"),
    ("no_vd.dat", "no column 'vd'"),
    ("header_only.dat", "no data rows"),
])
def test_bad_simulator_record_fails(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_table(case(name), ("vd",))


def test_missing_figure_fails():
    with pytest.raises(model.ModelError, match="printed no noise_v"):
        model.require(model.printed_values("gain_db = 49.6\nnoise_v = oops\n"), "noise_v", "macro.sp")


def test_loaded_file_keeps_its_values():
    with open(case("model_linear.json")) as handle:
        raw = json.load(handle)
    loaded = model.load_parameters(case("model_linear.json"))
    assert loaded["x1"]["f0_hz"] == raw["x1"]["f0_hz"]
    assert loaded["loop"]["correction_gain"] == raw["loop"]["correction_gain"]
