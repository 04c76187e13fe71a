#!/usr/bin/env python3
"""Loop model bench"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from vielo import closure, fit, measure, model, noise, pump_table  # noqa: E402
from vielo.ringsweep import kvdd_hz_per_v  # noqa: E402
from vielo.spice import (F_REF_HZ, BenchError, header_lines, log, point_name,  # noqa: E402
                         print_cpu, run_parallel, vdd, workdir)
from pump import flag_thresholds_v  # noqa: E402

NDIVS = range(10, 21)
START_CASES = ROOT / "tests" / "cases" / "ring_startup.json"
NDIV_JITTER = 16
RIPPLE_PP_V = 10e-3
RIPPLE_SETTLE_CYCLES = 200      # locked model before the ripple starts
RIPPLE_RUN_S = 600e-9           # one ripple period to settle, five measured
TOP_DEVICES = 8


def corner_params(folder):
    """This corner's Params from its block runs: the ring table (fit), pumps, vprop step and
    divider (fit), the ring's signed K_vdd near 800 MHz, the window flags (pump bench). The
    duty table stays the design's: the duty bench owns the buffer.

    The preset band is not measured again on its own, as the loop bench does: the table's gains
    come from vmid +- 0.25 V, and its error at vmid (the divider's input stage in place of the
    divider) moves the lock value of vint by a few mV, which no row of this bench sees."""
    table = fit.ring_table(folder)
    band = fit.preset_band(table, NDIV_JITTER * F_REF_HZ)
    ring = {k: table[k] for k in ("vmid_v", "band_f0_hz", "band_ki", "band_kp", "band_kii")}
    vint = model.lock_vint_v(model.Params(**ring), band, NDIV_JITTER * F_REF_HZ)
    (vhi, vlo), pumps, step, kvdd = run_parallel(
        [lambda: flag_thresholds_v(folder, header_lines(folder, (), core=False)),
         lambda: fit.pump_gains(folder),
         lambda: fit.ring_step_divider(folder, (), band, table["vmid_v"], NDIV_JITTER),
         lambda: kvdd_hz_per_v(folder, (), band, vint)],
        workers=2)
    if not step["count_ok"]:
        raise BenchError(f"divider does not divide by {NDIV_JITTER}: counts {step['counts']}")
    params = model.Params(
        **ring, vdd_v=vdd(), f_ref_hz=F_REF_HZ, tau_ctrl_s=step["tau_ctrl_s"],
        t_div_s=step["t_div_s"], kvdd_hz_per_v=kvdd, vhi_v=vhi, vlo_v=vlo,
        **{k: pumps[k] for k in ("i_unit_int_a", "i_unit_prop_a", "c_i_f", "r_p_ohm", "c_p_f",
                                 "t_reset_s")})
    path = Path(folder) / "params.json"
    params.to_json(path)
    log(f"fit: band {band} near 800 MHz at vint {vint:.3f} V, K_vdd "
        f"{params.kvdd_hz_per_v / 1e6:+.1f} MHz/V, flags {params.vlo_v:.3f} / "
        f"{params.vhi_v:.3f} V, parameters in {path}")
    return params, path


def loop_figures(params, table):
    """Bandwidth, phase margin and |1 - H(10 MHz)| for every N with the band that band search
    picks and the table's reset codes, at the lock value of vint."""
    rows = []
    for ndiv in NDIVS:
        band = model.band_search(params, ndiv)
        icp_i, icp_p = table[(ndiv, pump_table.group_of(band))]
        vint = model.lock_vint_v(params, band, ndiv * params.f_ref_hz)
        rows.append(dict(ndiv=ndiv, band=band, vint=vint,
                         bw=model.bandwidth_hz(params, band, ndiv, icp_i, icp_p),
                         pm=model.phase_margin_deg(params, band, ndiv, icp_i, icp_p),
                         eh=float(model.error_transfer(params, band, ndiv, icp_i, icp_p, 10e6)),
                         codes=(icp_i, icp_p)))
        r = rows[-1]
        log(f"N = {ndiv:2d}: band {band:2d}, vint {vint:.3f} V, codes {icp_i},{icp_p}: "
            f"f_c {r['bw'] / 1e6:.3f} MHz, PM {r['pm']:.1f} deg, |1-H(10 MHz)| {r['eh']:.3f}")
        if not params.vlo_v < vint < params.vhi_v:
            log(f"N = {ndiv}: vint at lock {vint:.3f} V lies outside the flags")
    return rows


def supply_jitter_pp_s(params, band, ndiv, icp_i, icp_p):
    """Peak-to-peak output time error of the locked edge model with a 10 MHz sine of
    RIPPLE_PP_V on the supply: ring edges from the model's phase, less a straight line."""
    loop = model.LoopModel(params)
    vint = model.lock_vint_v(params, band, ndiv * params.f_ref_hz)
    loop.set_state(vint, params.vmid_v, 0.0)
    for _ in range(RIPPLE_SETTLE_CYCLES):
        loop.step(True, False, band, ndiv, icp_i, icp_p, 32)
    loop.ripple_v = RIPPLE_PP_V / 2
    loop.trace = []
    cycles = int(round(RIPPLE_RUN_S * params.f_ref_hz))
    for _ in range(cycles):
        loop.step(True, False, band, ndiv, icp_i, icp_p, 32)
    t = np.concatenate([seg[0] for seg in loop.trace])
    phase = np.concatenate([seg[1] for seg in loop.trace])
    order = np.argsort(t)
    t, phase = t[order], phase[order]
    counts = np.arange(math.ceil(phase[0]), math.floor(phase[-1]) + 1)
    edges = np.interp(counts, phase, t)
    edges = edges[edges > t[0] + 1 / model.F_RIPPLE_HZ]
    deviation, _ = measure.time_deviation_s(edges)
    return float(np.ptp(deviation))


