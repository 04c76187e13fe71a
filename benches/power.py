#!/usr/bin/env python3
"""Loop power bench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from vielo import fit, measure, spice  # noqa: E402
from vielo.spice import (F_REF_HZ, OPTIONS_PLAIN, T_REF_S, BenchError, log, print_cpu,  # noqa: E402
                         workdir)

NDIV = 20
MEASURED_CYCLES = 8


def power_bench(folder):
    ndiv = NDIV
    f0 = ndiv * F_REF_HZ

    # fits and the settling run at N = 20
    params, details = fit.loop_params(folder, (), f0, ndiv)
    band = details["band"]
    log(f"preset band {band}: {params['band_f0_hz'][band] / 1e6:.2f} MHz at vmid, pump codes "
        f"{loop.preset_pump_codes(ndiv, band)}")
    # power needs vint near its lock value, not charge a cycle: default tolerances
    run1, fig1 = loop.settled_run(folder, (), params, band, ndiv, "settle",
                                  details["step"]["t_fb_rise_s"], options=OPTIONS_PLAIN)
    log(f"settling run: {fig1['freq_err_ppm']:.2f} ppm, {fig1['phase_wander_ps']:.2f} ps, "
        f"vint {fig1['vint_v']:.4f} V")

    # whole transistor loop from its end state, in lock
    state = dict(vint_v=fig1["vint_v"], vprop_v=fig1["vprop_v"])
    ic, fb_next, _ = loop.loop_start(folder, (), band, ndiv, state, "warm")
    run = loop.whole_loop_run(folder, (), band, ndiv, ic, fb_next, 0.0, "inlock",
                              vectors="i(vdd) v(vdd)")
    data, t = run["data"], run["data"]["time"]
    t_from = run["ref"][loop.COMPARED_CYCLES - MEASURED_CYCLES]
    t_to = run["ref"][loop.COMPARED_CYCLES]
    sel = (t >= t_from) & (t <= t_to)
    if np.sum(sel) < 100:
        raise BenchError("power: too few time points in the measured cycles")
    watts = -data["v(vdd)"][sel] * data["i(vdd)"][sel]
    power = np.trapezoid(watts, t[sel]) / (t[sel][-1] - t[sel][0])
    freq_err = measure.frequency_error_ppm(run["ck"], t_from, t_to, f0)
    if freq_err > 1000:
        raise BenchError(f"power: loop not in lock at 1.0 GHz ({freq_err:.0f} ppm)")

    print(f"lock_err_ppm = {freq_err:.3f}")
    print(f"power_wander_ps = {np.ptp(run['err'][-MEASURED_CYCLES:]) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"inlock_run_s = {run['elapsed']:.0f}")
    log(f"measured over {MEASURED_CYCLES} cycles, {(t_to - t_from) / T_REF_S:.2f} reference periods")


def main():
    spice.ahead = True
    try:
        power_bench(workdir())
    except (BenchError, measure.MeasurementError) as exc:
        print(f"power: {exc}", file=sys.stderr)
        print_cpu()
        sys.exit(1)
    print_cpu()


if __name__ == "__main__":
    main()
