# ==============================================================================
# measure.py    Eye, jitter, duty-cycle and bit-error measurements
# ==============================================================================

import argparse
import math
import os
import sys

import numpy as np

# ------------------------------------------------------------------------------
# Measurement settings
# ------------------------------------------------------------------------------

MIN_ROWS         = 5
HYSTERESIS       = 0.10     # fraction of the peak |vd| in the measured span
HYSTERESIS_FLOOR = 1e-3     # V
EYE_APERTURE     = 0.10     # UI on either side of the eye centre
EYE_POINTS       = 21
MAX_LATENCY      = 8        # UI
PRBS7_PERIOD     = 127
DUTY_LOW         = 0.45
DUTY_HIGH        = 0.55
PERIOD_TOLERANCE = 0.10
STOP_PERIODS     = 3


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform records
# ------------------------------------------------------------------------------

def resolve_path(name):
    if os.path.isabs(name):
        return name
    base = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return os.path.join(base, name)


def read_waveform(path):
    """Return (time, vd) from an ngspice wrdata record with a vector-name header."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError("file not found") from None
    except OSError as error:
        raise MeasureError(f"cannot read file ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError("empty file")

    # header
    header_line, names = lines[0]
    if _is_number(names[0]):
        raise MeasureError(f"line {header_line}: no header of vector names (set wr_vecnames)")
    names = [name.lower() for name in names]
    if names[0] != "time":
        raise MeasureError(f"line {header_line}: first column is '{names[0]}', not 'time'")
    if "vd" not in names:
        raise MeasureError(f"line {header_line}: no 'vd' column (columns: {' '.join(names)})")
    columns = len(names)
    vd_column = names.index("vd")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != columns:
            raise MeasureError(f"line {number}: row has {len(fields)} of {columns} fields")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"line {number}: non-numeric field '{field}'") from None
            if not math.isfinite(value):
                raise MeasureError(f"line {number}: non-finite value '{field}'")
            row.append(value)
        rows.append(row)
    if not rows:
        raise MeasureError("header only, no data rows")
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"only {len(rows)} data rows, at least {MIN_ROWS} needed")

    data = np.array(rows)
    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        index = backwards[0] + 1
        raise MeasureError(f"line {lines[index + 1][0]}: time goes backwards "
                           f"({time[index]:.9e} s after {time[index - 1]:.9e} s)")
    return time, data[:, vd_column]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------------
# Zero crossings
# ------------------------------------------------------------------------------

def hysteresis_threshold(vd, mask):
    peak = float(np.max(np.abs(vd[mask]))) if np.any(mask) else 0.0
    return max(HYSTERESIS * peak, HYSTERESIS_FLOOR)


def crossings(time, vd, threshold):
    """Return (times, directions) of the zero crossings of vd, +1 rising, -1 falling.

    A crossing counts only once vd has left the band of +-threshold on both
    sides. Inside one excursion the last sign change is taken, so a glitch or
    a slow wiggle that stays within the band gives no extra edge.
    """
    level = np.zeros(vd.size, dtype=int)
    level[vd > threshold] = 1
    level[vd < -threshold] = -1
    settled = np.flatnonzero(level)
    states = level[settled]
    changes = np.flatnonzero(states[1:] != states[:-1])

    negative = vd < 0
    times = np.empty(changes.size)
    for position, change in enumerate(changes):
        first = settled[change]
        last = settled[change + 1]
        flips = np.flatnonzero(negative[first:last] != negative[first + 1:last + 1])
        index = first + flips[-1]
        span = vd[index + 1] - vd[index]
        times[position] = time[index] - vd[index] * (time[index + 1] - time[index]) / span
    return times, states[changes + 1]


def circular_mean(offsets, period):
    """Mean of offsets taken modulo period, in (-period/2, period/2]."""
    phasor = np.mean(np.exp(2j * np.pi * np.asarray(offsets) / period))
    return float(np.angle(phasor)) / (2 * np.pi) * period


# ------------------------------------------------------------------------------
# PRBS7 eye
# ------------------------------------------------------------------------------

def prbs7(count):
    bits = []
    for index in range(count):
        # x^7 + x^6 + 1, all-ones seed: b[i] = 1 for i < 7, else b[i-7] xor b[i-6]
        bits.append(1 if index < 7 else bits[index - 7] ^ bits[index - 6])
    return bits


def _align(time, vd, centre_start, ui, known):
    """Score every whole-bit latency for eye centres starting at centre_start.

    Returns a list of (latency, errors, amplitude) for the latencies the
    record covers.
    """
    offsets = np.linspace(-EYE_APERTURE, EYE_APERTURE, EYE_POINTS) * ui
    ones = known == 1
    scores = []
    for latency in range(MAX_LATENCY + 1):
        centres = centre_start + (np.arange(known.size) + latency) * ui
        if centres[-1] + offsets[-1] > time[-1]:
            continue
        sampled = np.interp(centres, time, vd)

        # a sample of exactly zero is undecided and counts as an error
        errors = int(np.count_nonzero((sampled > 0) & ~ones)
                     + np.count_nonzero((sampled < 0) & ones)
                     + np.count_nonzero(sampled == 0))

        window = np.interp(centres[:, None] + offsets, time, vd)
        amplitude = float(window[ones].mean() - window[~ones].mean())
        scores.append((latency, errors, amplitude))
    return scores


def measure_prbs(time, vd, start, ui, lead_bits, bits):
    """Return (figures, notes) for a PRBS7 record. Times in seconds."""
    notes = []
    span_start = start + lead_bits * ui
    span_end = start + (lead_bits + bits + MAX_LATENCY) * ui
    if time[0] > span_start:
        raise MeasureError(f"record starts at {time[0] * 1e9:.3f} ns, after the first "
                           f"measured bit at {span_start * 1e9:.3f} ns")
    if time[-1] < span_end:
        raise MeasureError(f"record ends at {time[-1] * 1e9:.3f} ns, before {span_end * 1e9:.3f} ns "
                           f"({lead_bits} lead bits, {bits} bits and {MAX_LATENCY} UI of latency)")

    pattern = np.array(prbs7(PRBS7_PERIOD))
    known = pattern[np.arange(bits) % PRBS7_PERIOD]
    if known.all() or not known.any():
        raise MeasureError(f"{bits} measured bits hold only one value, no eye can be formed")
    preceding = pattern[(np.arange(bits) - 1) % PRBS7_PERIOD]
    transitions = int(np.count_nonzero(known != preceding))

    # edges of the measured bits
    inside = (time >= span_start) & (time <= span_end)
    threshold = hysteresis_threshold(vd, inside)
    edges, _ = crossings(time, vd, threshold)
    edges = edges[(edges >= span_start) & (edges <= span_end)]

    # stuck output
    if edges.size == 0:
        scores = _align(time, vd, span_start + 0.5 * ui, ui, known)
        _, errors, _ = min(scores, key=lambda score: score[1])
        _, _, amplitude = max(scores, key=lambda score: abs(score[2]))
        notes.append("vd never crosses zero in the measured bits, so there is no eye "
                     "and ddj_ui is not reported")
        return {"vout_mvpp": amplitude * 1e3, "bit_errors": errors}, notes

    # bit grid, then refine it on the edges of the measured bits
    phase = circular_mean(edges - start, ui) % ui
    for _ in range(2):
        scores = _align(time, vd, span_start + phase + 0.5 * ui, ui, known)

        # The eye takes the latency with the largest |amplitude|, not the
        # fewest errors, because an inverted output has its fewest errors at
        # a wrong shift where the amplitude is close to zero.
        eye_latency, _, amplitude = max(scores, key=lambda score: abs(score[2]))
        _, errors, _ = min(scores, key=lambda score: score[1])

        delay = eye_latency * ui + phase
        slots = np.round((edges - start - delay) / ui)
        measured = (slots >= lead_bits) & (slots < lead_bits + bits)
        deviations = edges[measured] - (start + delay + slots[measured] * ui)
        if deviations.size == 0:
            break
        phase = (delay + circular_mean(deviations, ui)) % ui

    figures = {"vout_mvpp": amplitude * 1e3}
    if deviations.size < 0.5 * transitions:
        notes.append(f"only {deviations.size} edges found for {transitions} transitions "
                     f"of the measured bits, so ddj_ui is not reported")
    else:
        figures["ddj_ui"] = float(np.ptp(deviations)) / ui
    figures["bit_errors"] = errors
    return figures, notes


# ------------------------------------------------------------------------------
# Wake-up duty cycle
# ------------------------------------------------------------------------------

def measure_wake(time, vd, enable, period, settle=None, since=None, end=None, ready=None):
    """Return (figures, notes) for a 1010 record after en. Times in seconds.

    settle, a fraction, adds settle_ns, the same as wake_ns for a duty window
    of 0.5 +- settle. since, a time, adds the duty of the first period that
    starts then and the lowest and highest duty from then on. end cuts the
    record where the 1010 stops. ready, the time ready rose, makes wake_ns no
    shorter than ready - en, and adds that as ready_delay_ns.
    """
    notes = []
    if end is not None:
        if end <= enable:
            raise MeasureError(f"the end at {end * 1e9:.3f} ns is not after en at {enable * 1e9:.3f} ns")
        if time[-1] < end:
            raise MeasureError(f"record ends at {time[-1] * 1e9:.3f} ns, before the end at "
                               f"{end * 1e9:.3f} ns")
        kept = time <= end
        time, vd = time[kept], vd[kept]
    if ready is not None and not enable <= ready <= time[-1]:
        raise MeasureError(f"ready at {ready * 1e9:.3f} ns lies outside the record from en at "
                           f"{enable * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns")
    span_end = enable + (STOP_PERIODS + 1) * period
    if time[0] > enable:
        raise MeasureError(f"record starts at {time[0] * 1e9:.3f} ns, after en at {enable * 1e9:.3f} ns")
    if time[-1] < span_end:
        raise MeasureError(f"record ends at {time[-1] * 1e9:.3f} ns, before {span_end * 1e9:.3f} ns "
                           f"(en plus {STOP_PERIODS + 1} periods)")
    record_end = time[-1]

    # edges after en
    threshold = hysteresis_threshold(vd, time >= enable)
    edges, directions = crossings(time, vd, threshold)
    after = edges >= enable
    rising = edges[after & (directions > 0)]
    falling = edges[after & (directions < 0)]

    starts = rising[:-1]
    ends = rising[1:]
    if starts.size == 0:
        notes.append("vd completes no period after en, so wake_ns is set to the record end")
        return {"wake_ns": (record_end - enable) * 1e9, "periods": 0}, notes

    # duty of every full period
    following = np.searchsorted(falling, starts, side="right")
    falls = falling[np.minimum(following, falling.size - 1)]
    if falling.size == 0 or np.any(following >= falling.size) or np.any(falls >= ends):
        raise MeasureError("a period after en has no falling edge")
    lengths = ends - starts
    duty = (falls - starts) / lengths
    stretched = np.abs(lengths - period) > PERIOD_TOLERANCE * period
    stopped = ends[-1] < record_end - STOP_PERIODS * period
    if stopped:
        notes.append(f"vd stops toggling at {ends[-1] * 1e9:.3f} ns, so wake_ns is set to the record end")

    def held_from(low, high):
        bad = (duty < low) | (duty > high) | stretched
        if stopped:
            return record_end - enable
        if bad.any():
            return ends[np.flatnonzero(bad)[-1]] - enable
        return starts[0] - enable

    figures = {
        "wake_ns":       held_from(DUTY_LOW, DUTY_HIGH) * 1e9,
        "duty_last_pct": duty[-1] * 100,
        "periods":       int(starts.size),
    }
    if ready is not None:
        figures["ready_delay_ns"] = (ready - enable) * 1e9
        figures["wake_ns"] = max(figures["wake_ns"], figures["ready_delay_ns"])
    if settle is not None:
        figures["settle_ns"] = held_from(0.5 - settle, 0.5 + settle) * 1e9

    # duty from a given time on
    if since is not None:
        later = starts >= since
        if not later.any():
            raise MeasureError(f"no full period starts after {since * 1e9:.3f} ns")
        figures["duty_after_pct"] = duty[later][0] * 100
        figures["duty_min_pct"] = duty[later].min() * 100
        figures["duty_max_pct"] = duty[later].max() * 100
    return figures, notes


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _positive(text):
    value = float(text)
    if not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"must be a positive number, not {text}")
    return value


def _count(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"must not be negative, not {text}")
    return value


def _records(command, label_help):
    command.add_argument("--file", required=True, action="append",
                         help="wrdata record with columns time and vd; repeat with --label for several")
    command.add_argument("--label", action="append", default=[], help=label_help)


def _prbs_options(command):
    command.add_argument("--ui-ps", type=_positive, help="unit interval in ps (default 800)")
    command.add_argument("--start-ns", type=float, help="start of input bit 0 in ns")
    command.add_argument("--lead-bits", type=_count, help="bits before the measured ones (default 16)")
    command.add_argument("--bits", type=_count, default=PRBS7_PERIOD, help="measured bits")


def _timing(command, names):
    command.add_argument("--timing", help="file of 'name = value' lines from the deck, giving any of "
                                          + names)


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m perlim.measure",
        description="Figures from ngspice wrdata records, printed as 'name = value'.")
    commands = parser.add_subparsers(dest="command", required=True)

    prbs = commands.add_parser(
        "prbs", help="eye amplitude, data-dependent jitter and bit errors of PRBS7",
        description="The record must run from the first measured bit to "
                    "start + (lead-bits + bits + 8) UI.")
    _records(prbs, "name of each record, giving ddj_LABEL_ui and the like; the plain figures "
                   "are then the worst")
    _prbs_options(prbs)
    _timing(prbs, "ui_ps, start_ns and lead_bits")

    wake = commands.add_parser(
        "wake", help="time from en until the 1010 output duty cycle holds",
        description="The record must run to at least en + 4 periods.")
    _records(wake, "name of each record, giving wake_LABEL_ns; wake_ns is then the worst")
    wake.add_argument("--en-ns", type=float, help="time en is asserted in ns")
    wake.add_argument("--period-ns", type=_positive, help="pattern period in ns (default 1.6)")
    wake.add_argument("--settle-pct", type=_positive,
                      help="also give settle_ns for a duty within 50 %% +- this")
    wake.add_argument("--after-ns", type=float,
                      help="also give the duty of the first period from this time, and its range")
    wake.add_argument("--end-ns", type=float,
                      help="measure only up to this time, where the 1010 gives way to other data")
    wake.add_argument("--ready-ns", type=float,
                      help="time ready rose; wake_ns is then no earlier than ready")
    _timing(wake, "en_ns, period_ns, after_ns, end_ns and ready_ns")

    burst = commands.add_parser(
        "burst", help="wake into a 1010 preamble, then PRBS7: the wake and the PRBS7 figures",
        description="The preamble runs from before en to start, at a period of two bits, and "
                    "PRBS7 follows from start as for prbs.")
    _records(burst, "name of each record, as for prbs and wake")
    _prbs_options(burst)
    burst.add_argument("--en-ns", type=float, help="time en is asserted in ns")
    burst.add_argument("--settle-pct", type=_positive,
                       help="also give settle_ns for a preamble duty within 50 %% +- this")
    _timing(burst, "ui_ps, start_ns, lead_bits and en_ns")
    return parser


# Options a deck may give in its timing file, with their parsers and defaults
TIMING = {
    "prbs": {"ui_ps": (_positive, 800.0), "start_ns": (float, None), "lead_bits": (_count, 16)},
    "burst": {"ui_ps": (_positive, 800.0), "start_ns": (float, None), "lead_bits": (_count, 16),
              "en_ns": (float, None)},
    "wake": {"en_ns": (float, None), "period_ns": (_positive, 1.6), "after_ns": (float, None),
             "end_ns": (float, None), "ready_ns": (float, None)},
}


def read_timing(path, allowed):
    """Return {name: text} from a deck's timing file of 'name = value' lines."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read timing file ({error.strerror})") from None
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, text = (part.strip() for part in line.partition("="))
        if not equals or not name or not text or len(text.split()) != 1:
            raise MeasureError(f"timing file line {number} is not 'name = value': {line.strip()}")
        if name not in allowed:
            raise MeasureError(f"timing file line {number} names {name}, not one of "
                               f"{', '.join(allowed)}")
        if name in values:
            raise MeasureError(f"timing file gives {name} twice")
        values[name] = text
    if not values:
        raise MeasureError("timing file is empty")
    return values


