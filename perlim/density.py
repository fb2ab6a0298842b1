# ==============================================================================
# density.py    Worst current density of every poly resistor
# ==============================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

from perlim import model

# The kit models res_high_po up to 500 uA per um of width, 100 uA/um preferred.
LIMIT_UA_PER_UM  = 500.0
TARGET_UA_PER_UM = 250.0

RESISTOR = re.compile(r"sky130_fd_pr__res_high_po(?:_(\d+)p(\d+))?$", re.IGNORECASE)
PEAK = re.compile(r"^\s*peak_(\d+)\s*=\s*(\S+)\s*$")
MACROS = ("xpos", "xneg")


class DensityError(Exception):
    pass


@dataclass
class Resistor:
    path: str        # instance path in the deck, such as xpos.xbuf.xrp1
    nodes: tuple     # the two terminals as written in its subcircuit
    width_um: float
    fixed: bool      # a fixed-width model, which wraps the generic one as x0

    @property
    def vector(self):
        """ngspice name of the current in the resistor body."""
        inner = "x0.rbody" if self.fixed else "rbody"
        return f"@r.{self.path}.{inner}[i]"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DensityError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise DensityError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def subcircuits(text):
    """Instances of every subcircuit: name -> [(instance, nodes, model, parameters)]."""
    result, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise DensityError(f"unnamed subcircuit: {line}")
            current = fields[1].lower()
            result[current] = []
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x") and current is not None:
            positional = [field for field in fields if "=" not in field]
            parameters = {}
            for field in fields:
                if "=" in field:
                    key, value = field.split("=", 1)
                    parameters[key.lower()] = value
            if len(positional) < 3:
                raise DensityError(f"instance without nodes or model: {line}")
            result[current].append((positional[0].lower(), tuple(positional[1:-1]), positional[-1].lower(),
                                    parameters))
    return result


def resistors(cells, top, prefix):
    """Every res_high_po below subcircuit top, with paths under prefix."""
    if top not in cells:
        raise DensityError(f"no subcircuit {top}")
    found = []
    for instance, nodes, model, parameters in cells[top]:
        path = f"{prefix}.{instance}"
        match = RESISTOR.fullmatch(model)
        if match:
            for key in ("m", "mult"):
                if key in parameters and number(parameters[key]) != 1:
                    raise DensityError(f"{path}: {key}={parameters[key]} is not read, draw parallel strips")
            if match.group(1):
                width = float(f"{match.group(1)}.{match.group(2)}")
            elif "w" in parameters:
                width = number(parameters["w"])
            else:
                raise DensityError(f"{path}: no width")
            if width <= 0:
                raise DensityError(f"{path}: width {width}")
            found.append(Resistor(path, nodes[:2], width, bool(match.group(1))))
        elif model in cells:
            found.extend(resistors(cells, model, path))
    return found


# ------------------------------------------------------------------------------
# Peaks and densities
# ------------------------------------------------------------------------------

def control_lines(found):
    saves = [f"save {resistor.vector}" for resistor in found]
    peaks = []
    for index, resistor in enumerate(found):
        peaks.append(f"let peak_{index} = vecmax(abs({resistor.vector}))")
        peaks.append(f"print peak_{index}")
    return "\n".join(saves), "\n".join(peaks)


