#!/usr/bin/env python3
"""Ring start-up case file"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# the five corners at their own supply and temperature, and the range rows' point where band
# search needs band 0 for N = 20 (slow transistors, resistors and capacitors high, cold, low
# supply)
POINTS = ("tt 27 C 1.8 V", "ss 125 C 1.71 V", "ff -40 C 1.89 V", "sf -40 C 1.71 V",
          "fs 125 C 1.89 V", "ss -40 C 1.71 V")


def git(*args):
    try:
        return subprocess.run(["git", *args], cwd=ROOT, check=True, capture_output=True,
                              text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None


def source_tree():
    """The commit whose circuits and layout the runs simulated, and whether they differed."""
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--", "circuits", "layout")
    if changed is None:
        return f"commit {head} (working tree not read)"
    return f"commit {head}" + (" with changed circuits or layout" if changed else "")


def read_profiles(runs):
    """Every start-up profile under the run folders, by the point that its header names."""
    found = {}
    for run in runs:
        for path in sorted(Path(run).glob("spec/startup/*/startup_profile.txt")):
            header = path.read_text().splitlines()[0]
            if not header.startswith("# point ") or ";" not in header:
                sys.exit(f"startup_cases: {path} names no point")
            point = header[len("# point "):].split(";")[0].strip()
            if point in found:
                sys.exit(f"startup_cases: {point} twice ({found[point]} and {path})")
            found[point] = path
    return found


def main():
    parser = argparse.ArgumentParser(description="Ring start-up profiles into a case file")
    parser.add_argument("out", help="the case file to write")
    parser.add_argument("runs", nargs="+", help="the startup bench's run folders (signoff sim --out)")
    args = parser.parse_args()

    found = read_profiles(args.runs)
    missing = [point for point in POINTS if point not in found]
    if missing:
        sys.exit(f"startup_cases: no profile at {', '.join(missing)}")
    points = {}
    for point in POINTS:
        data = np.loadtxt(found[point], ndmin=2)
        points[point] = {"t_after_en_s": [float(f"{t:.6g}") for t in data[:, 0]],
                         "error": [float(f"{e:.5g}") for e in data[:, 1]]}
        print(f"{point}: {data.shape[0]} windows, {data[0, 1] * 100:+.2f}% first, "
              f"{data[-1, 1] * 100:+.3f}% last")
    lines = ["{", '"generated": ' + json.dumps(
        "by benches/startup_cases.py from `make startup` (benches/startup.py: band 12, the ring "
        "with its bias from a cold enable against the same ring read from its operating point "
        f"as the band table reads it), circuits and layout of {source_tree()}; do not edit") + ",",
        '"points": {']
    for k, (point, entry) in enumerate(points.items()):
        lines.append(f'"{point}": {{"t_after_en_s": {json.dumps(entry["t_after_en_s"])},')
        lines.append(f' "error": {json.dumps(entry["error"])}}}'
                     + ("," if k + 1 < len(points) else ""))
    lines += ["}", "}"]
    text = "\n".join(lines) + "\n"
    json.loads(text)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