def apply_timing(args, parser):
    """Fill the timing options from the deck's file, then the defaults."""
    allowed = TIMING[args.command]
    if args.timing:
        path = resolve_path(args.timing)
        try:
            values = read_timing(path, allowed)
        except MeasureError as error:
            parser.error(f"{path}: {error}")
        for name, text in values.items():
            if getattr(args, name) is not None:
                parser.error(f"{name} is given both on the command line and in {path}")
            convert, _ = allowed[name]
            try:
                setattr(args, name, convert(text))
            except (ValueError, argparse.ArgumentTypeError):
                parser.error(f"{path}: {name} = {text} is not a valid value")
    for name, (_, default) in allowed.items():
        if getattr(args, name) is None:
            setattr(args, name, default)
    for required in {"prbs": ("start_ns",), "wake": ("en_ns",), "burst": ("start_ns", "en_ns")}[args.command]:
        if getattr(args, required) is None:
            parser.error(f"{required} is needed, on the command line or in a timing file")


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


# Worst of several records: the largest jitter and wake time, the smallest eye,
# and every bit error.
WORST = {"ddj_ui": max, "wake_ns": max, "settle_ns": max, "ready_delay_ns": max, "vout_mvpp": min, "bit_errors": sum,
         "duty_min_pct": min, "duty_max_pct": max}


