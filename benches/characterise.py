#!/usr/bin/env python3
"""VIELO characterisation: the command bench behind the loop, power, ring and kvdd rows.

    characterise.py --loop     whole transistor loop at 800 MHz (N = 16) from preset codes with
                               the first reference edge 2 ns late: freq_err_ppm, phase_wander_ps,
                               spur_dbc, settle_us, vint_v, vprop_v, vprop_offset_mv,
                               phase_offset_ps, preset_band, loop_run_s (ngspice seconds)
    characterise.py --power    whole loop locked at 1.0 GHz (N = 20), buffer into 0.5 pF: power_mw
    characterise.py --ring     ring with its bias, all 32 bands at both edges of the vint window:
                               f_lo_ghz, f_hi_ghz, overlap_pct, max_step_pct, duty_min_pct,
                               duty_max_pct, code_ghz, and the per-band table
    characterise.py --tuning   frequency against vint for every fourth band (datasheet plot)
    characterise.py --kvdd     ring supply sensitivity at 10 MHz, pumps attached and idle, against
                               vint and vprop on ideal sources (review case R2-1)
    --behavioural a,b,...      swap the named blocks (or "all") for circuits/behavioural/ ones

It runs under signoff (`signoff sim signoff/vielo.toml loop --corner tt`), which sets
SIGNOFF_HEADER (models, temperature, supply), SIGNOFF_NETLIST (the blocks), SIGNOFF_DIR and
SIGNOFF_VDD. Every deck is written to and run in SIGNOFF_DIR; nothing is shared between benches
and nothing is cached. A failed ngspice run, a truncated waveform or a figure that cannot be
measured ends the bench with a non-zero exit.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import measure  # noqa: E402
from vielo.spice import (BLOCKS, F_REF_HZ, LOAD_F, T_REF_S, VINT_HI_V, VINT_LO_V,  # noqa: E402
                         BenchError, code_sources, header_lines, log, run_deck)
from vielo.spice import CONTROL as _CONTROL  # noqa: E402
from vielo.ringsweep import band_at_vmid_hz, preset_band, ring_sweep  # noqa: E402

CONTROL = _CONTROL.replace('{options}', '.options method=trap klu bypass=1 vntol=1e-5')

CI_CODE = 3        # integral pump (3+1)*5 uA = 20 uA: f_z ~ 0.3 MHz with C_I = 10 pF
CP_CODE = 9        # proportional pump (9+1)*5 uA = 50 uA into R_P = 10 k: f_c ~ 2.45 MHz
DUTY_CODE = 32     # mid code of the output buffer's duty trim
STEP_S = 2e-9      # the phase step: first reference edge this late





# ---------------------------------------------------------------- netlists and runs


















# ---------------------------------------------------------------- ring with its bias
















def ring_bench(workdir, behavioural):
    """Range, overlap, step and duty of the ring with its bias at this corner's point."""
    seg = 36e-9     # 15 ns to settle after a band or vint change, then 20 ns (6+ periods) counted
    states = [(b, v) for b in range(32) for v in (VINT_LO_V, VINT_HI_V)]
    res, vmid = ring_sweep(workdir, behavioural, states, seg, "ring_bands", 15e-9)
    f_lo = np.array([res[2 * b][0] for b in range(32)])
    f_hi = np.array([res[2 * b + 1][0] for b in range(32)])
    duty = np.array([[res[2 * b][1], res[2 * b + 1][1]] for b in range(32)])
    print("# band  f(vint=0.40 V) GHz  f(vint=1.30 V) GHz  duty lo/hi %", flush=True)
    for b in range(32):
        print(f"# {b:4d}  {f_lo[b] / 1e9:8.4f}  {f_hi[b] / 1e9:8.4f}  "
              f"{duty[b, 0]:5.1f} {duty[b, 1]:5.1f}", flush=True)
    np.savetxt(Path(workdir) / "bands.txt",
               np.column_stack([np.arange(32), f_lo, f_hi, duty]),
               header="band f_vint_0.40V_hz f_vint_1.30V_hz duty_lo_pct duty_hi_pct",
               fmt=["%d", "%.6e", "%.6e", "%.3f", "%.3f"])
    span = f_hi / f_lo - 1.0
    if np.any(span < 0.05):
        b = int(np.argmin(span))
        raise BenchError(f"vint does not tune band {b}: {100 * span[b]:.1f}% over the window "
                         "(a dead V-to-I or a false operating point)")
    if np.any(np.diff(f_lo) >= 0) or np.any(np.diff(f_hi) >= 0):
        raise BenchError("bands are not monotonic (band 0 must be the fastest)")
    overlaps = []
    for b in range(31):              # band b (faster) against band b+1 (slower)
        top_slow, bot_fast = f_hi[b + 1], f_lo[b]
        narrow = min(f_hi[b] - f_lo[b], f_hi[b + 1] - f_lo[b + 1])
        overlaps.append(100.0 * (top_slow - bot_fast) / narrow)
    mids = np.sqrt(f_lo * f_hi)
    steps = 100.0 * (mids[:-1] / mids[1:] - 1.0)
    # duty at the states nearest 0.5 and 1.0 GHz (architecture: within +-4% at ck_ring)
    flat = [(res[k][0], res[k][1]) for k in range(len(res))]
    duties = [min(flat, key=lambda fd: abs(fd[0] - ft))[1] for ft in (0.5e9, 1.0e9)]
    # one fixed code at vmid, for the spread of a code across the 20 points (DR-8)
    code_hz = band_at_vmid_hz(workdir, behavioural, 12, "code")
    print(f"f_lo_ghz = {f_lo[31] / 1e9:.4f}")
    print(f"f_hi_ghz = {f_hi[0] / 1e9:.4f}")
    print(f"overlap_pct = {min(overlaps):.2f}")
    print(f"max_step_pct = {max(steps):.2f}")
    print(f"duty_min_pct = {min(duties):.2f}")
    print(f"duty_max_pct = {max(duties):.2f}")
    print(f"code_ghz = {code_hz / 1e9:.4f}")
    print(f"vmid_v = {vmid:.4f}")