def supply_jitter_linear_pp_s(params, band, ndiv, icp_i, icp_p):
    """2*|1 - H(10 MHz)|*|K_vdd|*(pp/2)/(2*pi*10 MHz*f): the same from the loop's error transfer."""
    f0 = ndiv * params.f_ref_hz
    gain = float(model.error_transfer(params, band, ndiv, icp_i, icp_p, model.F_RIPPLE_HZ))
    return (2 * gain * abs(params.kvdd_hz_per_v) * RIPPLE_PP_V / 2
            / (2 * np.pi * model.F_RIPPLE_HZ * f0))


def main():
    folder = workdir()
    table = pump_table.read_svh()
    log(f"pump codes from {pump_table.SVH.relative_to(ROOT)}")

    # fits at this corner
    params, params_path = corner_params(folder)

    # control-node pole and the fine reach of the 800 MHz band to the window flags
    print(f"ctrl_pole_mhz = {1 / (2 * math.pi * params.tau_ctrl_s) / 1e6:.1f}")
    below, above = fit.fine_reach(folder, params, NDIV_JITTER * F_REF_HZ)
    print(f"reach_below_pct = {below * 100:.2f}")
    print(f"reach_above_pct = {above * 100:.2f}", flush=True)

    # linearised loop at every N
    rows = loop_figures(params, table)
    print(f"bw_min_mhz = {min(r['bw'] for r in rows) / 1e6:.4f}")
    print(f"bw_max_mhz = {max(r['bw'] for r in rows) / 1e6:.4f}")
    print(f"pm_min_deg = {min(r['pm'] for r in rows):.2f}")
    print(f"one_minus_h_10mhz_max = {max(r['eh'] for r in rows):.4f}", flush=True)

    # supply ripple at 800 MHz
    row = rows[NDIV_JITTER - NDIVS[0]]
    band, (icp_i, icp_p) = row["band"], row["codes"]
    ripple = supply_jitter_pp_s(params, band, NDIV_JITTER, icp_i, icp_p)
    linear = supply_jitter_linear_pp_s(params, band, NDIV_JITTER, icp_i, icp_p)
    log(f"supply jitter: edge model {ripple * 1e12:.2f} ps pp (printed), linear "
        f"|1-H|*K_vdd estimate {linear * 1e12:.2f} ps pp")
    print(f"supply_jitter_pp_ps = {ripple * 1e12:.3f}")
    print(f"supply_jitter_linear_pp_ps = {linear * 1e12:.3f}", flush=True)

    # random jitter at 800 MHz
    log("jitter: an estimate from .noise at points of the ring's cycle and its impulse "
        "sensitivity, pump, bias, divider and PFD .noise; the reference is taken as noiseless")
    jitter, devices, ratio, f_hz, s_phi = noise.jitter_estimate(folder, params, band, NDIV_JITTER,
                                                                icp_i, icp_p)
    np.savetxt(Path(folder) / "phase_noise.txt",
               np.column_stack([f_hz] + [s_phi[s] for s in noise.SOURCES]),
               header="f_hz " + " ".join(f"s_phi_{s}_rad2_per_hz" for s in noise.SOURCES))
    print(f"ring_gain_ratio = {ratio:.4f}")
    for source in noise.SOURCES:
        print(f"jitter_{source}_ps = {jitter[source] * 1e12:.3f}")
    log("jitter: divider and PFD from their rest states, a lower bound")
    print(f"jitter_div_pfd_lower_bound_ps = {jitter['div_pfd'] * 1e12:.3f}")
    print(f"jitter_ps = {jitter['total'] * 1e12:.3f}", flush=True)
    filter_paths = noise.ring_resistor_paths(noise.FILTER_NETS)
    filter_ps = noise.device_jitter_s(devices, filter_paths) * 1e12
    print(f"jitter_ring_filter_ps = {filter_ps:.3f}", flush=True)

    # largest devices
    ranked = sorted(devices.items(), key=lambda item: -item[1])
    for source in noise.SOURCES[:-1]:
        top = [f"{name} {j * 1e12:.2f} ps" for (s, name), j in ranked if s == source][:3]
        log(f"jitter_{source} by device: " + ", ".join(top))
    for (source, name), j in ranked[:TOP_DEVICES]:
        log(f"jitter by device: {name} {j * 1e12:.2f} ps ({source})")
    log(f"jitter by device: the ring's filter resistor {filter_ps:.2f} ps "
        f"({len(filter_paths)} segments: {' '.join(filter_paths)})")

    # cold start through the logic, the ring following its start-up after en
    point = point_name()
    log(f"ring start-up at {point} from {START_CASES.relative_to(ROOT)}")
    # a point missing from the case file stops the bench here, not inside cocotb
    model.start_profile_of(START_CASES, point)
    times = closure.lock_times_us(params_path, list(NDIVS), Path(folder) / "closure",
                                  start_profile=(START_CASES, point))
    for ndiv, t_us in times.items():
        log(f"lock time N = {ndiv}: {t_us:.2f} us")
    print(f"lock_time_us = {max(times.values()):.3f}")
    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, model.ModelError, closure.ClosureError,
            ValueError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        sys.exit(1)
