# ==============================================================================
# model.py    Chain model of perlim and its BER sensitivity
# ==============================================================================

import argparse
import collections
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from perlim import measure, stimulus

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

BER_TARGET      = 1e-12
REFERENCE_HZ    = 100e6        # gain reference of every bandwidth
FIT_LOW_HZ      = 20e6         # lowest point of a cell fit, above the offset loop
SENSE_LOW_HZ    = 1e6          # lowest point of the sense pre-filter fit
TIME_STEP       = 2e-12        # s
SEARCH_LOW      = 1e-5         # Vpp at the pins
SEARCH_HIGH     = 1.2
SEARCH_RATIO    = 1.001
LIMIT_GRID      = np.geomspace(1.0, 100.0, 201)
DAMPING_GRID    = np.geomspace(0.2, 20.0, 801)
LOOP_BLOCK      = 50           # time steps between integrator updates (100 ps)

DECKS = ("macro", "open_loop")
PLACEHOLDERS = ("@HEADER@", "@NETLIST@", "@ROOT@", "@RATE@", "@SUFFIX@")
SPICE_FAIL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|interrupted due to error|"
                        r"simulation\(s\) aborted|Timestep too small|no such command")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bit-rate settings
# ------------------------------------------------------------------------------

# rate is the level of the macro's rate pin. The 2.5 Gb/s setting keeps its
# decks, records, parameter file and figures apart by its suffix.
Setting = collections.namedtuple("Setting", "rate suffix ui_ps edge_ps")

SETTINGS = {
    0: Setting(rate=0, suffix="",     ui_ps=800.0, edge_ps=150.0),    # 1.25 Gb/s
    1: Setting(rate=1, suffix="_2g5", ui_ps=400.0, edge_ps=75.0),     # 2.5 Gb/s
}

UNITS    = ("mv_per_us", "mv_per_v", "mvpp", "uvrms", "mhz", "khz", "hz", "pct", "db", "mv", "pf")
UNITLESS = ("gain", "zeta", "slope")


def setting_of(rate):
    try:
        return SETTINGS[rate]
    except (KeyError, TypeError):
        raise ModelError(f"no setting with rate {rate!r}") from None


def figure_name(name, setting):
    """The setting's suffix goes before the unit, or last where the figure has none."""
    for unit in UNITS:
        if name.endswith("_" + unit):
            return f"{name[:-len(unit) - 1]}{setting.suffix}_{unit}"
    if name.rsplit("_", 1)[-1] in UNITLESS:
        return name + setting.suffix
    raise ModelError(f"figure {name} ends in no known unit")