# ---------------------------------------------------------------- the whole loop

def loop_deck(title, workdir, behavioural, band, ndiv, t_pre_end, t_ref0, t_stop):
    """The whole loop: pre held until t_pre_end, reference from t_ref0, 0.5 pF on ck.

    Time step at most T/50 of the output (the plan's figure for frequency). The plan's T/200
    in the spur window is not used: ngspice can force it only by breakpoints, after each of
    which it restarts at a tenth of the gap; a whole-loop run with a T/200 breakpoint train in
    its last microsecond had not finished after 27 min (docs/failures.md).
    """
    pre = (f"PWL(0 {{vdd}} {t_pre_end:.6g} {{vdd}} {t_pre_end + 20e-12:.6g} 0)"
           if t_pre_end is not None else "{vdd}")
    return (
        f"{title}\n" + header_lines(workdir, behavioural)
        + "Vdd vdd 0 {vdd}\n"
        + f"Vref ref 0 PULSE(0 {{vdd}} {t_ref0:.6g} 50p 50p {T_REF_S / 2 - 50e-12:.6g} "
          f"{T_REF_S:.6g})\n"
        + f"Vpre pre 0 {pre}\n"
        + "Ven en 0 {vdd}\n"
        + code_sources("b", band, 5) + code_sources("n", ndiv, 5)
        + code_sources("ci", CI_CODE, 4) + code_sources("cp", CP_CODE, 4)
        + code_sources("d", DUTY_CODE, 6)
        + "Xc ref pre en b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 ci0 ci1 ci2 ci3 cp0 cp1 cp2 cp3\n"
        + "+ d0 d1 d2 d3 d4 d5 ck fb dd vhi vlo vdd 0 vielo_core\n"
        + f"Cl ck 0 {LOAD_F}\n"
        + ("" if "ring" in behavioural else
           "* start the ring from its node x3 held low, not from its symmetric DC point\n"
           ".ic v(xc.xring.x3)=0\n")
        + f".tran 10p {t_stop:.6g} 0 {1 / (ndiv * F_REF_HZ * 50):.4g}\n"
    )


