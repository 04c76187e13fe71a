#!/usr/bin/env python3
"""CPU time by bench of a sign-off run, from the `cpu_s` line that every command bench prints."""

import re
import sys
from collections import defaultdict
from pathlib import Path


def cpu_by_bench_s(run):
    """{bench: (runs, total CPU seconds, largest single run)} from RUN/spec/BENCH/*/command.log."""
    totals = defaultdict(lambda: [0, 0.0, 0.0])
    for log in sorted(Path(run, "spec").glob("*/**/command.log")):
        bench = log.relative_to(Path(run, "spec")).parts[0]
        found = re.findall(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", log.read_text(errors="replace"), re.M)
        entry = totals[bench]
        entry[0] += 1
        if found:
            seconds = float(found[-1])
            entry[1] += seconds
            entry[2] = max(entry[2], seconds)
    return totals


def main():
    for run in sys.argv[1:] or ["build/signoff/vielo"]:
        totals = cpu_by_bench_s(run)
        if not totals:
            raise SystemExit(f"cpu_report: no bench logs under {run}/spec")
        print(f"CPU time by bench, {run} (runs, total, largest run):")
        for bench, (runs, total, largest) in sorted(totals.items(), key=lambda kv: -kv[1][1]):
            print(f"  {bench:12s} {runs:4d} runs  {total / 60:7.1f} core-min  {largest / 60:6.1f} min")
        print(f"  {'all':12s} {sum(t[0] for t in totals.values()):4d} runs  "
              f"{sum(t[1] for t in totals.values()) / 60:7.1f} core-min")


if __name__ == "__main__":
    main()