def _finite(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite ({value!r})")
    if positive and not number > 0:
        raise ModelError(f"{name} must be positive, not {number:g}")
    return number


# ------------------------------------------------------------------------------
# Sections and limiters
# ------------------------------------------------------------------------------

class TwoPole:
    """H(s) = gain / (1 + 2 zeta s / w0 + (s / w0)^2), w0 = 2 pi f0"""

    def __init__(self, gain, f0, zeta):
        self.gain = _finite("two-pole gain", gain, positive=True)
        self.f0 = _finite("two-pole natural frequency", f0, positive=True)
        self.zeta = _finite("two-pole damping", zeta, positive=True)

    def response(self, frequency):
        s = 1j * np.asarray(frequency, dtype=float) / self.f0
        return self.gain / (1 + 2 * self.zeta * s + s * s)

    def bandwidth(self):
        """-3 dB frequency against the DC gain, in closed form."""
        shape = 1 - 2 * self.zeta ** 2
        return self.f0 * math.sqrt(shape + math.sqrt(shape ** 2 + 1))

    def coefficients(self, step):
        # bilinear transform of gain w0^2 / (s^2 + 2 zeta w0 s + w0^2)
        k = 2 / step
        w0 = 2 * math.pi * self.f0
        a0 = k * k + 2 * self.zeta * w0 * k + w0 * w0
        numerator = self.gain * w0 * w0 / a0
        return ((numerator, 2 * numerator, numerator),
                (2 * (w0 * w0 - k * k) / a0, (k * k - 2 * self.zeta * w0 * k + w0 * w0) / a0))

    def filter(self, signal, step, state=(0.0, 0.0)):
        (b0, b1, b2), (a1, a2) = self.coefficients(step)
        s1, s2 = state
        output = []
        for x in np.asarray(signal, dtype=float).tolist():
            y = b0 * x + s1
            s1 = b1 * x - a1 * y + s2
            s2 = b2 * x - a2 * y
            output.append(y)
        return np.array(output), (s1, s2)


class OnePole:
    """H(s) = gain / (1 + s / wp), wp = 2 pi pole"""

    def __init__(self, gain, pole):
        self.gain = _finite("one-pole gain", gain, positive=True)
        self.pole = _finite("pole frequency", pole, positive=True)

    def response(self, frequency):
        return self.gain / (1 + 1j * np.asarray(frequency, dtype=float) / self.pole)

    def filter(self, signal, step, state=0.0):
        k = 2 / step
        wp = 2 * math.pi * self.pole
        b = self.gain * wp / (k + wp)
        a = (wp - k) / (k + wp)
        s = state
        output = []
        for x in np.asarray(signal, dtype=float).tolist():
            y = b * x + s
            s = b * x - a * y
            output.append(y)
        return np.array(output), s


class Limiter:
    """y = level tanh(slope x / level)"""

    def __init__(self, level, slope):
        self.level = _finite("limiting level", level, positive=True)
        self.slope = _finite("limiter slope", slope, positive=True)

    def __call__(self, signal):
        return self.level * np.tanh(self.slope * np.asarray(signal, dtype=float) / self.level)


# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------

class Cell:
    """Gain cell: a two-pole section of unity DC gain, then its limiter."""

    def __init__(self, section, limiter):
        self.section = section
        self.limiter = limiter

    def response(self, frequency):
        return self.limiter.slope * self.section.response(frequency) / self.section.gain

    def run(self, signal, step, state=(0.0, 0.0)):
        shaped, state = self.section.filter(signal / self.section.gain, step, state)
        return self.limiter(shaped), state


class Buffer:
    """CML buffer: its limiter, then one pole.

    The pole is the output load, which the pair drives after it has steered
    its tail, so the limiter comes first.
    """

    def __init__(self, limiter, section):
        self.limiter = limiter
        self.section = section

    def response(self, frequency):
        return self.limiter.slope * self.section.response(frequency) / self.section.gain

    def run(self, signal, step, state=0.0):
        return self.section.filter(self.limiter(signal) / self.section.gain, step, state)


class Chain:
    def __init__(self, cells, buffer):
        self.cells = list(cells)
        self.buffer = buffer

    def response(self, frequency):
        total = self.buffer.response(frequency)
        for cell in self.cells:
            total = total * cell.response(frequency)
        return total

    def bandwidth(self):
        frequency = np.geomspace(1e6, 1e11, 2001)
        return upper_bandwidth(frequency, self.response(frequency))

    def initial_state(self):
        return [(0.0, 0.0) for _ in self.cells] + [0.0]

    def last_cell_dc(self, signal):
        """x3's output for a DC input at the pins."""
        for cell in self.cells:
            signal = cell.limiter(signal)
        return signal

    def run(self, signal, step, state=None):
        """Differential output and x3's output for an input at the pins."""
        state = list(state or self.initial_state())
        for index, cell in enumerate(self.cells):
            signal, state[index] = cell.run(signal, step, state[index])
        last_cell = signal
        output, state[-1] = self.buffer.run(signal, step, state[-1])
        return output, last_cell, state


def upper_bandwidth(frequency, response):
    """Last frequency where |H| crosses 3 dB under its value at 100 MHz."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.abs(response))
    if not frequency[0] <= REFERENCE_HZ <= frequency[-1]:
        raise ModelError("the response does not span 100 MHz")
    relative = level - np.interp(REFERENCE_HZ, frequency, level) + 3
    above = np.flatnonzero((relative[:-1] >= 0) & (relative[1:] < 0))
    if above.size == 0:
        raise ModelError("the response never falls 3 dB under its gain at 100 MHz")
    index = above[-1]
    fraction = relative[index] / (relative[index] - relative[index + 1])
    return frequency[index] + fraction * (frequency[index + 1] - frequency[index])


# ------------------------------------------------------------------------------
# Offset loop
# ------------------------------------------------------------------------------

class Transconductor:
    """i = limit tanh(gm (v - offset) / limit), with its own limit on either side of the offset"""

    def __init__(self, gm, low, high, offset=0.0):
        self.gm = _finite("OTA transconductance", gm, positive=True)
        self.low = _finite("OTA current limit below the offset", low, positive=True)
        self.high = _finite("OTA current limit above the offset", high, positive=True)
        self.offset = _finite("OTA offset", offset)

    def __call__(self, voltage):
        voltage = np.asarray(voltage, dtype=float) - self.offset
        limit = np.where(voltage < 0, self.low, self.high)
        return limit * np.tanh(self.gm * voltage / limit)


class OffsetLoop:
    """Integrator on x3's mean, its correction referred to the input pins.

    dc/dt = k i(m) / C, with m x3's output through the sense pre-filter, i the
    integrator's current in normal or fast mode, k the pin voltage per volt on
    the integrator, and c clipped to the correction range.
    """

    def __init__(self, sense, normal, fast, capacitance, correction_gain, range_low, range_high):
        self.sense = sense
        self.normal = normal
        self.fast = fast
        self.capacitance = _finite("integrating capacitance", capacitance, positive=True)
        self.correction_gain = _finite("correction gain", correction_gain)
        if self.correction_gain == 0:
            raise ModelError("correction gain is zero")
        self.range_low = _finite("low end of the correction range", range_low)
        self.range_high = _finite("high end of the correction range", range_high)
        if not self.range_low < 0 < self.range_high:
            raise ModelError(f"correction range {self.range_low:g} V to {self.range_high:g} V "
                             f"does not hold zero")

    def rate(self, sensed, fast):
        current = (self.fast if fast else self.normal)(sensed)
        return self.correction_gain * current / self.capacitance

    def crossover(self, chain_gain, fast):
        """Small-signal unity-gain frequency of the loop, x3 linear."""
        gm = (self.fast if fast else self.normal).gm
        return gm * chain_gain * abs(self.correction_gain) / (2 * math.pi * self.capacitance)


def equilibrium(chain, loop):
    """Correction at which x3 sits at the normal-mode offset, as the loop holds it with no data."""
    target = loop.normal.offset
    low, high = loop.range_low, loop.range_high
    if not float(chain.last_cell_dc(low)) < target < float(chain.last_cell_dc(high)):
        raise ModelError(f"the correction range cannot hold x3 at {target * 1e3:.3g} mV")
    while high - low > 1e-9:
        middle = 0.5 * (low + high)
        if float(chain.last_cell_dc(middle)) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def closed_loop(chain, loop, time, signal, start=0.0, fast_from=0.0, fast_to=0.0, step=TIME_STEP,
                initial=0.0):
    """Output of the chain inside its offset loop, and the correction at the pins.

    Before start the chain is off and its output zero. The correction starts
    at initial and moves once a block, fast between fast_from and fast_to.
    """
    output = np.zeros_like(time)
    correction = np.zeros_like(time)
    state = chain.initial_state()
    sense_state = 0.0
    value = initial
    for begin in range(int(np.searchsorted(time, start)), time.size, LOOP_BLOCK):
        block = slice(begin, min(begin + LOOP_BLOCK, time.size))
        correction[block] = value
        output[block], last_cell, state = chain.run(signal[block] + value, step, state)
        sensed, sense_state = loop.sense.filter(last_cell, step, sense_state)
        fast = fast_from <= time[begin] < fast_to
        value += float(np.sum(loop.rate(sensed, fast))) * step
        value = min(max(value, loop.range_low), loop.range_high)
    return output, correction


# ------------------------------------------------------------------------------
# BER and sensitivity
# ------------------------------------------------------------------------------

def ber(eye, sigma):
    """Error rate of a decision eye volts from the threshold in Gaussian noise."""
    sigma = _finite("noise sigma", sigma, positive=True)
    return 0.5 * math.erfc(eye / (sigma * math.sqrt(2)))


def sensitivity(ber_at, low=SEARCH_LOW, high=SEARCH_HIGH, target=BER_TARGET, ratio=SEARCH_RATIO):
    """Smallest amplitude whose BER is at most target, by bisection on a log scale."""
    worst = ber_at(low)
    if worst <= target:
        raise ModelError(f"no bracket: BER {worst:.3g} at {low * 1e3:g} mVpp is already "
                         f"at or under {target:g}")
    best = ber_at(high)
    if best > target:
        raise ModelError(f"no bracket: BER {best:.3g} at {high * 1e3:g} mVpp is still "
                         f"over {target:g}")
    while high / low > ratio:
        middle = math.sqrt(low * high)
        if ber_at(middle) <= target:
            high = middle
        else:
            low = middle
    return high


# ------------------------------------------------------------------------------
# PRBS7 eye
# ------------------------------------------------------------------------------

def prbs_input(amplitude, step=TIME_STEP, ui_ps=stimulus.UI_PS, edge_ps=stimulus.EDGE_PS):
    """PRBS7 at the pins as the benches drive it, amplitude in Vpp."""
    ui_ps = _finite("bit period", ui_ps, positive=True)
    edge_ps = _finite("edge time", edge_ps, positive=True)
    if not edge_ps < ui_ps:
        raise ModelError(f"edges of {edge_ps:g} ps do not fit in a bit of {ui_ps:g} ps")
    ui = ui_ps * 1e-12
    start = stimulus.START_NS * 1e-9
    end = start + (stimulus.LEAD_BITS + stimulus.BITS + measure.MAX_LATENCY + 1) * ui
    time = np.arange(0, end, step)
    corners = np.array(stimulus.points(ui_ps=ui_ps, edge_ps=edge_ps))
    return time, 0.5 * amplitude * np.interp(time, corners[:, 0] * 1e-12, corners[:, 1])


def half_eye(time, vd, start, ui, lead_bits, bits):
    """Smallest distance from zero of a measured bit at the eye centre.

    The eye centre lies half a UI after the mean edge, at the latency where the
    eye is largest, as perlim.measure finds it. A wrong bit, or an output that
    never crosses zero, gives a negative figure.
    """
    span_start = start + lead_bits * ui
    span_end = start + (lead_bits + bits + measure.MAX_LATENCY) * ui
    if time[0] > span_start or time[-1] < span_end:
        raise ModelError(f"record {time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns does not cover "
                         f"{span_start * 1e9:.3f} ns to {span_end * 1e9:.3f} ns")
    pattern = np.array(measure.prbs7(measure.PRBS7_PERIOD))
    known = pattern[np.arange(bits) % measure.PRBS7_PERIOD]
    ones = known == 1

    # mean edge of the measured bits, on the record scaled to a peak of 1 V so
    # that perlim.measure's 1 mV hysteresis floor does not hide a small output
    inside = (time >= span_start) & (time <= span_end)
    peak = float(np.max(np.abs(vd[inside])))
    if not peak > 0:
        raise ModelError("the output is zero over the measured bits")
    vd = vd / peak
    threshold = measure.hysteresis_threshold(vd, inside)
    edges, _ = measure.crossings(time, vd, threshold)
    edges = edges[(edges >= span_start) & (edges <= span_end)]
    if edges.size == 0:
        # a stuck output gets every bit of one value wrong
        return -peak
    phase = measure.circular_mean(edges - start, ui)

    # latency of the largest eye, then the worst bit of either value
    centre = span_start + phase + 0.5 * ui
    scores = measure._align(time, vd, centre, ui, known)
    latency, _, amplitude = max(scores, key=lambda score: abs(score[2]))
    if amplitude < 0:
        raise ModelError("the output is inverted against the input")
    samples = peak * np.interp(centre + (np.arange(bits) + latency) * ui, time, vd)
    return min(float(samples[ones].min()), float(-samples[~ones].max()))


def prbs_half_eye(chain, loop, amplitude, step=TIME_STEP, ui_ps=stimulus.UI_PS, edge_ps=stimulus.EDGE_PS):
    """Worst half-eye of PRBS7 through the chain in its offset loop, normal mode.

    The loop starts where it holds x3 with no data, as the PRBS benches start
    from the operating point.
    """
    time, signal = prbs_input(amplitude, step, ui_ps, edge_ps)
    output, _ = closed_loop(chain, loop, time, signal, step=step, initial=equilibrium(chain, loop))
    return half_eye(time, output, stimulus.START_NS * 1e-9, ui_ps * 1e-12,
                    stimulus.LEAD_BITS, stimulus.BITS)


# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------

def wake_input(time, swing, offset, start, ui_ps=stimulus.UI_PS, edge_ps=stimulus.EDGE_PS):
    """1010 at swing Vpp and a DC offset at the pins, both from start on."""
    bits = [1 - index % 2 for index in range(int(time[-1] / (ui_ps * 1e-12)) + 2)]
    corners = np.array(stimulus.points(bits, ui_ps=ui_ps, edge_ps=edge_ps))
    data = 0.5 * swing * np.interp(time, corners[:, 0] * 1e-12, corners[:, 1])
    return np.where(time >= start, data + offset, 0.0)


def wake(chain, loop, offset, swing=20e-3, enable=20e-9, pd_fall=44e-9, fast_length=320e-9,
         bias=13e-9, stop=700e-9, step=TIME_STEP):
    """Output of a wake into a 1010, and the correction at the pins over time.

    The chain and the loop start bias seconds after pd falls, from zero
    correction, since power-down shorts the integrator. fast is held from pd
    falling for fast_length.
    """
    if not enable <= pd_fall < stop:
        raise ModelError("en, pd falling and the stop time are out of order")
    start = pd_fall + bias
    time = np.arange(0, stop, step)
    signal = wake_input(time, swing, offset, start)
    output, correction = closed_loop(chain, loop, time, signal, start, pd_fall, pd_fall + fast_length, step)
    return time, output, correction


def wake_figures(time, vd, enable, fast_end, period=1.6e-9):
    """wake_ns, settle_ns for 49 % to 51 %, and the duty of the first period after fast falls."""
    return measure.measure_wake(time, vd, enable, period, settle=0.01, since=fast_end)


def worst_wake(by_label):
    """Longest wake and settling over the records, by label."""
    return {name: max(record[name] for record in by_label.values()) for name in ("wake_ns", "settle_ns")}


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

CELL_KEYS   = ("gain", "f0_hz", "zeta", "level_v", "slope")
BUFFER_KEYS = ("gain", "pole_hz", "level_v", "slope")
LOOP_KEYS   = ("sense_pole_hz", "normal_gm_s", "normal_low_a", "normal_high_a", "normal_offset_v",
               "fast_gm_s", "fast_low_a", "fast_high_a", "fast_offset_v", "capacitance_f",
               "correction_gain", "range_low_v", "range_high_v")
MACRO_KEYS  = ("gain_100mhz", "bw_hz", "noise_v", "noise_low_hz", "noise_high_hz")
CELL_NAMES  = ("x1", "x2", "x3")


def _section(parameters, name, keys):
    try:
        part = parameters[name]
    except (KeyError, TypeError):
        raise ModelError(f"no '{name}' section") from None
    if not isinstance(part, dict):
        raise ModelError(f"'{name}' is not a table of values")
    missing = [key for key in keys if key not in part]
    if missing:
        raise ModelError(f"'{name}' has no {', '.join(missing)}")
    return {key: _finite(f"{name}.{key}", part[key]) for key in keys}


def _setting_section(parameters, rate):
    """The setting that the parameters were fitted in, which must be the one expected.

    A file with no setting section predates the 2.5 Gb/s setting and is taken
    as 1.25 Gb/s, so it is refused where rate 1 is expected.
    """
    expected = setting_of(rate)
    if "setting" not in parameters:
        if expected.rate != 0:
            raise ModelError(f"no 'setting' section, where rate {expected.rate} is expected")
        return {"rate": 0}
    found = _section(parameters, "setting", ("rate",))["rate"]
    if found != expected.rate:
        raise ModelError(f"fitted with rate {found:g}, not rate {expected.rate}")
    return {"rate": expected.rate}


def check_parameters(parameters, rate=0):
    """Every value that the model needs, as floats; ModelError names the first gap."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters are not a table of values")
    checked = {"setting": _setting_section(parameters, rate)}
    checked.update({name: _section(parameters, name, CELL_KEYS) for name in CELL_NAMES})
    checked["buffer"] = _section(parameters, "buffer", BUFFER_KEYS)
    checked["loop"] = _section(parameters, "loop", LOOP_KEYS)
    checked["macro"] = _section(parameters, "macro", MACRO_KEYS)
    return checked