def first_fb_edge_after(workdir, behavioural, band, ndiv, t_after):
    """Short run with pre held: the first rising fb edge after t_after."""
    t_stop = t_after + 3 * ndiv * 1.5e-9 + 5e-9
    deck = (loop_deck("VIELO loop, pre held: feedback phase", workdir, behavioural, band, ndiv,
                      None, 10.0, t_stop)
            + CONTROL.format(raw="prephase.raw", vectors="v(fb)"))
    data, _ = run_deck(workdir, "prephase", deck, t_stop)
    vdd = float(os.environ["SIGNOFF_VDD"])
    edges = measure.edge_times(data["time"], data["v(fb)"], vdd / 2, "rise")
    edges = edges[edges > t_after]
    if edges.size == 0:
        raise BenchError("no feedback edge in the pre-phase run (divider or ring dead)")
    return float(edges[0])


def whole_loop(workdir, behavioural, ndiv, f_target_hz, t_lock_s, step_s, name):
    """Band preset, then the whole loop from pre release; returns waveforms and timing."""
    band, f_band = preset_band(workdir, behavioural, f_target_hz)
    log(f"preset band {band}: {f_band / 1e6:.2f} MHz at vmid")
    t_fb = first_fb_edge_after(workdir, behavioural, band, ndiv, 60e-9)
    t_ref0 = t_fb + step_s
    t_release = t_fb - 5e-9
    n_cycles = int(round(t_lock_s / T_REF_S))
    t_stop = t_ref0 + (n_cycles - 0.5) * T_REF_S
    deck = (loop_deck(f"VIELO whole loop, N = {ndiv}", workdir, behavioural, band, ndiv,
                      t_release, t_ref0, t_stop)
            + CONTROL.format(raw=f"{name}.raw",
                             vectors="v(ref) v(fb) v(ck) v(xc.vint) v(xc.vprop) v(xc.vmid) "
                                     "i(vdd) v(vdd)"))
    data, elapsed = run_deck(workdir, name, deck, t_stop)
    return data, dict(band=band, f_band=f_band, t_ref0=t_ref0, t_stop=t_stop,
                      t_fb=t_fb, elapsed=elapsed)


def tuning_bench(workdir, behavioural):
    """Tuning curves for the datasheet: frequency against vint for every fourth band."""
    vints = np.round(np.arange(VINT_LO_V, VINT_HI_V + 1e-9, 0.1), 3)
    bands = list(range(0, 32, 4)) + [31]
    states = [(b, float(v)) for b in bands for v in vints]
    res, vmid = ring_sweep(workdir, behavioural, states, 40e-9, "tuning", 20e-9)
    rows = [(b, v, f, d) for (b, v), (f, d) in zip(states, res)]
    np.savetxt(Path(workdir) / "tuning.txt", np.array(rows),
               header="band vint_v f_hz duty_pct", fmt=["%d", "%.3f", "%.6e", "%.3f"])
    for b in bands:
        fs = [f for bb, _, f, _ in rows if bb == b]
        print(f"# band {b:2d}: " + " ".join(f"{f / 1e9:.3f}" for f in fs) + " GHz")
    print(f"tuning_points = {len(rows)}")
    print(f"vmid_v = {vmid:.4f}")


def kvdd_deck(workdir, behavioural, band, attached, amp_v, t_stop):
    """Ring and bias (and, attached, both pumps idle) with a 10 MHz sine on the whole supply."""
    if attached:
        inputs = ("* both pumps attached and idle: vprop through the real R_P, C_P to the bias's vmid,\n"
                  "* vint on the real C_I (its DC value is vmid, left there by pre before t = 0)\n"
                  "Vz z 0 0\nVprel prel 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)\n"
                  "Xcpi z vdd z vdd ib_cpi prel vmid"
                  + "".join(f" c{k}" for k in range(4)) + " vint vhi vlo vdd 0 cp_int\n"
                  "Xcpp z vdd z vdd ib_cpp prel vmid"
                  + "".join(f" p{k}" for k in range(4)) + " vprop vdd 0 cp_prop\n"
                  + code_sources("c", CI_CODE, 4) + code_sources("p", CP_CODE, 4))
    else:
        inputs = ("* vint and vprop on ideal sources at vmid's DC value (the bench the plan first had)\n"
                  "Vint vint 0 {vmid_dc}\nVprop vprop 0 {vmid_dc}\n"
                  "XD1 ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
                  "XD2 ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n")
    vdd = float(os.environ["SIGNOFF_VDD"])
    return (f"VIELO supply sensitivity at 10 MHz, pumps {'attached' if attached else 'replaced'}\n"
            + header_lines(workdir, behavioural)
            + f"Vdd vdd 0 SIN({{vdd}} {amp_v} 10e6 50n)\n"
            + "Ven en 0 {vdd}\n"
            + "Xbias en ib_cpi ib_cpp ib_ring ib_dd vmid vdd 0 bias\n"
            + "XD3 ib_dd ib_dd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
            + inputs.replace("{vmid_dc}", f"{vdd / 2:.4f}")
            + "Xring vint vprop ib_ring en b0 b1 b2 b3 b4 ck_ring vdd 0 ring\n"
            + "Cload ck_ring 0 15f\n"
            + code_sources("b", band, 5)
            + ".ic v(xring.x3)=0\n"
            + f".tran 10p {t_stop:.6g} 0 25p\n")


