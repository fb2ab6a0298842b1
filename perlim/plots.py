# ==============================================================================
# plots.py    Datasheet curves from a sign-off run
# ==============================================================================

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from perlim.measure import MeasureError, crossings, hysteresis_threshold, read_waveform

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
UI      = 800e-12
START   = 2e-9
LEAD    = 16
BITS    = 127
EN      = 20e-9
SIZE    = (6.4, 3.6)
DPI     = 100

# Run folders of the 2.5 Gb/s rows, named by signoff after their parameters
AC_2G5   = "_rate_1"
PRBS_2G5 = "_edge_75p_rate_1_ui_400p"
UI_2G5   = 400e-12


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    return folder


def read_columns(path, count):
    """Columns of a wrdata record with a header, as float arrays."""
    try:
        rows = path.read_text().split("\n")
    except FileNotFoundError:
        raise PlotError(f"{path} is missing") from None
    values = []
    for line in rows[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise PlotError(f"{path}: a row has {len(fields)} columns, not {count}")
        values.append([float(field) for field in fields])
    if len(values) < 2:
        raise PlotError(f"{path} holds no data")
    return np.array(values).T


def printed_figure(folder, name):
    """A 'name = value' line of the run's log."""
    pattern = re.compile(rf"^{name}\s*=\s*(\S+)", re.MULTILINE)
    found = pattern.findall((folder / "run.log").read_text())
    if not found:
        raise PlotError(f"{folder / 'run.log'} prints no {name}")
    return float(found[-1])


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def plot_gain(run, out):
    figure, panels = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]), sharey=True)
    for axes, suffix, title in zip(panels, ["", AC_2G5], ["1.25 Gb/s setting", "2.5 Gb/s setting"]):
        for corner in CORNERS:
            frequency, gain = read_columns(run_folder(run, "ac", corner + suffix) / "ac_gain.dat", 2)
            axes.semilogx(frequency / 1e6, gain, label=corner)
        axes.set_xlim(1, 1e4)
        axes.set_ylim(0, 60)
        axes.set_title(title)
        axes.set_xlabel("Frequency (MHz)")
        axes.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel("Differential gain (dB)")
    panels[0].legend(loc="lower left")
    return save(figure, out / "gain_corners.png")


def fold_eye(record, lead, bits, ui=UI):
    """Traces of two UI, centred on the data eye, of the measured bits."""
    time, vd = read_waveform(str(record))
    first = START + lead * ui
    latency = estimate_latency(time, vd, first, ui)
    traces = []
    for index in range(bits):
        begin = first + latency + (index - 0.5) * ui
        grid = begin + np.linspace(0, 2 * ui, 161)
        if grid[-1] > time[-1]:
            break
        traces.append(np.interp(grid, time, vd))
    if not traces:
        raise PlotError(f"{record} is too short for an eye")
    return np.linspace(-1, 1, 161), np.array(traces)


def estimate_latency(time, vd, first, ui=UI):
    """Phase of the output edges against the input bit boundaries, plus one UI."""
    mask = time >= first
    edges, _ = crossings(time[mask], vd[mask], hysteresis_threshold(vd, mask))
    if edges.size == 0:
        raise PlotError("the record has no edges")
    phase = np.angle(np.mean(np.exp(2j * np.pi * (edges - first) / ui))) / (2 * np.pi) * ui
    return (phase % ui) + ui


def plot_eyes(run, out, corner, suffix="", ui=UI, name="eyes.png", rate="1.25 Gb/s"):
    figure, panels = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]), sharey=True)
    for axes, bench, title in zip(panels, ["prbs_small", "prbs_large"], ["5 mVpp", "1.2 Vpp"]):
        phase, traces = fold_eye(run_folder(run, bench, corner + suffix) / "prbs.dat", LEAD, BITS, ui)
        for trace in traces:
            axes.plot(phase, trace * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
        axes.set_title(f"PRBS7 at {title}, {rate}, {corner}")
        axes.set_xlabel("Time (UI)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("Differential output (mV)")
    return save(figure, out / name)


def duty_per_period(time, vd):
    mask = time >= EN
    edges, directions = crossings(time, vd, hysteresis_threshold(vd, mask))
    rising = edges[(directions > 0) & (edges >= EN)]
    falling = edges[(directions < 0) & (edges >= EN)]
    starts, ends, duty = [], [], []
    for start, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if inside.size:
            starts.append(start)
            duty.append((inside[0] - start) / (end - start))
    return np.array(starts), np.array(duty)


def plot_wake(run, out, corner):
    folder = run_folder(run, "wake", corner)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    for name, label in [("wake_pos.dat", "+5 mV at the pins"), ("wake_neg.dat", "-5 mV at the pins")]:
        time, vd = read_waveform(str(folder / name))
        starts, duty = duty_per_period(time, vd)
        upper.plot(time * 1e9, vd * 1e3, linewidth=0.4, label=label)
        lower.plot(starts * 1e9, duty * 100, ".", markersize=2, label=label)
    fast_fall = printed_figure(folder, "fast_fall_ns")
    pd_fall = EN * 1e9 + printed_figure(folder, "en_to_pd_ns")
    for axes in (upper, lower):
        axes.axvline(fast_fall, color="grey", linestyle="--", linewidth=0.8)
        axes.axvline(EN * 1e9, color="black", linewidth=0.8)
        axes.axvline(pd_fall, color="grey", linewidth=0.8)
        axes.grid(True, alpha=0.3)
    lower.axhspan(45, 55, color="tab:green", alpha=0.1)
    lower.set_ylim(30, 70)
    lower.set_ylabel("Duty of 1010 (%)")
    lower.set_xlabel("Time (ns); en at 20, pd falls, then fast falls (dashed)")
    upper.set_ylabel("Differential output (mV)")
    upper.set_title(f"Wake into a 1010 at 20 mVpp, {corner}")
    upper.legend(loc="lower right", fontsize=8)
    return save(figure, out / "wake.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m perlim.plots",
                                     description="Datasheet curves from the run folders of a sign-off run.")
    parser.add_argument("run", type=pathlib.Path, help="sign-off output folder, holding spec/BENCH/CORNER")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    parser.add_argument("--eye-corner", default="ss_cold")
    parser.add_argument("--wake-corner", default="ss_cold")
    parser.add_argument("--eye-corner-2g5", default="ss_hot")
    args = parser.parse_args(argv)

    try:
        written = [plot_gain(args.run, args.out),
                   plot_eyes(args.run, args.out, args.eye_corner),
                   plot_eyes(args.run, args.out, args.eye_corner_2g5, PRBS_2G5, UI_2G5,
                             "eyes_2g5.png", "2.5 Gb/s"),
                   plot_wake(args.run, args.out, args.wake_corner)]
    except (PlotError, MeasureError, OSError, ValueError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
