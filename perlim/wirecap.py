# ==============================================================================
# wirecap.py    Wiring capacitance of each port of an extracted block
# ==============================================================================
"""python3 -m perlim.wirecap build/extracted/la_buf.spice [...]

Sums, for every port of each extracted subcircuit, the wiring capacitors that
Magic wrote on that net, to every other net. Device capacitance (gates,
junctions, MIM plates) is not in these capacitors and is not counted.
"""

import argparse
import re
import sys

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
WIRE = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)(f|F)?\s*$")


class WireCapError(Exception):
    pass


def read(text, name="netlist", nets=()):
    """(subcircuit, ports, {net: farads}) of one extracted netlist, for its
    ports and the inner nets named."""
    cell, ports, totals = None, [], {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        match = SUBCKT.match(stripped)
        if match:
            if cell:
                raise WireCapError(f"{name}: line {number} opens a second subcircuit")
            cell, ports = match.group(1), match.group(2).split()
            totals = {net: 0.0 for net in list(ports) + list(nets)}
            continue
        if not stripped.upper().startswith("C"):
            continue
        wire = WIRE.match(stripped)
        if not wire:
            raise WireCapError(f"{name}: line {number} is not a capacitor of two nets and a value: {stripped!r}")
        value = float(wire.group(4)) * (1e-15 if wire.group(5) else 1.0)
        for net in (wire.group(2), wire.group(3)):
            if net in totals:
                totals[net] += value
    if not cell:
        raise WireCapError(f"{name}: no .subckt line")
    return cell, ports, totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance of each port of an extracted block")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--net", action="append", default=[], help="an inner net to print as well")
    args = parser.parse_args(argv)
    try:
        for path in args.netlists:
            try:
                with open(path) as handle:
                    text = handle.read()
            except OSError as error:
                raise WireCapError(f"cannot read {path}: {error.strerror}")
            cell, ports, totals = read(text, path, args.net)
            for net in ports + [net for net in args.net if net not in ports]:
                print(f"{cell:<8}  {net:<9}  {totals[net] * 1e15:8.2f} fF")
    except WireCapError as error:
        print(f"wirecap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
