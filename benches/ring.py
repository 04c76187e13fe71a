#!/usr/bin/env python3
"""Ring range, band overlap and duty"""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import measure  # noqa: E402
from vielo.spice import (VINT_HI_V, VINT_LO_V, BenchError, cpu_seconds, log,  # noqa: E402
                         print_cpu, workdir)
from vielo.ringsweep import START_S, band_at_vmid_hz, ring_sweep  # noqa: E402

BANDS = 32
SEGMENT_S = 28e-9       # 10 ns to settle after a band or vint change, then 18 ns counted
SETTLE_S = 10e-9
CODE_BAND = 12          # one fixed code at vmid: its spread over the 20 points


def overlaps_pct(f_lo, f_hi):
    """Overlap of each adjacent pair (band b faster, b + 1 slower) as a share of the narrower span."""
    out = []
    for b in range(len(f_lo) - 1):
        narrow = min(f_hi[b] - f_lo[b], f_hi[b + 1] - f_lo[b + 1])
        out.append(100.0 * (f_hi[b + 1] - f_lo[b]) / narrow)
    return np.array(out)


def steps_pct(f_lo, f_hi):
    """Frequency step between adjacent bands at the centre of the vint window."""
    mids = np.sqrt(f_lo * f_hi)
    return 100.0 * (mids[:-1] / mids[1:] - 1.0)


def main():
    folder = workdir()
    start = time.time()

    # every band at both edges of the vint window
    states = [(b, v) for b in range(BANDS) for v in (VINT_LO_V, VINT_HI_V)]
    res, vmid = ring_sweep(folder, [], states, SEGMENT_S, "ring_bands", SETTLE_S, START_S)
    f_lo = np.array([res[2 * b][0] for b in range(BANDS)])
    f_hi = np.array([res[2 * b + 1][0] for b in range(BANDS)])
    duty = np.array([[res[2 * b][1], res[2 * b + 1][1]] for b in range(BANDS)])
    print(f"# band  f(vint={VINT_LO_V:.2f} V) GHz  f(vint={VINT_HI_V:.2f} V) GHz  duty lo/hi %",
          flush=True)
    for b in range(BANDS):
        print(f"# {b:4d}  {f_lo[b] / 1e9:8.4f}  {f_hi[b] / 1e9:8.4f}  "
              f"{duty[b, 0]:5.1f} {duty[b, 1]:5.1f}", flush=True)
    np.savetxt(Path(folder) / "bands.txt", np.column_stack([np.arange(BANDS), f_lo, f_hi, duty]),
               header="band f_vint_lo_hz f_vint_hi_hz duty_lo_pct duty_hi_pct",
               fmt=["%d", "%.6e", "%.6e", "%.3f", "%.3f"])

    # a dead V-to-I or a false operating point
    span = f_hi / f_lo - 1.0
    if np.any(span < 0.05):
        b = int(np.argmin(span))
        raise BenchError(f"vint does not tune band {b}: {100 * span[b]:.1f}% over the window")
    if np.any(np.diff(f_lo) >= 0) or np.any(np.diff(f_hi) >= 0):
        raise BenchError("bands are not monotonic (band 0 must be the fastest)")

    # duty at the states nearest 0.5 and 1.0 GHz
    flat = [(f, d) for f, d in res]
    duties = [min(flat, key=lambda fd: abs(fd[0] - f_target))[1] for f_target in (0.5e9, 1.0e9)]

    code_hz = band_at_vmid_hz(folder, [], CODE_BAND, "code")
    print(f"f_lo_ghz = {f_lo[-1] / 1e9:.4f}")
    print(f"f_hi_ghz = {f_hi[0] / 1e9:.4f}")
    print(f"overlap_pct = {overlaps_pct(f_lo, f_hi).min():.2f}")
    print(f"max_step_pct = {steps_pct(f_lo, f_hi).max():.2f}")
    print(f"duty_min_pct = {min(duties):.2f}")
    print(f"duty_max_pct = {max(duties):.2f}")
    print(f"code_ghz = {code_hz / 1e9:.4f}")
    print(f"vmid_v = {vmid:.4f}")
    simulated_ns = (len(states) * SEGMENT_S + START_S + 60e-9) * 1e9
    print(f"cpu_s_per_ns = {cpu_seconds() / simulated_ns:.3f}")
    log(f"ring bench: {time.time() - start:.0f} s wall")
    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as exc:
        print(f"ring: {exc}", file=sys.stderr)
        sys.exit(1)