def read_peaks(text, count):
    """Peak currents in A from the printed peak_N lines; every one must be there once."""
    peaks = {}
    for line in text.splitlines():
        match = PEAK.match(line)
        if not match:
            continue
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise DensityError(f"peak_{index} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value) or value < 0:
            raise DensityError(f"peak_{index} = {value}")
        if index in peaks:
            raise DensityError(f"peak_{index} printed twice")
        peaks[index] = value
    missing = [index for index in range(count) if index not in peaks]
    if missing:
        raise DensityError(f"{len(missing)} of {count} peaks missing, first peak_{missing[0]}")
    extra = sorted(set(peaks) - set(range(count)))
    if extra:
        raise DensityError(f"peak_{extra[0]} names no resistor")
    return [peaks[index] for index in range(count)]


def density(current_a, width_um):
    return current_a * 1e6 / width_um


def worst(rows):
    """The row of highest density; rows are (name, width_um, current_a)."""
    if not rows:
        raise DensityError("no resistor")
    return max(rows, key=lambda row: density(row[2], row[1]))


def by_resistor(found, peaks):
    """Worst over the macros of each resistor, named without the macro."""
    rows = {}
    for resistor, peak in zip(found, peaks):
        head, _, name = resistor.path.partition(".")
        if head not in MACROS or not name:
            name = resistor.path
        label = f"{name} ({resistor.nodes[0]}, {resistor.nodes[1]})"
        if label not in rows or peak > rows[label][2]:
            rows[label] = (label, resistor.width_um, peak)
    return list(rows.values())


def write_record(path, rows):
    with open(path, "w", encoding="ascii") as handle:
        for name, width, current in rows:
            handle.write(f"{name}\t{width:.4g}\t{current:.6e}\n")


def read_record(path):
    rows = []
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise DensityError(f"{path}: cannot read ({error.strerror})") from None
    for line in lines:
        fields = line.split("\t")
        if len(fields) != 3:
            raise DensityError(f"{path}: not three columns: {line!r}")
        try:
            width, current = float(fields[1]), float(fields[2])
        except ValueError:
            raise DensityError(f"{path}: not a number: {line!r}") from None
        if not (math.isfinite(width) and math.isfinite(current)) or width <= 0 or current < 0:
            raise DensityError(f"{path}: out of range: {line!r}")
        rows.append((fields[0], width, current))
    if not rows:
        raise DensityError(f"{path}: no resistor")
    return rows


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_bench():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise DensityError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    root = os.getcwd()
    try:
        with open(netlist, encoding="ascii", errors="replace") as handle:
            cells = subcircuits(handle.read())
        with open(os.path.join(root, "cells", "perlim.spice"), encoding="ascii") as handle:
            cells.update(subcircuits(handle.read()))
        with open(os.path.join(root, "benches", "records", "density.sp"), encoding="ascii") as handle:
            deck = handle.read()
    except OSError as error:
        raise DensityError(f"cannot read {error.filename} ({error.strerror})") from None

    found = [resistor for macro in MACROS for resistor in resistors(cells, "perlim", macro)]
    saves, peaks = control_lines(found)
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@ROOT@", root),
                       ("@SAVE@", saves), ("@PEAKS@", peaks)):
        deck = deck.replace(key, value)
    path = os.path.join(folder, "density_run.sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(deck)

    try:
        model.simulate(path, folder)
    except model.ModelError as error:
        raise DensityError(str(error)) from None
    with open(os.path.join(folder, "density_run.log"), encoding="ascii", errors="replace") as handle:
        text = handle.read()

    rows = by_resistor(found, read_peaks(text, len(found)))
    write_record(os.path.join(folder, "density.txt"), rows)
    name, width, current = worst(rows)
    print(f"worst resistor: {name}, {current * 1e3:.3f} mA in {width:g} um")
    print(f"density_max_ua_per_um = {density(current, width):.4g}")
    print(f"density_over_limit = {sum(density(c, w) > LIMIT_UA_PER_UM for _, w, c in rows)}")
    print(f"density_over_target = {sum(density(c, w) > TARGET_UA_PER_UM for _, w, c in rows)}")
    print(f"resistors = {len(rows)}")


def grouped(rows):
    """Rows of the strips that share a parent, terminals and width, as one row with their count."""
    groups = {}
    for name, width, current in rows:
        path, _, terminals = name.partition(" ")
        parent = path.rsplit(".", 1)[0] if "." in path else path
        key = (f"{parent} {terminals}".strip(), width)
        count, worst_current = groups.get(key, (0, 0.0))
        groups[key] = (count + 1, max(worst_current, current))
    return [(label, width, count, current) for (label, width), (count, current) in groups.items()]


def run_table(folders, corners):
    """reStructuredText table of each group of strips at its worst over the corners' records."""
    merged = {}
    for folder, corner in zip(folders, corners):
        for label, width, count, current in grouped(read_record(os.path.join(folder, "density.txt"))):
            key = (label, width)
            if key not in merged or current > merged[key][2]:
                merged[key] = (count, corner, current)
    rows = sorted(merged.items(), key=lambda item: -density(item[1][2], item[0][1]))
    widths = (max(len(label) for label, _ in merged) + 2, 8, 8, 9, 9, 8)
    rule = "  ".join("=" * width for width in widths)

    def line(fields):
        return "  ".join(text.ljust(width) for text, width in zip(fields, widths)).rstrip()

    print(rule)
    print(line(("Resistors", "Strips", "Width", "Worst", "Density", "At")))
    print(line(("", "", "(um)", "(mA)", "(uA/um)", "")))
    print(rule)
    for (label, width), (count, corner, current) in rows:
        print(line((label, str(count), f"{width:g}", f"{current * 1e3:.3f}",
                    f"{density(current, width):.0f}", corner)))
    print(rule)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m perlim.density",
                                     description="Worst current density of every res_high_po of the macro.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="simulate a wake into overload through signoff's header and netlist")
    table = commands.add_parser("table", help="one table from the density.txt of several run folders")
    table.add_argument("folders", nargs="+", help="run folders, each holding density.txt")
    table.add_argument("--corners", required=True, help="the folders' corners, with commas between them")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            run_bench()
        else:
            corners = args.corners.split(",")
            if len(corners) != len(args.folders):
                raise DensityError("one corner for each folder")
            run_table(args.folders, corners)
    except DensityError as error:
        print(f"density {args.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
