# ==============================================================================
# crossed.py    Table of the crossed-corner record runs
# ==============================================================================
"""Write an RST table of the figures that `make crossed` leaves in build/crossed.

    python3 -m perlim.crossed build/crossed --corners CORNER ... --benches BENCH ... > build/crossed/crossed.rst
"""

import argparse
import math
import os
import re
import sys
import tomllib

FIGURES = {
    "ac":         ("gain_db", "bw_mhz", "vn_in_uvrms", "idd_ma"),
    "gain_loop":  ("peaking_db",),
    "dcoc_loop":  ("pm_deg", "ugf_khz", "fast_pm_deg", "fast_ugf_mhz"),
    "prbs_small": ("vout_mvpp", "ddj_ui", "bit_errors"),
    "range":      ("pins_mv",),
    "wake":       ("wake_ns",),
    "burst":      ("ddj_ui",),
}
HELD_MV    = 0.3
SWEEP      = "pins_mv x3_mv integrator_mv"
VALUE      = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMERIC    = re.compile(r"^[-+]?(\d|\.\d|nan|inf)", re.I)
SPICE_FAIL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|interrupted due to error|"
                        r"simulation\(s\) aborted|Timestep too small|no such command")


class Unreadable(Exception):
    pass


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def load_limits(path):
    """{figure: (least, greatest)} of the locked rows that hold at every corner."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossed: cannot read {path}: {error}")
    bounds = {}
    for row in rows:
        if row.get("stretch") or {"corners", "samples", "at"} & set(row):
            continue
        least, greatest = bounds.get(row["figure"], (-math.inf, math.inf))
        bounds[row["figure"]] = (max(least, row.get("min", -math.inf)),
                                 min(greatest, row.get("max", math.inf)))
    return bounds


def limit_text(bound):
    if bound is None:
        return "."
    least, greatest = bound
    if least == -math.inf:
        return f"<= {greatest:g}"
    if greatest == math.inf:
        return f">= {least:g}"
    return f"{least:g} to {greatest:g}"


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def read_run(runs, corner, bench):
    """Text of a run's deck and post logs; Unreadable if the run is missing or void."""
    folder = os.path.join(runs, corner, bench, "spec", bench, corner)
    if not os.path.isfile(os.path.join(folder, "run.log")):
        raise Unreadable(f"no run.log in {folder}")
    text = ""
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                text += handle.read()
    failures = [line.strip() for line in text.splitlines() if SPICE_FAIL.search(line)]
    if failures:
        raise Unreadable(f"ngspice failed: {failures[0]!r}, see {folder}")
    return text


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def printed(text, name):
    """Last value printed as 'name = number'; Unreadable if none or any is not a number."""
    found = [match[2] for match in map(VALUE.match, text.splitlines()) if match and match[1] == name]
    if not found:
        raise Unreadable(f"{name} was not printed")
    garbled = [value for value in found if number(value) is None]
    if garbled:
        raise Unreadable(f"{name} printed as {garbled[0]!r}")
    return number(found[-1])


def correction_range(text):
    """(smallest |pins_mv| that x3 no longer holds, or None, and every |pins_mv| run)."""
    _, header, after = text.partition(SWEEP)
    if not header:
        raise Unreadable(f"the sweep header '{SWEEP}' was not printed")
    points = []
    for line in after.splitlines():
        fields = line.split()
        if not fields or not NUMERIC.match(fields[0]):
            continue
        values = [number(field) for field in fields]
        if len(values) != 3 or None in values:
            raise Unreadable(f"sweep line {line.strip()!r} is not three numbers")
        points.append(values)
    if not points:
        raise Unreadable("no sweep point was printed")
    lost = [abs(pins) for pins, x3, _ in points if abs(x3) > HELD_MV]
    return (min(lost) if lost else None), [abs(pins) for pins, _, _ in points]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def cell(runs, corner, bench, name, bound):
    text = read_run(runs, corner, bench)
    if bench == "range":
        lost, offsets = correction_range(text)
        if lost is None:
            return f"held to {max(offsets):.4g}"
        return ("<= " if lost == min(offsets) else "") + f"{lost:.4g}"
    value = printed(text, name)
    least, greatest = bound or (-math.inf, math.inf)
    return f"{value:.4g}" + ("*" if not least <= value <= greatest else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="table of the crossed-corner record runs")
    parser.add_argument("runs", help="folder of the runs, build/crossed")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True, choices=sorted(FIGURES))
    parser.add_argument("--limits", default="signoff/perlim.limits.toml")
    args = parser.parse_args(argv)

    bounds = load_limits(args.limits)
    rows = []
    notes = []
    for bench in args.benches:
        for name in FIGURES[bench]:
            figure = f"{bench}.{name}"
            cells = []
            for corner in args.corners:
                try:
                    cells.append(cell(args.runs, corner, bench, name, bounds.get(figure)))
                except Unreadable as error:
                    cells.append("ERROR")
                    note = f"{corner} {bench}: {error}"
                    if note not in notes:
                        notes.append(note)
            rows.append([figure, limit_text(bounds.get(figure))] + cells)

    header = ["Figure", "Limit"] + args.corners
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(f"{text:<{width}}" for text, width in zip(row, widths)).rstrip()

    print(".. Generated by perlim/crossed.py from the crossed-corner record runs; do not edit.")
    print()
    print(f"Figures of one run of each bench at each crossed corner, read from {args.runs}.")
    print(f"Limit is the locked row of {args.limits}; an asterisk marks a figure")
    print("that misses it. range.pins_mv is the smallest offset at the pins, in mV, at")
    print(f"which x3 leaves {HELD_MV} mV, marked <= where the smallest offset run already")
    print("leaves it, or the largest offset run if all of them held.")
    print()
    print(rule)
    print(line(header))
    print(rule)
    for row in rows:
        print(line(row))
    print(rule)
    if notes:
        print()
        print("Figures that could not be read:")
        print()
        for note in notes:
            print(f"- {note}")
        print(f"crossed: {len(notes)} runs or figures could not be read", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
