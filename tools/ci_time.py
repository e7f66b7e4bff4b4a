#!/usr/bin/env python3
"""Sums the ngspice analysis time of every run of one sign-off run folder, bench by bench.

Usage: python3 tools/ci_time.py build/signoff/sram16x16 [more folders]
Each whole-circuit deck prints "Total analysis time (seconds) = N" (rusage time) into its run.log;
the margin decks (snm, wtv) print none, so their runs are counted but carry no time. A run folder is
spec/<bench>/<corner and conditions>/; faults are run under the fault's own folder and listed apart.
A folder with no run.log at all is an error: nothing was measured."""
import pathlib
import re
import sys

TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def bench_times(top):
    """{(group, bench): [runs, runs with a time, seconds]} for one sign-off run folder."""
    out = {}
    logs = sorted(pathlib.Path(top).rglob("run.log"))
    if not logs:
        raise SystemExit(f"ci_time: no run.log under {top}")
    for log in logs:
        parts = log.relative_to(top).parts
        if "spec" not in parts:
            continue
        i = parts.index("spec")
        if i + 1 >= len(parts) - 1:
            continue
        group = "/".join(parts[:i]) or "rows"
        key = (group, parts[i + 1])
        entry = out.setdefault(key, [0, 0, 0.0])
        entry[0] += 1
        found = TIME.findall(log.read_text(errors="replace"))
        if found:
            entry[1] += 1
            entry[2] += sum(float(x) for x in found)
    return out


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    for top in argv[1:]:
        rows = bench_times(top)
        print(f"# {top}: ngspice analysis time by bench (rusage time), one thread a run")
        print(f"{'group':<28} {'bench':<12} {'runs':>5} {'timed':>6} {'CPU s':>9}")
        total = 0.0
        for (group, bench), (runs, timed, sec) in sorted(rows.items()):
            print(f"{group:<28} {bench:<12} {runs:>5} {timed:>6} {sec:>9.0f}")
            total += sec
        print(f"{'total':<28} {'':<12} {'':>5} {'':>6} {total:>9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