def _labelled(name, label):
    stem, _, unit = name.rpartition("_")
    if name == "bit_errors" or not stem:
        return f"{name}_{label}"
    return f"{stem}_{label}_{unit}"


def _measure_records(args, parser, measure):
    """Measure each record; with labels, the plain figures are the worst of them."""
    if len(args.file) > 1 and len(args.label) != len(args.file):
        parser.error("give one --label for each --file when there are several records")
    if len(args.file) == 1 and len(args.label) > 1:
        parser.error("give at most one --label for one record")
    if len(set(args.label)) != len(args.label):
        parser.error("labels must differ")

    results = []
    for index, name in enumerate(args.file):
        path = resolve_path(name)
        try:
            time, vd = read_waveform(path)
            figures, notes = measure(time, vd)
        except MeasureError as error:
            print(f"measure {args.command}: error: {path}: {error}", file=sys.stderr)
            return None
        for note in notes:
            print(f"measure {args.command}: {path}: {note}", file=sys.stderr)
        label = args.label[index] if args.label else None
        results.append((label, figures))

    if len(results) == 1 and results[0][0] is None:
        return results[0][1]
    combined = {}
    for label, figures in results:
        for name, value in figures.items():
            combined[_labelled(name, label)] = value
    for name, worst in WORST.items():
        values = [figures.get(name) for _, figures in results]
        # a figure missing from one record is missing from the worst too
        if None not in values:
            combined[name] = worst(values)
        elif any(value is not None for value in values):
            print(f"measure {args.command}: {name} is missing from a record, so it is "
                  f"not reported for the worst", file=sys.stderr)
    return combined