def load_parameters(path, rate=0):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON (line {error.lineno}: {error.msg})") from None
    try:
        checked = check_parameters(parameters, rate)
        build(checked)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
    return checked


def _cell(values):
    return Cell(TwoPole(values["gain"], values["f0_hz"], values["zeta"]),
                Limiter(values["level_v"], values["slope"]))


def _buffer(values):
    return Buffer(Limiter(values["level_v"], values["slope"]), OnePole(values["gain"], values["pole_hz"]))


def _loop(values):
    return OffsetLoop(OnePole(1.0, values["sense_pole_hz"]),
                      Transconductor(values["normal_gm_s"], values["normal_low_a"],
                                     values["normal_high_a"], values["normal_offset_v"]),
                      Transconductor(values["fast_gm_s"], values["fast_low_a"],
                                     values["fast_high_a"], values["fast_offset_v"]),
                      values["capacitance_f"], values["correction_gain"],
                      values["range_low_v"], values["range_high_v"])


def build(parameters):
    """Chain and offset loop from checked parameters; ModelError names the part at fault."""
    parts = {}
    for name, make in [(name, _cell) for name in CELL_NAMES] + [("buffer", _buffer), ("loop", _loop)]:
        try:
            parts[name] = make(parameters[name])
        except ModelError as error:
            raise ModelError(f"'{name}': {error}") from None
    return Chain([parts[name] for name in CELL_NAMES], parts["buffer"]), parts["loop"]


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def own_bandwidth(frequency, response, reference):
    """First frequency above reference where |H| is 3 dB under |H(reference)|, or None."""
    level = 20 * np.log10(np.abs(response))
    relative = level - np.interp(reference, frequency, level) + 3
    below = np.flatnonzero((frequency > reference) & (relative < 0))
    if below.size == 0:
        return None
    index = below[0]
    fraction = relative[index - 1] / (relative[index - 1] - relative[index])
    return frequency[index - 1] + fraction * (frequency[index] - frequency[index - 1])


