# ==============================================================================
# merge.py    Parallel fingers of an extraction merged into devices
# ==============================================================================
"""python3 layout/merge.py IN.spice OUT.spice

Magic writes every finger of la_core as its own transistor, about 450 of them,
which made the macro's transient benches over four times slower than the
schematic. Fingers that share their gate, bulk, model, length and finger width,
and whose source and drain join the same two nets in either order, are written
as one device with nf fingers and the summed width and junction geometry.
Every capacitor, resistor and connection is kept as Magic wrote it.
"""

import re
import sys
from collections import OrderedDict

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merge(lines):
    """Return the netlist lines with parallel fingers merged."""
    groups = OrderedDict()
    output = []
    devices = 0
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = {key: number(value) for key, value in PARAMETER.findall(rest)}
        if not {"w", "l", "ad", "as", "pd", "ps"} <= set(values) or "nf" in values or "m" in values:
            raise MergeError(f"{name} does not give exactly w, l, ad, as, pd and ps")
        devices += 1

        # source and drain in a fixed order, so that mirrored fingers meet
        first, second = sorted((drain, source))
        if first == drain:
            near, far = (values["ad"], values["pd"]), (values["as"], values["ps"])
        else:
            near, far = (values["as"], values["ps"]), (values["ad"], values["pd"])
        key = (model, gate, bulk, first, second, values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "near": [0.0, 0.0], "far": [0.0, 0.0]}
            output.append(key)
        group = groups[key]
        group["count"] += 1
        group["near"] = [group["near"][0] + near[0], group["near"][1] + near[1]]
        group["far"] = [group["far"][0] + far[0], group["far"][1] + far[1]]

    if devices == 0:
        raise MergeError("the netlist holds no transistor")
    result = []
    for item in output:
        if isinstance(item, str):
            result.append(item)
            continue
        model, gate, bulk, first, second, length, width = item
        group = groups[item]
        count = group["count"]
        result.append(
            f"{group['name']} {first} {gate} {second} {bulk} {model} "
            f"w={width * count:.6g} l={length:.6g} nf={count} "
            f"ad={group['near'][0]:.6g} pd={group['near'][1]:.6g} "
            f"as={group['far'][0]:.6g} ps={group['far'][1]:.6g}\n")
    return result, devices, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    source, target = argv
    try:
        with open(source) as handle:
            lines = handle.readlines()
        merged, devices, kept = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* Written by layout/merge.py from {source}: {devices} fingers as {kept} devices\n")
        handle.writelines(merged)
    print(f"merge: {devices} fingers as {kept} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
