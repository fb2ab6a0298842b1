# ==============================================================================
# report.py    Corner table of a sign-off run
# ==============================================================================
"""Write doc/corners.rst from a sign-off run's values.csv.

    python3 -m perlim.report build/signoff/perlim/spec/values.csv --run "text" > doc/corners.rst

With --schematic, a second table sets the minimum, typical and maximum of
each row on the schematic beside the same on the extraction. --cost-only
writes that table alone, for the datasheet.
"""

import argparse
import csv
import os
import re
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SAMPLE  = re.compile(r"^(.*?)\s*(sample \d+)?$")


def load(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        sys.exit(f"report: cannot read {path}: {error.strerror}")
    needed = {"row", "where", "value", "unit", "netlist"}
    if not rows or not needed <= set(rows[0]):
        sys.exit(f"report: {path} has no columns {', '.join(sorted(needed))}")
    return rows


def table(rows):
    order = []
    values = {}
    units = {}
    netlists = set()
    samples = {}
    conditions = {}
    for row in rows:
        name = row["row"]
        if name not in order:
            order.append(name)
        units[name] = row["unit"]
        netlists.add(row["netlist"])
        try:
            value = float(row["value"])
        except ValueError:
            sys.exit(f"report: row {name} at {row['where']} has no number: {row['value']!r}")
        corner, _, condition = row["where"].partition(" ")
        condition, sample = SAMPLE.match(condition).groups()
        if condition:
            conditions.setdefault(name, set()).add(condition)
        if corner in CORNERS and not sample:
            values[(name, corner)] = value
        else:
            samples.setdefault(name, []).append(value)
    return order, values, units, netlists, samples, conditions


def printed(runs, bench, corner, name):
    """Last value printed as 'name = number' in a run's logs, or None."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$")
    found = None
    for log in ("run.log", "post.log"):
        path = os.path.join(runs, bench, corner, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = pattern.match(line)
                if match:
                    found = float(match[1])
    return found


def record_table(runs, figures):
    width = max(len(figure) for figure in figures) + 2
    rule = "=" * width + "  " + "  ".join(["=" * 9] * len(CORNERS))
    print()
    print("Figures printed for the record only, from the same run:")
    print()
    print(rule)
    print((f"{'Figure':<{width}}  " + "  ".join(f"{corner:<9}" for corner in CORNERS)).rstrip())
    print(rule)
    for figure in figures:
        bench, _, name = figure.partition(".")
        cells = []
        for corner in CORNERS:
            value = printed(runs, bench, corner, name)
            cells.append(f"{value:<9.4g}" if value is not None else f"{'.':<9}")
        print((f"{figure:<{width}}  " + "  ".join(cells)).rstrip())
    print(rule)


def spec_rows(config):
    """Limits of every row of a configuration and the files it includes."""
    rows, pending = {}, [config]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            sys.exit(f"report: cannot read {path}: {error}")
        if "include" in data:
            pending.append(data["include"])
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f">= {row['min']:g}"
    if "max" in row:
        return f"<= {row['max']:g}"
    return "."


def spread(values, name):
    found = [values[(name, corner)] for corner in CORNERS if (name, corner) in values]
    if not found:
        return "."
    if len(found) == 1:
        return f"{found[0]:.4g}"
    typical = values.get((name, "tt"))
    middle = f"{typical:.4g}" if typical is not None else "."
    return f"{min(found):.4g} / {middle} / {max(found):.4g}"


def cost_table(order, extracted, schematic, units, limits, source):
    names = [name for name in order if any((name, corner) in extracted for corner in CORNERS)
             and not limits.get(name, {}).get("stretch")]
    header = ("Row", "Limit", "Schematic", "Extracted", "Unit")
    cells = [(name, limit_text(limits.get(name, {})), spread(schematic, name), spread(extracted, name),
              units[name]) for name in names]
    widths = [max(len(text) for text in column) for column in zip(header, *cells)]
    rule = "  ".join("=" * width for width in widths)

    def line(fields):
        return "  ".join(text.ljust(width) for text, width in zip(fields, widths)).rstrip()

    print()
    print("The table below sets each row's minimum, typical (tt) and maximum over the")
    print("corners on the schematic beside the same on the extraction, so that the cost")
    print(f"of the layout shows. The schematic figures come from {source}.")
    print("A dot marks a row that the schematic run did not make.")
    print()
    print(rule)
    print(line(header))
    print(line(("", "", "min / tt / max", "min / tt / max", "")))
    print(rule)
    for fields in cells:
        print(line(fields))
    print(rule)


def main(argv=None):
    parser = argparse.ArgumentParser(description="corner table of a sign-off run")
    parser.add_argument("values")
    parser.add_argument("--run", required=True, help="the run that made the values")
    parser.add_argument("--netlist", help="the netlists it simulated, where values.csv names fewer")
    parser.add_argument("--schematic", help="values.csv of the same benches on the schematic")
    parser.add_argument("--schematic-run", default="a run of the same benches on the schematic",
                        help="the run that made the schematic values")
    parser.add_argument("--config", default="signoff/perlim.toml", help="configuration that holds the limits")
    parser.add_argument("--figure", action="append", default=[],
                        help="BENCH.NAME printed by a bench, tabled from the run logs beside values.csv")
    parser.add_argument("--cost-only", action="store_true",
                        help="only the table of the schematic beside the extraction")
    args = parser.parse_args(argv)
    if args.cost_only and not args.schematic:
        parser.error("--cost-only needs --schematic")

    order, values, units, netlists, samples, conditions = table(load(args.values))
    if args.cost_only:
        _, schematic, _, _, _, _ = table(load(args.schematic))
        print(".. Generated by perlim/report.py from the values.csv of a sign-off run and a schematic run; do not edit.")
        print()
        print(f"The extracted figures come from {args.run}.")
        cost_table(order, values, schematic, units, spec_rows(args.config), args.schematic_run)
        return
    width = max(len(name) for name in order) + 2
    rule = "=" * width + "  " + "  ".join(["=" * 9] * len(CORNERS)) + "  " + "=" * 7
    print(".. Generated by perlim/report.py from the values.csv of a sign-off run; do not edit.")
    print()
    netlist = args.netlist or f"the {' and '.join(sorted(netlists))}"
    print(f"The figures below come from {args.run}, on {netlist}.")
    print("A dot marks a corner at which the row is not judged. Mismatch rows follow the table.")
    print()
    print(rule)
    print((f"{'Row':<{width}}  " + "  ".join(f"{corner:<9}" for corner in CORNERS) + "  Unit").rstrip())
    print(rule)
    for name in order:
        if not any((name, corner) in values for corner in CORNERS):
            continue
        cells = []
        for corner in CORNERS:
            value = values.get((name, corner))
            cells.append(f"{value:<9.4g}" if value is not None else f"{'.':<9}")
        print((f"{name:<{width}}  " + "  ".join(cells) + f"  {units[name]}").rstrip())
    print(rule)
    grouped = {}
    for name, found in conditions.items():
        grouped.setdefault(", ".join(sorted(found)), []).append(name)
    for condition, names in grouped.items():
        print()
        print(f"Judged with {condition}: {', '.join(names)}.")
    for name, found in samples.items():
        print()
        print(f"{name}: {len(found)} mismatch samples at tt, from {min(found):.4g} to {max(found):.4g} {units[name]}.")
    if args.schematic:
        _, schematic, _, _, _, _ = table(load(args.schematic))
        cost_table(order, values, schematic, units, spec_rows(args.config), args.schematic_run)
    if args.figure:
        record_table(os.path.dirname(os.path.abspath(args.values)), args.figure)


if __name__ == "__main__":
    main()
