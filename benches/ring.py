#!/usr/bin/env python3
"""Ring range, band overlap and duty"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from vielo import measure  # noqa: E402
from vielo import spice  # noqa: E402
from vielo.spice import (BenchError, cpu_seconds, header_lines, log, point_name,  # noqa: E402
                         print_cpu, workdir)
from vielo.ringsweep import SHORT_START_S, ring_sweep  # noqa: E402
from pump import flag_thresholds_v  # noqa: E402
import search  # noqa: E402

BANDS = 32
FAST_BANDS = 8          # swept first, at the short time step; their periods plan the rest
CODE_BAND = 12          # one fixed code at vmid: its spread over the 20 points

# Each state settles for two periods after a band step and is counted for three: that agrees
# with the earlier 18 ns counts within 0.15%, far inside what the rows need.
SETTLE_PERIODS = 2
COUNT_PERIODS = 3
PERIOD_MARGIN = 1.15    # planned periods are this much longer than the expected ones
RAMP_S = 1e-9           # band and vint ramps, excluded from the counts
VINT_SETTLE_S = 10e-9   # a vint step across the window moves the control nodes for about 8 ns

# The time step, not the period, sets the error, because the stages switch within tens of ps
# at every band. 25 ps reads the slow bands up to 0.2% low against 12 ps, which their rows do
# not notice; the fast bands, which hold the largest step and the top of the range, keep 12 ps.
STEP_FAST_S = 12e-12
STEP_SLOW_S = 25e-12
PERIOD_GUESS_S = 1.5e-9     # band 0 before anything is measured; band b is (1 + 0.12 b) times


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


def state_plan(states, periods_s):
    """Segment and settle lengths of each state from its expected period."""
    segments, settles = [], []
    previous_vint = None
    for (_, vint), period in zip(states, periods_s):
        settle = SETTLE_PERIODS * period
        if vint != previous_vint:
            settle = max(settle, VINT_SETTLE_S)
        previous_vint = vint
        settles.append(settle)
        segments.append(settle + COUNT_PERIODS * period + RAMP_S)
    return segments, settles


def planned_sweep(folder, states, periods_s, name, step_s):
    """ring_sweep with lengths planned from the expected periods (times PERIOD_MARGIN); rerun
    once with the measured periods when a state runs slower than planned."""
    planned = [PERIOD_MARGIN * p for p in periods_s]
    for attempt in range(2):
        segments, settles = state_plan(states, planned)
        res, vmid = ring_sweep(folder, [], states, segments, f"{name}{'_again' * attempt}",
                               settles, SHORT_START_S, step_s)
        measured = np.array([1.0 / f for f, _ in res])
        if np.all(measured <= np.array(planned)):
            return res, vmid, SHORT_START_S + sum(segments)
        log(f"{name}: a state ran slower than planned, rerun with the measured periods")
        planned = [PERIOD_MARGIN * max(p, m) for p, m in zip(planned, measured)]
    raise BenchError(f"{name}: states still slower than planned after a rerun")


def main():
    folder = workdir()
    start = time.time()
    # at the point where N = 20 needs band 0, band search's own six counts beside the sweeps:
    # one run of about 20 minutes, ahead of the queue, so that it starts with the range rows
    searching = None
    if point_name() == search.POINT:
        spice.ahead = True
        pool = ThreadPoolExecutor(max_workers=1)
        searching = pool.submit(search.band_search_counts, folder)
    fast = list(range(FAST_BANDS))
    slow = list(range(FAST_BANDS, BANDS))

    # the window in which the logic holds lock: the integral pump's flag thresholds at this
    # point, each band's ends taken there
    vhi_v, vlo_v = flag_thresholds_v(folder, header_lines(folder, (), core=False))
    vhi_v, vlo_v = round(vhi_v, 4), round(vlo_v, 4)
    log(f"flag thresholds: vlo {vlo_v:.4f} V, vhi {vhi_v:.4f} V")
    if not vlo_v < vhi_v:
        raise BenchError(f"flag thresholds out of order: vlo {vlo_v:.4f} V, vhi {vhi_v:.4f} V")

    # fastest bands up the lower edge of the window and back down the upper
    states = [(b, vlo_v) for b in fast] + [(b, vhi_v) for b in reversed(fast)]
    guess = [PERIOD_GUESS_S * (1 + 0.12 * b) for b, _ in states]
    res_fast, vmid_fast, fast_s = planned_sweep(folder, states, guess, "ring_fast", STEP_FAST_S)
    f_fast = {state: f for state, (f, _) in zip(states, res_fast)}
    duty_fast = {state: d for state, (_, d) in zip(states, res_fast)}

    # slower bands, planned from the period of the fast ones extrapolated in band (linear in
    # the band capacitance), then band 12 at vmid
    fits = {}
    for vint in (vlo_v, vhi_v):
        fits[vint] = np.polyfit(fast, [1.0 / f_fast[(b, vint)] for b in fast], 1)
    states = [(b, vlo_v) for b in slow] + [(b, vhi_v) for b in reversed(slow)]
    states.append((CODE_BAND, None))
    expected = [np.polyval(fits[vlo_v if v is None else v], b) for b, v in states]
    res_slow, vmid_slow, slow_s = planned_sweep(folder, states, expected, "ring_slow",
                                                STEP_SLOW_S)
    f_all = dict(f_fast)
    duty_all = dict(duty_fast)
    for state, (f, d) in zip(states, res_slow):
        f_all[state] = f
        duty_all[state] = d
    code_hz = f_all.pop((CODE_BAND, None))
    duty_all.pop((CODE_BAND, None))

    # per-band table
    f_lo = np.array([f_all[(b, vlo_v)] for b in range(BANDS)])
    f_hi = np.array([f_all[(b, vhi_v)] for b in range(BANDS)])
    duty = np.array([[duty_all[(b, vlo_v)], duty_all[(b, vhi_v)]] for b in range(BANDS)])
    print(f"# band  f(vint={vlo_v:.3f} V) GHz  f(vint={vhi_v:.3f} V) GHz  duty lo/hi %",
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

    # duty in every band at both ends of the window: band search can pick any band
    duties = list(duty.ravel())

    print(f"f_lo_ghz = {f_lo[-1] / 1e9:.4f}")
    print(f"f_hi_ghz = {f_hi[0] / 1e9:.4f}")
    print(f"overlap_pct = {overlaps_pct(f_lo, f_hi).min():.2f}")
    print(f"max_step_pct = {steps_pct(f_lo, f_hi).max():.2f}")
    print(f"duty_min_pct = {min(duties):.2f}")
    print(f"duty_max_pct = {max(duties):.2f}")
    print(f"code_ghz = {code_hz / 1e9:.4f}")
    print(f"vlo_v = {vlo_v:.4f}")
    print(f"vhi_v = {vhi_v:.4f}")
    print(f"vmid_v = {(vmid_fast + vmid_slow) / 2:.4f}")
    # the sweeps' own CPU: band search's run, still running, is not yet counted
    print(f"cpu_s_per_ns = {cpu_seconds() / ((fast_s + slow_s) * 1e9):.3f}")
    if searching is not None:
        search.print_band0(searching.result()[0])
    log(f"ring bench: {time.time() - start:.0f} s wall")
    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as exc:
        print(f"ring: {exc}", file=sys.stderr)
        sys.exit(1)