def _shape_error(section, frequency, response, reference):
    """RMS difference in dB of two responses, each against its value at reference."""
    model = 20 * np.log10(np.abs(section.response(frequency)))
    data = 20 * np.log10(np.abs(response))
    model -= np.interp(reference, frequency, model)
    data -= np.interp(reference, frequency, data)
    return float(np.sqrt(np.mean((model - data) ** 2)))


def _scaled(section, frequency, response, reference):
    """The same section with the gain that matches the data at reference."""
    section.gain *= float(np.abs(np.interp(reference, frequency, response))
                          / np.abs(section.response(reference)))
    return section


def fit_two_pole(name, frequency, response, low=FIT_LOW_HZ, reference=REFERENCE_HZ):
    """Two poles with the cell's own -3 dB point, damped to fit the shape below it."""
    high = own_bandwidth(frequency, response, reference)
    if high is None:
        raise ModelError(f"{name}: the response does not fall 3 dB within {frequency[-1] / 1e9:g} GHz")
    span = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(span) < 5:
        raise ModelError(f"{name}: under 5 points between {low / 1e6:g} MHz and {high / 1e6:g} MHz")
    best = None
    for zeta in DAMPING_GRID:
        section = TwoPole(1.0, 1.0, zeta)
        section.f0 = high / section.bandwidth()
        error = _shape_error(section, frequency[span], response[span], reference)
        if best is None or error < best[0]:
            best = (error, section)
    return _scaled(best[1], frequency, response, reference)