def nanoseconds(value):
    return None if value is None else value * 1e-9


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)
    apply_timing(args, parser)

    if args.command == "wake":
        settle = None if args.settle_pct is None else args.settle_pct / 100
        since = nanoseconds(args.after_ns)

        def measure(time, vd):
            return measure_wake(time, vd, args.en_ns * 1e-9, args.period_ns * 1e-9, settle, since,
                                nanoseconds(args.end_ns), nanoseconds(args.ready_ns))
    elif args.command == "burst":
        settle = None if args.settle_pct is None else args.settle_pct / 100

        def measure(time, vd):
            if args.bits == 0:
                raise MeasureError("no bits to measure (--bits 0)")
            start, ui = args.start_ns * 1e-9, args.ui_ps * 1e-12
            figures, notes = measure_prbs(time, vd, start, ui, args.lead_bits, args.bits)
            wake, wake_notes = measure_wake(time, vd, args.en_ns * 1e-9, 2 * ui, settle, end=start)
            return {**figures, **wake}, notes + wake_notes
    else:
        def measure(time, vd):
            if args.bits == 0:
                raise MeasureError("no bits to measure (--bits 0)")
            return measure_prbs(time, vd, args.start_ns * 1e-9, args.ui_ps * 1e-12,
                                args.lead_bits, args.bits)

    figures = _measure_records(args, parser, measure)
    if figures is None:
        return 2

    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
