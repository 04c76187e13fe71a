#!/usr/bin/env python3
"""Ring start-up case file"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff", "sf", "fs")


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


def main():
    parser = argparse.ArgumentParser(description="Ring start-up profiles into a case file")
    parser.add_argument("run", help="the startup bench's run folder (signoff sim --out)")
    parser.add_argument("out", help="the case file to write")
    args = parser.parse_args()

    corners = {}
    for corner in CORNERS:
        path = Path(args.run, "spec", "startup", corner, "startup_profile.txt")
        if not path.is_file():
            sys.exit(f"startup_cases: {path} is missing")
        data = np.loadtxt(path, ndmin=2)
        corners[corner] = {"t_after_en_s": [float(f"{t:.6g}") for t in data[:, 0]],
                           "error": [float(f"{e:.5g}") for e in data[:, 1]]}
        print(f"{corner}: {data.shape[0]} windows, {data[0, 1] * 100:+.2f}% first, "
              f"{data[-1, 1] * 100:+.3f}% last")
    lines = ["{", '"generated": ' + json.dumps(
        "by benches/startup_cases.py from `make startup` (benches/startup.py, the ring with its "
        f"bias from a cold enable, band 12), circuits and layout of {source_tree()}; do not "
        "edit") + ",", '"corners": {']
    for k, (corner, entry) in enumerate(corners.items()):
        lines.append(f'"{corner}": {{"t_after_en_s": {json.dumps(entry["t_after_en_s"])},')
        lines.append(f' "error": {json.dumps(entry["error"])}}}'
                     + ("," if k + 1 < len(corners) else ""))
    lines += ["}", "}"]
    text = "\n".join(lines) + "\n"
    json.loads(text)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