def fit_one_pole(name, frequency, response, reference, low):
    """One pole at the response's own -3 dB point, or fitted to the shape if it has none."""
    high = own_bandwidth(frequency, response, reference)
    end = frequency[-1] if high is None else high
    span = (frequency >= low) & (frequency <= end)
    if np.count_nonzero(span) < 5:
        raise ModelError(f"{name}: under 5 points between {low / 1e6:g} MHz and {end / 1e6:g} MHz")
    if high is not None:
        section = OnePole(1.0, high)
    else:
        poles = end * np.geomspace(0.5, 1000, 400)
        errors = [_shape_error(OnePole(1.0, pole), frequency[span], response[span], reference)
                  for pole in poles]
        section = OnePole(1.0, poles[int(np.argmin(errors))])
    return _scaled(section, frequency, response, reference)


def centre_slope(name, x, y):
    """dy/dx at x = 0 from the two points either side."""
    order = np.argsort(x)
    x, y = x[order], y[order]
    index = int(np.argmin(np.abs(x)))
    if index < 1 or index > x.size - 2 or not x[index - 1] < 0 < x[index + 1]:
        raise ModelError(f"{name}: the sweep does not cross zero")
    slope = (y[index + 1] - y[index - 1]) / (x[index + 1] - x[index - 1])
    if not math.isfinite(slope) or slope == 0:
        raise ModelError(f"{name}: no slope at zero")
    return slope


def fit_limiter(name, x, y, x_centre, y_centre):
    """Slope at zero from a fine sweep, and the tanh level through the ends of the wide sweep.

    The level on each side solves y_end = level tanh(slope x_end / level), which
    is y_end itself once the transfer has flattened. The limiter takes the mean
    of the two sides.
    """
    slope = centre_slope(name, x_centre, y_centre)
    if slope < 0:
        raise ModelError(f"{name}: the DC transfer inverts")
    levels = []
    for end in (int(np.argmin(x)), int(np.argmax(x))):
        reach, linear = abs(y[end]), slope * abs(x[end])
        if not 0 < reach < linear:
            raise ModelError(f"{name}: the DC transfer does not compress by {x[end]:+.3g} V")
        low, high = reach, reach * 1e3
        while high / low > 1 + 1e-9:
            level = math.sqrt(low * high)
            if level * math.tanh(linear / level) < reach:
                low = level
            else:
                high = level
        levels.append(high)
    return Limiter(0.5 * sum(levels), slope)


def _best_limit(gm, voltage, current):
    peak = float(np.max(np.abs(current)))
    if not peak > 0:
        raise ModelError("no current on one side of the offset")
    errors = [np.sum((current - peak * scale * np.tanh(gm * voltage / (peak * scale))) ** 2)
              for scale in LIMIT_GRID]
    return peak * LIMIT_GRID[int(np.argmin(errors))]


def fit_transconductor(name, voltage, current):
    """Offset where the current crosses zero, gm there, and on either side the tanh limit that fits best."""
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    rising = np.flatnonzero((current[:-1] <= 0) & (current[1:] > 0))
    if rising.size == 0:
        raise ModelError(f"{name}: the integrator current does not cross zero rising over x3's swing")
    # steepest crossing, should simulator noise add others near the balance
    index = int(rising[np.argmax(current[rising + 1] - current[rising])])
    offset = voltage[index] - current[index] * (voltage[index + 1] - voltage[index]) / (
        current[index + 1] - current[index])
    left, right = max(index - 1, 0), min(index + 2, voltage.size - 1)
    gm = (current[right] - current[left]) / (voltage[right] - voltage[left])
    if not gm > 0:
        raise ModelError(f"{name}: no slope at the offset")
    below = voltage < offset
    if not below.any() or below.all():
        raise ModelError(f"{name}: the sweep does not reach both sides of the offset")
    return Transconductor(gm, _best_limit(gm, voltage[below] - offset, current[below]),
                          _best_limit(gm, voltage[~below] - offset, current[~below]), offset)


