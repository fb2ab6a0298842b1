# ==============================================================================
# cputime.py    CPU time of the sign-off's simulations by bench
# ==============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass, field

# One line a simulation, as GNU time writes it with -f "%U %S %e <folder>".
TIMED = re.compile(r"^(\d+(?:\.\d+)?) (\d+(?:\.\d+)?) (\d+(?:\.\d+)?) (/\S*)$")
FAILED = re.compile(r"^Command (exited with non-zero status \d+|terminated by signal \d+)$")


class CpuTimeError(Exception):
    pass


@dataclass
class Bench:
    name: str
    runs: int = 0
    cpu_s: float = 0.0
    longest_s: float = 0.0
    longest_run: str = ""
    failed: list = field(default_factory=list)


def bench_of(folder):
    """(bench, run) of a run folder .../spec/BENCH/RUN, or a folder below it,
    with the fault's name for a run in a planted fault's copy, which signoff
    runs in .../faults/NAME/run/spec."""
    parts = [part for part in folder.split("/") if part]
    if "spec" not in parts:
        raise CpuTimeError(f"{folder} is not a bench's run folder (no spec/ in it)")
    index = len(parts) - 1 - parts[::-1].index("spec")
    if len(parts) < index + 3:
        raise CpuTimeError(f"{folder} is not a bench's run folder (spec/BENCH/RUN)")
    bench, run = parts[index + 1], "/".join(parts[index + 2:])
    if index >= 3 and parts[index - 3] == "faults" and parts[index - 1] == "run":
        bench = f"{bench} (fault {parts[index - 2]})"
    return bench, run


def read_log(text):
    """Benches in order of first run, from the lines of the timing log."""
    benches = {}
    pending_failure = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        failure = FAILED.match(line)
        if failure:
            pending_failure = failure.group(1)
            continue
        timed = TIMED.match(line)
        if not timed:
            raise CpuTimeError(f"line {number} is not a timing line: {line!r}")
        user, system = float(timed.group(1)), float(timed.group(2))
        name, run = bench_of(timed.group(4))
        bench = benches.setdefault(name, Bench(name))
        cpu = user + system
        bench.runs += 1
        bench.cpu_s += cpu
        if cpu > bench.longest_s:
            bench.longest_s, bench.longest_run = cpu, run
        if pending_failure:
            bench.failed.append(f"{run}: {pending_failure}")
            pending_failure = None
    if pending_failure:
        raise CpuTimeError("the log ends on a failure line with no timing line after it")
    if not benches:
        raise CpuTimeError("the log holds no timed simulation")
    return list(benches.values())


def table(benches, total_s=None):
    """reStructuredText table, largest CPU first, in minutes."""
    rows = sorted(benches, key=lambda bench: -bench.cpu_s)
    simulated = sum(bench.cpu_s for bench in rows)
    lines = [("Bench", "Runs", "CPU (min)", "Share", "Longest run (s)")]
    for bench in rows:
        lines.append((bench.name, str(bench.runs), f"{bench.cpu_s / 60:.1f}",
                      f"{100 * bench.cpu_s / simulated:.0f} %",
                      f"{bench.longest_s:.0f} ({bench.longest_run})"))
    lines.append(("All simulations", str(sum(bench.runs for bench in rows)),
                  f"{simulated / 60:.1f}", "100 %", ""))
    if total_s is not None:
        if total_s < simulated:
            raise CpuTimeError(f"the total of {total_s:.0f} s is less than the "
                               f"simulations' {simulated:.0f} s")
        lines.append(("Sign-off in all", "", f"{total_s / 60:.1f}", "", ""))
    widths = [max(len(line[column]) for line in lines) for column in range(5)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(lines[0], widths)).rstrip(), rule]
    for line in lines[1:]:
        out.append("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())
    out.append(rule)
    for bench in rows:
        for failure in bench.failed:
            out.append(f"\nA run of {bench.name} failed, {failure}.")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of the sign-off's simulations by bench")
    parser.add_argument("log", help="timing log, one line a simulation")
    parser.add_argument("--total-s", type=float,
                        help="user and system CPU of the whole sign-off, for the last line")
    args = parser.parse_args(argv)
    try:
        if not os.path.isfile(args.log):
            raise CpuTimeError(f"{args.log} does not exist")
        with open(args.log) as handle:
            print(table(read_log(handle.read()), args.total_s), end="")
    except CpuTimeError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
