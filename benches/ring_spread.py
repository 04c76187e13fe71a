#!/usr/bin/env python3
"""The spread of one band code over the ring bench's 20 supply, temperature and process points
(DR-8), from the values that `signoff run` wrote: max/min of band_code_freq, and the capacitor
ratio times fine ratio that the plan asks for (2.86 times that spread) against what the ring has.

    ring_spread.py build/signoff/vielo      (the run's folder; reads spec/values.csv)
"""
import csv
import sys
from pathlib import Path


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/vielo")
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"ring_spread: no {path}: the sign-off run wrote no values")
    vals = {}
    for row in csv.DictReader(path.open()):
        if row["value"] in ("", None):
            continue
        vals.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    code = vals.get("band_code_freq", {})
    if not code:
        raise SystemExit("ring_spread: no band_code_freq values (the ring bench failed everywhere)")
    lo = min(code, key=code.get)
    hi = max(code, key=code.get)
    spread = code[hi] / code[lo]
    print(f"ring code spread (band 12 at vmid, {len(code)} of 20 points measured): "
          f"{code[lo]:.4f} GHz at {lo} ... {code[hi]:.4f} GHz at {hi}: {spread:.3f}")
    print(f"plan: capacitor ratio x fine ratio >= 2.86 x spread = {2.86 * spread:.2f}")
    f_lo, f_hi = vals.get("range_low", {}), vals.get("range_high", {})
    if f_lo and f_hi:
        ratios = [f_hi[w] / f_lo[w] for w in f_lo if w in f_hi]
        print(f"ring: fastest/slowest over the window, least over the points: {min(ratios):.2f}")


if __name__ == "__main__":
    main()