def correction_gain(first_per_integrator, first_per_pin):
    """Pin voltage per volt on the integrator, from x1's slopes against both."""
    return first_per_integrator / first_per_pin


def correction_range(pins, last, held=1e-3):
    """Pin offsets at either end of the span where the closed loop holds x3 within held volts
    of where it holds it with no offset.

    Where the loop still holds at the end of the sweep, the end stands in for
    the range, which is then a bound.
    """
    order = np.argsort(pins)
    pins, last = pins[order], last[order]
    zero = int(np.argmin(np.abs(pins)))
    inside = np.abs(last - last[zero]) < held
    low = zero
    while low > 0 and inside[low - 1]:
        low -= 1
    high = zero
    while high < pins.size - 1 and inside[high + 1]:
        high += 1
    for index in (low, high):
        if index in (0, pins.size - 1):
            print(f"model: the loop still holds at {pins[index] * 1e3:+.3g} mV, the end of the "
                  f"offset sweep, which is taken as the range", file=sys.stderr)
    return float(pins[low]), float(pins[high])


# ------------------------------------------------------------------------------
# Simulator records
# ------------------------------------------------------------------------------

def read_table(path, names):
    """Columns of an ngspice wrdata record with vector names, complex where a name repeats."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 2:
        raise ModelError(f"{path}: no data rows")
    header = lines[0]
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: a data row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ModelError(f"{path}: rows do not match the {len(header)} names of the header")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite value")
    columns = {"scale": data[:, 0]}
    for name in names:
        where = [index for index, column in enumerate(header) if column == name]
        if len(where) == 1:
            columns[name] = data[:, where[0]]
        elif len(where) == 2:
            columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            raise ModelError(f"{path}: no column '{name}'")
    return columns


def printed_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return values


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def write_deck(name, folder, header, netlist, root, setting):
    """The deck of one setting in folder, with the records it will write cleared."""
    source = os.path.join(root, "benches", "model", f"{name}.sp")
    try:
        with open(source, encoding="ascii") as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{source}: cannot read ({error.strerror})") from None

    # A deck short of a placeholder would simulate the other setting, or
    # overwrite its records, with no error from ngspice.
    fills = dict(zip(PLACEHOLDERS, (header, netlist, root, str(setting.rate), setting.suffix)))
    missing = [key for key in PLACEHOLDERS if key not in text]
    if missing:
        raise ModelError(f"{source} has no {', '.join(missing)}")
    for key, value in fills.items():
        text = text.replace(key, value)
    records = re.findall(r"^\s*wrdata\s+(\S+)", text, re.MULTILINE)
    if not records:
        raise ModelError(f"{source} writes no records")
    stray = [record for record in records if not record.endswith(f"{setting.suffix}.dat")]
    if stray:
        raise ModelError(f"{source}: {', '.join(stray)} would not be kept apart for rate {setting.rate}")

    # stale records would stand in for a run that wrote none
    for record in records:
        if os.path.exists(os.path.join(folder, record)):
            os.remove(os.path.join(folder, record))
    path = os.path.join(folder, f"model_{name}{setting.suffix}.sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    return path


def simulate(deck, folder):
    log = os.path.splitext(deck)[0] + ".log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"{os.path.basename(deck)}: {error}") from None
    with open(log, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    failed = [line for line in text.splitlines() if SPICE_FAIL.search(line)]
    if result.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit status {result.returncode}"
        raise ModelError(f"{os.path.basename(deck)}: {reason} (log {log})")
    return printed_values(text)


def require(values, name, deck):
    if name not in values:
        raise ModelError(f"{deck} printed no {name}")
    return _finite(name, values[name])


def fit(folder, macro_values, open_values, setting):
    """Model parameters of one setting from the records of both its decks."""
    macro_deck = f"model_macro{setting.suffix}.sp"
    open_deck = f"model_open_loop{setting.suffix}.sp"

    def record(stem):
        return os.path.join(folder, f"{stem}{setting.suffix}.dat")

    # rate pin as simulated
    for values, deck in ((macro_values, macro_deck), (open_values, open_deck)):
        level = require(values, "rate_level", deck)
        if abs(level - setting.rate) > 0.01:
            raise ModelError(f"{deck} held rate at {level:.3g} of vdd, not {setting.rate}")

    macro = {name: require(macro_values, name, macro_deck)
             for name in ("gain_db", "bw_hz", "noise_v", "noise_fmin_hz", "noise_fmax_hz")}
    capacitance = require(open_values, "capacitance_f", open_deck)
    if macro["gain_db"] < -100 or macro["bw_hz"] <= 0:
        raise ModelError(f"{macro_deck} found no gain at 100 MHz or no -3 dB point")

    # sections from the inter-cell nets
    names = ("vin", "va1", "va2", "va3", "vout", "vsense")
    ac = read_table(record("model_ac"), names)
    frequency = ac["scale"].real
    sections = {
        "x1": fit_two_pole("x1", frequency, ac["va1"] / ac["vin"]),
        "x2": fit_two_pole("x2", frequency, ac["va2"] / ac["va1"]),
        "x3": fit_two_pole("x3", frequency, ac["va3"] / ac["va2"]),
    }
    buffer_pole = fit_one_pole("buffer", frequency, ac["vout"] / ac["va3"], REFERENCE_HZ, FIT_LOW_HZ)
    sense = fit_one_pole("sense", frequency, ac["vsense"] / ac["va3"], SENSE_LOW_HZ, SENSE_LOW_HZ)

    # limiters and OTAs from the DC transfers
    dc = read_table(record("model_dc"), ("vin", "va1", "va2", "va3", "vout"))
    centre = read_table(record("model_dc_centre"), ("vin", "va1", "va2", "va3", "vout", "ota"))
    limiters = {}
    for name, (source, drain) in {"x1": ("vin", "va1"), "x2": ("va1", "va2"), "x3": ("va2", "va3"),
                                  "buffer": ("va3", "vout")}.items():
        limiters[name] = fit_limiter(name, dc[source], dc[drain], centre[source], centre[drain])
    ota = read_table(record("model_dc_ota"), ("va3", "ota"))
    normal_ota = fit_transconductor("normal mode", np.concatenate([ota["va3"], centre["va3"]]),
                                    np.concatenate([ota["ota"], centre["ota"]]))
    fast = read_table(record("model_dc_fast"), ("va3", "ota"))
    fast_centre = read_table(record("model_dc_fast_centre"), ("va3", "ota"))
    fast_ota = fit_transconductor("fast mode", np.concatenate([fast["va3"], fast_centre["va3"]]),
                                  np.concatenate([fast["ota"], fast_centre["ota"]]))

    # correction and its range
    held = read_table(record("model_correction"), ("va1",))
    gain = correction_gain(centre_slope("correction", held["scale"], held["va1"]),
                           centre_slope("x1", centre["vin"], centre["va1"]))
    closed = read_table(record("model_range"), ("vin", "va3"))
    range_low, range_high = correction_range(closed["vin"], closed["va3"])

    parameters = {"setting": {"rate": setting.rate}}
    for name in CELL_NAMES:
        parameters[name] = {"gain": sections[name].gain, "f0_hz": sections[name].f0,
                            "zeta": sections[name].zeta, "level_v": limiters[name].level,
                            "slope": limiters[name].slope}
    parameters["buffer"] = {"gain": buffer_pole.gain, "pole_hz": buffer_pole.pole,
                            "level_v": limiters["buffer"].level, "slope": limiters["buffer"].slope}
    # The loop holds the pins at minus the source offset, so the correction
    # range is the held span with its sign turned.
    parameters["loop"] = {"sense_pole_hz": sense.pole, "normal_gm_s": normal_ota.gm,
                          "normal_low_a": normal_ota.low, "normal_high_a": normal_ota.high,
                          "normal_offset_v": normal_ota.offset, "fast_gm_s": fast_ota.gm,
                          "fast_low_a": fast_ota.low, "fast_high_a": fast_ota.high,
                          "fast_offset_v": fast_ota.offset, "capacitance_f": capacitance,
                          "correction_gain": gain, "range_low_v": -range_high,
                          "range_high_v": -range_low}
    parameters["macro"] = {"gain_100mhz": 10 ** (macro["gain_db"] / 20), "bw_hz": macro["bw_hz"],
                           "noise_v": macro["noise_v"], "noise_low_hz": macro["noise_fmin_hz"],
                           "noise_high_hz": macro["noise_fmax_hz"]}
    return parameters


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(parameters):
    """Bandwidth, noise and sensitivity of the model, with its parameters, named for its setting."""
    setting = setting_of(parameters["setting"]["rate"])
    chain, loop = build(parameters)
    macro = parameters["macro"]
    gain = macro["gain_100mhz"]
    sigma = macro["noise_v"] / gain
    bandwidth = chain.bandwidth()

    def ber_at(amplitude):
        half = prbs_half_eye(chain, loop, amplitude, ui_ps=setting.ui_ps, edge_ps=setting.edge_ps)
        return ber(half / gain, sigma)

    result = {
        "bw_mhz":            bandwidth / 1e6,
        "bw_transistor_mhz": macro["bw_hz"] / 1e6,
        "bw_error_pct":      100 * abs(bandwidth - macro["bw_hz"]) / macro["bw_hz"],
        "sensitivity_mvpp":  sensitivity(ber_at) * 1e3,
        "sigma_uvrms":       sigma * 1e6,
        "noise_fmin_hz":     macro["noise_low_hz"],
        "noise_fmax_hz":     macro["noise_high_hz"],
        "gain_db":           20 * math.log10(gain),
        "model_gain_db":     20 * math.log10(abs(chain.response(REFERENCE_HZ))),
    }
    for name, cell in zip(CELL_NAMES, chain.cells):
        result[f"{name}_ac_gain"] = cell.section.gain
        result[f"{name}_f0_mhz"] = cell.section.f0 / 1e6
        result[f"{name}_zeta"] = cell.section.zeta
        result[f"{name}_bw_mhz"] = cell.section.bandwidth() / 1e6
        result[f"{name}_slope"] = cell.limiter.slope
        result[f"{name}_level_mv"] = cell.limiter.level * 1e3
    result["buffer_ac_gain"] = chain.buffer.section.gain
    result["buffer_pole_mhz"] = chain.buffer.section.pole / 1e6
    result["buffer_slope"] = chain.buffer.limiter.slope
    result["buffer_level_mv"] = chain.buffer.limiter.level * 1e3
    last_gain = math.prod(cell.limiter.slope for cell in chain.cells)
    result["sense_pole_mhz"] = loop.sense.pole / 1e6
    result["normal_ugf_khz"] = loop.crossover(last_gain, fast=False) / 1e3
    result["fast_ugf_mhz"] = loop.crossover(last_gain, fast=True) / 1e6
    # slew at the pins with x3 limited to either side, in fast mode
    level = chain.cells[-1].limiter.level
    for side, sign in (("pos", 1), ("neg", -1)):
        rate = abs(float(loop.rate(sign * level, fast=True)))
        result[f"fast_slew_{side}_mv_per_us"] = rate * 1e3 * 1e-6
    result["normal_offset_mv"] = loop.normal.offset * 1e3
    result["fast_offset_mv"] = loop.fast.offset * 1e3
    result["integrator_pf"] = loop.capacitance * 1e12
    result["correction_mv_per_v"] = loop.correction_gain * 1e3
    result["range_low_mv"] = loop.range_low * 1e3
    result["range_high_mv"] = loop.range_high * 1e3
    return {figure_name(name, setting): value for name, value in result.items()}


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_bench():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise ModelError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (folder, header, netlist):
        if not os.path.exists(path):
            raise ModelError(f"{path} does not exist")
    root = os.getcwd()

    # every setting from its own runs
    result = {}
    for setting in SETTINGS.values():
        values = [simulate(write_deck(name, folder, header, netlist, root, setting), folder)
                  for name in DECKS]
        parameters = fit(folder, *values, setting)
        with open(os.path.join(folder, f"model{setting.suffix}.json"), "w") as handle:
            json.dump(parameters, handle, indent=2)
        result.update(figures(check_parameters(parameters, setting.rate)))
    return result


def print_wake(source, by_label, correction=None):
    for label, record in by_label.items():
        print(f"{source}_wake_{label}_ns = {record['wake_ns']:.6g}")
        print(f"{source}_settle_{label}_ns = {record['settle_ns']:.6g}")
        print(f"{source}_duty_at_fast_fall_{label}_pct = {record['duty_after_pct']:.6g}")
        if correction:
            print(f"{source}_correction_at_fast_fall_{label}_mv = {correction[label] * 1e3:.6g}")
    for name, value in worst_wake(by_label).items():
        print(f"{source}_{name} = {value:.6g}")


def run_wake(args):
    chain, loop = build(load_parameters(args.params))
    enable = args.en_ns * 1e-9
    fast_end = (args.pd_ns + args.fast_ns) * 1e-9

    # model, both signs of the offset
    by_label, correction = {}, {}
    for label, sign in (("pos", 1), ("neg", -1)):
        time, vd, corrected = wake(chain, loop, sign * args.offset_mv * 1e-3, args.swing_mvpp * 1e-3,
                                   enable, args.pd_ns * 1e-9, args.fast_ns * 1e-9, args.bias_ns * 1e-9,
                                   args.stop_ns * 1e-9)
        by_label[label], notes = wake_figures(time, vd, enable, fast_end)
        correction[label] = float(np.interp(fast_end, time, corrected))
        for note in notes:
            print(f"model wake {label}: {note}", file=sys.stderr)
    print_wake("model", by_label, correction)

    # transistor records of the wake bench, measured the same way
    if args.transistor:
        by_label = {}
        for label in ("pos", "neg"):
            path = os.path.join(args.transistor, f"wake_{label}.dat")
            try:
                time, vd = measure.read_waveform(path)
                by_label[label], notes = wake_figures(time, vd, enable, fast_end)
            except measure.MeasureError as error:
                raise ModelError(f"{path}: {error}") from None
            for note in notes:
                print(f"transistor wake {label}: {note}", file=sys.stderr)
        print_wake("transistor", by_label)


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m perlim.model",
                                     description="Chain model of perlim, figures printed as 'name = value'.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="simulate the macro through signoff's header and netlist, fit, "
                                      "and print the model's figures")
    figures_parser = commands.add_parser("figures", help="the model's figures from a parameter file")
    figures_parser.add_argument("--params", required=True,
                                help="model.json or model_2g5.json of a model bench run")
    figures_parser.add_argument("--rate", type=int, choices=sorted(SETTINGS), default=0,
                                help="setting that the file was fitted in, 1 for 2.5 Gb/s")

    wake_parser = commands.add_parser("wake", help="wake into a 1010 at 20 mVpp with an offset at the pins, "
                                                   "1.25 Gb/s setting")
    wake_parser.add_argument("--params", required=True, help="model.json of a model bench run")
    wake_parser.add_argument("--transistor", help="run folder of the wake bench, with wake_pos.dat "
                                                  "and wake_neg.dat, to measure beside the model")
    wake_parser.add_argument("--offset-mv", type=float, default=5.0, help="DC offset at the pins")
    wake_parser.add_argument("--swing-mvpp", type=float, default=20.0, help="1010 swing at the pins")
    wake_parser.add_argument("--en-ns", type=float, default=20.0, help="time en rises")
    wake_parser.add_argument("--pd-ns", type=float, default=44.0, help="time pd falls and fast rises")
    wake_parser.add_argument("--fast-ns", type=float, default=320.0, help="length of fast mode")
    wake_parser.add_argument("--bias-ns", type=float, default=13.0,
                             help="time from pd falling until the bias lines have settled")
    wake_parser.add_argument("--stop-ns", type=float, default=700.0, help="end of the record")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.command == "bench":
            print_figures(run_bench())
        elif args.command == "figures":
            print_figures(figures(load_parameters(args.params, args.rate)))
        else:
            run_wake(args)
    except ModelError as error:
        print(f"model {args.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
