#!/usr/bin/env python3
"""Ring tuning curves"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import measure  # noqa: E402
from vielo.spice import VINT_HI_V, VINT_LO_V, BenchError, print_cpu, workdir  # noqa: E402
from vielo.ringsweep import START_S, ring_sweep  # noqa: E402

BANDS = list(range(0, 32, 4)) + [31]
VINT_STEP_V = 0.1


def main():
    folder = workdir()

    # frequency against vint for every fourth band
    vints = np.round(np.arange(VINT_LO_V, VINT_HI_V + 1e-9, VINT_STEP_V), 3)
    states = [(b, float(v)) for b in BANDS for v in vints]
    res, vmid = ring_sweep(folder, [], states, 40e-9, "tuning", 20e-9, START_S)
    rows = [(b, v, f, d) for (b, v), (f, d) in zip(states, res)]
    np.savetxt(Path(folder) / "tuning.txt", np.array(rows),
               header="band vint_v f_hz duty_pct", fmt=["%d", "%.3f", "%.6e", "%.3f"])
    for b in BANDS:
        freqs = [f for band, _, f, _ in rows if band == b]
        print(f"# band {b:2d}: " + " ".join(f"{f / 1e9:.3f}" for f in freqs) + " GHz", flush=True)

    # gains at the window's centre, from the band nearest 800 MHz
    centre = [(b, np.interp(0.85, vints, [f for band, _, f, _ in rows if band == b])) for b in BANDS]
    band, f_centre = min(centre, key=lambda bf: abs(bf[1] - 800e6))
    freqs = np.array([f for b, _, f, _ in rows if b == band])
    k_int = np.gradient(freqs, vints)
    print(f"tuning_points = {len(rows)}")
    print(f"k_int_mhz_per_v = {np.interp(0.85, vints, k_int) * 800e6 / f_centre / 1e6:.1f}")
    print(f"fine_span_pct = {100 * (freqs[-1] / freqs[0] - 1):.2f}")
    print(f"vmid_v = {vmid:.4f}")
    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as exc:
        print(f"tuning: {exc}", file=sys.stderr)
        sys.exit(1)