def kvdd_bench(workdir, behavioural):
    """Supply sensitivity of the ring at 10 MHz near 800 MHz: with both pumps attached and idle
    (review case R2-1) and with vint and vprop on ideal sources, for comparison."""
    band, _ = preset_band(workdir, behavioural, 16 * F_REF_HZ)
    amp = 0.025                   # 50 mV pp: well inside the linear range, above numeric noise
    t_stop = 50e-9 + 4 * 100e-9
    out = {}
    for attached in (True, False):
        name = "kvdd_pumps" if attached else "kvdd_ideal"
        data, _ = run_deck(workdir, name, kvdd_deck(workdir, behavioural, band, attached, amp,
                                                    t_stop)
                           + CONTROL.format(raw=f"{name}.raw", vectors="v(ck_ring) v(vmid) v(vprop)"),
                           t_stop)
        vdd = float(os.environ["SIGNOFF_VDD"])
        rises = measure.edge_times(data["time"], data["v(ck_ring)"], vdd / 2, "rise")
        rises = rises[rises > 50e-9 + 100e-9]          # one ripple period to settle
        per = np.diff(rises)
        tm = 0.5 * (rises[1:] + rises[:-1])
        basis = np.column_stack([np.sin(2 * np.pi * 10e6 * (tm - 50e-9)),
                                 np.cos(2 * np.pi * 10e6 * (tm - 50e-9)), np.ones_like(tm)])
        coef, *_ = np.linalg.lstsq(basis, 1.0 / per, rcond=None)
        k = np.hypot(coef[0], coef[1]) / amp
        sign = np.sign(coef[0]) if abs(coef[0]) > abs(coef[1]) else np.sign(coef[1])
        out[attached] = (k, coef[2], np.degrees(np.arctan2(coef[1], coef[0])))
        log(f"{name}: band {band}, f = {coef[2] / 1e6:.1f} MHz, |K_vdd| = {k / 1e6:.1f} MHz/V, "
            f"phase {out[attached][2]:.0f} deg (0: in phase with vdd), sign {sign:+.0f}")
    print(f"kvdd_pumps_mhz_per_v = {out[True][0] / 1e6:.2f}")
    print(f"kvdd_ideal_mhz_per_v = {out[False][0] / 1e6:.2f}")
    print(f"kvdd_phase_pumps_deg = {out[True][2]:.1f}")
    print(f"kvdd_phase_ideal_deg = {out[False][2]:.1f}")
    print(f"kvdd_f_mhz = {out[True][1] / 1e6:.2f}")


def loop_edges(data):
    """Time axis and the rising edges of ref, fb and ck (0.5 pF output) at vdd/2."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    t = data["time"]
    return (t, *(measure.edge_times(t, data[f"v({n})"], vdd / 2, "rise")
                 for n in ("ref", "fb", "ck")))


def loop_bench(workdir, behavioural):
    ndiv = 16
    f0 = ndiv * F_REF_HZ
    data, info = whole_loop(workdir, behavioural, ndiv, f0, 3.6e-6, STEP_S, "loop")
    t, ref, fb, ck = loop_edges(data)
    t_end = ref[-1]
    last20 = (t_end - 20 * T_REF_S, t_end)
    freq_err = measure.frequency_error_ppm(ck, *last20, f0)
    wander = measure.phase_wander_ps(ref, fb, 20)
    spur = measure.spur_dbc(ck, f0, F_REF_HZ, t_end - 50 * T_REF_S, t_end)
    _, err = measure.phase_error_s(ref, fb)
    try:        # a figure for the log and the plots; no row reads it
        settle = measure.settling_time_s(ref, fb, info["t_ref0"], 20e-12)
    except measure.MeasurementError as exc:
        settle = None
        log(f"settle: {exc} (within 20 ps of the final mean): not printed")
    sel = (t >= last20[0]) & (t <= last20[1])
    vint = float(np.mean(data["v(xc.vint)"][sel]))
    vprop = float(np.mean(data["v(xc.vprop)"][sel]))
    vmid = float(np.mean(data["v(xc.vmid)"][sel]))
    np.savetxt(Path(workdir) / "phase_error.txt",
               np.column_stack([ref, err]), header="ref_edge_s phase_error_s")
    print(f"# preset band {info['band']} ({info['f_band'] / 1e6:.2f} MHz at vmid), "
          f"first phase error {err[0] * 1e12:.0f} ps, whole-loop ngspice {info['elapsed']:.0f} s")
    print(f"freq_err_ppm = {freq_err:.3f}")
    print(f"phase_wander_ps = {wander:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    if settle is not None:
        print(f"settle_us = {settle * 1e6:.3f}")
    print(f"vint_v = {vint:.4f}")
    print(f"vprop_v = {vprop:.4f}")
    print(f"vprop_offset_mv = {(vprop - vmid) * 1e3:.2f}")
    print(f"phase_offset_ps = {np.mean(err[-20:]) * 1e12:.2f}")
    print(f"preset_band = {info['band']}")
    print(f"loop_run_s = {info['elapsed']:.0f}")


def power_bench(workdir, behavioural):
    ndiv = 20
    f0 = ndiv * F_REF_HZ
    data, info = whole_loop(workdir, behavioural, ndiv, f0, 2.4e-6, 0.0, "power")
    t, ref, fb, ck = loop_edges(data)
    t_end = ref[-1]
    t0 = t_end - 20 * T_REF_S
    freq_err = measure.frequency_error_ppm(ck, t0, t_end, f0)
    if freq_err > 1000:
        raise BenchError(f"loop not locked at 1.0 GHz: {freq_err:.0f} ppm")
    sel = (t >= t0) & (t <= t_end)
    p = -data["v(vdd)"][sel] * data["i(vdd)"][sel]
    power = np.trapezoid(p, t[sel]) / (t[sel][-1] - t[sel][0])
    print(f"# preset band {info['band']}, whole-loop ngspice {info['elapsed']:.0f} s")
    print(f"lock_err_ppm = {freq_err:.3f}")
    print(f"power_wander_ps = {measure.phase_wander_ps(ref, fb, 20):.3f}")
    print(f"power_mw = {power * 1e3:.4f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    mode = ap.add_mutually_exclusive_group(required=True)
    mode.add_argument("--loop", action="store_true")
    mode.add_argument("--power", action="store_true")
    mode.add_argument("--ring", action="store_true")
    mode.add_argument("--tuning", action="store_true")
    mode.add_argument("--kvdd", action="store_true")
    ap.add_argument("--behavioural", default="",
                    help="comma-separated blocks taken from circuits/behavioural/, or all")
    args = ap.parse_args()
    beh = BLOCKS if args.behavioural == "all" else [b for b in args.behavioural.split(",") if b]
    for b in beh:
        if b not in BLOCKS:
            raise SystemExit(f"unknown block {b}")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir or not Path(workdir).is_dir() or "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("run through signoff: SIGNOFF_DIR and SIGNOFF_VDD are not set")
    try:
        if args.loop:
            loop_bench(workdir, beh)
        elif args.power:
            power_bench(workdir, beh)
        elif args.tuning:
            tuning_bench(workdir, beh)
        elif args.kvdd:
            kvdd_bench(workdir, beh)
        else:
            ring_bench(workdir, beh)
    except (BenchError, measure.MeasurementError) as exc:
        print(f"characterise: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
