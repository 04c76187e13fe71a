#!/usr/bin/env python3
"""Loop lock bench"""

import argparse
import functools
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import fit, measure, model, pump_table  # noqa: E402
from vielo.ringsweep import ring_fixture  # noqa: E402
from vielo.spice import (BLOCKS, F_REF_HZ, LOAD_F, OPTIONS_CHARGE, OPTIONS_FAST, OPTIONS_PLAIN,  # noqa: E402
                         OPTIONS_SETTLE, T_REF_S,
                         BenchError, code_sources, control, header_lines, log, print_cpu,
                         run_deck, run_ngspice, run_parallel, vdd, workdir)

NDIV = 16
DUTY_CODE = 32
STEP_S = 2e-9           # run 1: the first reference edge this late
OFFSET_S = 200e-12      # run 2: the feedback edge this late at the first compared edge
SLOPE_LIMIT_V_PER_S = 0.2e-3 / 1e-6
WINDOW_CYCLES = 20
COMPARED_CYCLES = 10
WARM_S = 100e-9         # run 2 and 3: the loaded ring at run 1's state, before the whole loop
FB_RISE_S = 60e-12

# The ten-cycle runs use the default tolerances: with the charge-accurate ones the whole
# transistor loop costs about 15 CPU-s a simulated ns (3600 s a run), ten times the loop's CI
# budget. Each prints the floor of the same options on behavioural blocks beside its figures.
TEN_CYCLE_OPTIONS = OPTIONS_PLAIN

# make sim: the fast options (vntol 10 uV), 1.5 CPU-s a simulated ns of the whole loop at tt against
# 1.7 at the ten-cycle runs' options, within 6 ps of them over run 3's ten cycles (scratch runs of
# the tt deck of the CI run of 6ca0736); the run prints its floor on behavioural blocks
LOCK_OPTIONS = OPTIONS_FAST


# ---------------------------------------------------------------- shared deck parts

def reference_lines(edges_s, t_stop_s):
    """Reference from a source with 50 ohm and 50 ps edges: a rising edge at each given time,
    high for half a reference period."""
    points = ["0 0"]
    for t in edges_s:
        if t > t_stop_s:
            break
        points += [f"{t - 25e-12:.9g} 0", f"{t + 25e-12:.9g} {{vdd}}",
                   f"{t + T_REF_S / 2 - 25e-12:.9g} {{vdd}}",
                   f"{t + T_REF_S / 2 + 25e-12:.9g} 0"]
    return f"Vrefs refs 0 PWL({' '.join(points)})\nRref refs ref 50\n"


def periodic_edges(t_first_s, t_stop_s):
    return list(np.arange(t_first_s, t_stop_s, T_REF_S))


@functools.lru_cache(maxsize=None)
def preset_pump_codes(ndiv, band):
    """(icp_i, icp_p) that the register table's reset values give at this ratio and band, as
    the logic applies them (the table file read once for each ratio and band)."""
    return pump_table.read_svh()[(ndiv, pump_table.group_of(band))]


def pump_code_sources(ndiv, band):
    icp_i, icp_p = preset_pump_codes(ndiv, band)
    return code_sources("ci", icp_i, 4) + code_sources("cp", icp_p, 4)


def codes(band, ndiv):
    return (code_sources("b", band, 5) + code_sources("n", ndiv, 5)
            + pump_code_sources(ndiv, band) + code_sources("d", DUTY_CODE, 6))


# ---------------------------------------------------------------- run 1: the settling run

SETTLE_CONTROL = """{options}
.control
set num_threads=1
set filetype=binary
let tend = {t_first}
stop when time > $&tend
run
let k = 0
while k < {chunks}
  let ta = tend - {lead}
  let tb = tend - {lead} - {window}
  meas tran va find {vint} at=$&ta
  meas tran vb find {vint} at=$&tb
  let slope = (va - vb) / {window}
  echo "settle: t = " $&tend " vint slope = " $&slope
  if abs(slope) < {limit}
    break
  end
  let tend = tend + {chunk}
  delete all
  stop when time > $&tend
  resume
  let k = k + 1
end
write {raw} {vectors}
.endc
.end
"""


def settling_deck(folder, behavioural, params, band, ndiv, t_fb0_s, step_s, most, name,
                  fb_rise_s=FB_RISE_S, options=OPTIONS_SETTLE, fixed=False):
    """PFD, both pumps and bias (transistors unless behavioural), ring and divider as the
    phase integrator circuits/behavioural/ringdiv.sp with this corner's fit.

    The run tests vint's two-point slope over the last WINDOW_CYCLES reference cycles at every
    cycle from the first one that has a whole window behind it, and stops at the first within
    0.8 of the limit (the bench then takes the fitted slope), or after `most` cycles; with
    fixed, it runs `most` cycles."""
    f0 = params["band_f0_hz"][band]
    t_ref0 = t_fb0_s + step_s
    t_max = t_ref0 + most * T_REF_S + 2e-9
    ringdiv = (f"Xrd vint vprop fb vdd 0 ringdiv F0={f0:.9g} KI={params['band_ki'][band]:.9g} "
               f"KP={params['band_kp'][band]:.9g} KII={params['band_kii'][band]:.9g} "
               f"VMID={params['vmid_v']:.9g} N={ndiv} FREF={F_REF_HZ:.9g} "
               f"TAU={params['tau_ctrl_s']:.6g} TSTART={t_fb0_s:.9g} TRISE={fb_rise_s:.3g}\n")
    return (f"VIELO settling run, N = {ndiv}, band {band}\n"
            + header_lines(folder, behavioural, core=False)
            + f".include {ROOT}/circuits/behavioural/ringdiv.sp\n"
            + "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n"
            + f"Vpre pre 0 PWL(0 {{vdd}} {t_fb0_s - 5e-9:.9g} {{vdd}} {t_fb0_s - 4.95e-9:.9g} 0)\n"
            + reference_lines(periodic_edges(t_ref0, t_max), t_max)
            + "Xbias en ib_cpi ib_cpp ib_ring ib_dd vmid vdd 0 bias\n"
            + "Xpfd ref fb pre up upb dn dnb vdd 0 pfd\n"
            + "Xcpi up upb dn dnb ib_cpi pre vmid ci0 ci1 ci2 ci3 vint vhi vlo vdd 0 cp_int\n"
            + "Xcpp up upb dn dnb ib_cpp pre vmid cp0 cp1 cp2 cp3 vprop vdd 0 cp_prop\n"
            + fit.CONTROL_LOADS + fit.BIAS_LOADS
            + ringdiv
            + pump_code_sources(ndiv, band)
            + f".tran 5p {t_max:.9g} 0 200p\n"
            + settle_control(options, t_ref0, most, "v(vint)", f"{name}.raw",
                             "v(ref) v(fb) v(vint) v(vprop) v(vmid) v(xrd.lead)",
                             least=most if fixed else WINDOW_CYCLES + 1))


def settle_control(options, t_ref0_s, most, vint, raw, vectors, least=WINDOW_CYCLES + 1):
    """The control block of a run from the phase step at t_ref0_s that stops once vint has
    settled, testing from cycle `least` (by default the first with a whole window behind it),
    or after `most` cycles."""
    return SETTLE_CONTROL.format(
        options=options, t_first=f"{t_ref0_s + least * T_REF_S + 2e-9:.9g}",
        chunks=most - least, lead=f"{3e-9:.3g}",
        window=f"{WINDOW_CYCLES * T_REF_S:.6g}", limit=f"{0.8 * SLOPE_LIMIT_V_PER_S:.6g}",
        chunk=f"{T_REF_S:.6g}", vint=vint, raw=raw, vectors=vectors)


def settling_run(folder, behavioural, params, band, ndiv, most, name, fb_rise_s=FB_RISE_S,
                 options=OPTIONS_SETTLE, fixed=False):
    """Run 1 from pre release: returns waveforms, reference and fb edges, phase errors."""
    t_fb0 = 20e-9
    deck = settling_deck(folder, behavioural, params, band, ndiv, t_fb0, STEP_S, most, name,
                         fb_rise_s, options, fixed)
    raw = Path(folder) / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    _, elapsed = run_ngspice(folder, name, deck, long_run=True)
    data = measure.read_raw(raw)
    t = data["time"]
    if t[-1] < t_fb0 + STEP_S + (WINDOW_CYCLES + 1) * T_REF_S:
        raise BenchError(f"{name}: run ended at {t[-1] * 1e6:.3f} us, before its first "
                         f"{WINDOW_CYCLES + 1} cycles")
    ref = measure.edge_times(t, data["v(ref)"], vdd() / 2, "rise")
    fb = measure.edge_times(t, data["v(fb)"], vdd() / 2, "rise")
    ref = ref[ref < t[-1] - 1e-9]
    ref_t, err = measure.phase_error_s(ref, fb)
    return dict(data=data, ref=ref_t, fb=fb, err=err, elapsed=elapsed, t_fb0=t_fb0)


def sampled_before(t, values, times, lead_s=1e-9):
    """A waveform sampled lead_s before each of the given times (away from the pump pulses)."""
    return np.interp(np.asarray(times) - lead_s, t, values)


def settling_figures(run, ndiv):
    """Figures of run 1 over its last WINDOW_CYCLES reference cycles."""
    data, ref = run["data"], run["ref"]
    t = data["time"]
    if ref.size < WINDOW_CYCLES + 2:
        raise BenchError(f"settling run: {ref.size} reference edges, need {WINDOW_CYCLES + 2}")
    window = ref[-WINDOW_CYCLES - 1:]
    vint_samples = sampled_before(t, data["v(vint)"], window)
    slope = np.polyfit(window, vint_samples, 1)[0]
    lead_ns = sampled_before(t, data["v(xrd.lead)"], window[[0, -1]])
    # the lead is fb's advance over the reference schedule, in ns: its rate is the frequency error
    freq_err = (lead_ns[1] - lead_ns[0]) * 1e-9 / (window[-1] - window[0])
    sel = (t >= window[0]) & (t <= window[-1])
    vmid = float(np.mean(data["v(vmid)"][sel]))
    return dict(freq_err_ppm=abs(freq_err) * 1e6, freq_err_signed=freq_err,
                phase_wander_ps=float(np.ptp(run["err"][-WINDOW_CYCLES:]) * 1e12),
                vint_slope_mv_per_us=slope * 1e3 / 1e6,
                vint_v=float(vint_samples[-1]),
                vprop_v=float(sampled_before(t, data["v(vprop)"], window[-1:])[0]),
                vprop_offset_mv=(float(np.mean(data["v(vprop)"][sel])) - vmid) * 1e3,
                vmid_v=vmid,
                phase_offset_ps=float(np.mean(run["err"][-WINDOW_CYCLES:]) * 1e12))


def model_params(params):
    return model.Params(**params)


def model_phase_errors_s(params, band, ndiv, vint_v, vprop_v, phase_s, cycles):
    """The edge-by-edge model from a set state, with this corner's fit."""
    return model.phase_errors_s(model_params(params), band, ndiv, *preset_pump_codes(ndiv, band),
                                vint_v, vprop_v, phase_s, cycles)


def fit_offset_hz(params, band, ndiv, state, period_s):
    """The transistor ring's frequency at the end of the warm-up (N over its fb period) less
    the fit's at the same vint and vprop."""
    fitted = model.ring_frequency_hz(model_params(params), band, state["vint_v"],
                                     state["vprop_v"])
    return float(ndiv / period_s - fitted)


def settling_cycles(params, band, ndiv, least=110, most=600):
    """Reference cycles that run 1 needs at first: the model from the same preset state, until
    vint's slope over the last WINDOW_CYCLES cycles is within half the limit."""
    loop = model.LoopModel(model_params(params))
    loop.set_state(params["vmid_v"], params["vmid_v"], -STEP_S)
    icp_i, icp_p = preset_pump_codes(ndiv, band)
    vints = []
    for k in range(most):
        vints.append(loop.step(True, False, band, ndiv, icp_i, icp_p, DUTY_CODE).vint_v)
        if k > WINDOW_CYCLES and k >= least:
            slope = np.polyfit(np.arange(WINDOW_CYCLES + 1) * T_REF_S, vints[-WINDOW_CYCLES - 1:],
                               1)[0]
            if abs(slope) < SLOPE_LIMIT_V_PER_S / 2:
                return k
    return most


def settled_run(folder, behavioural, params, band, ndiv, name, fb_rise_s=FB_RISE_S,
                options=OPTIONS_SETTLE):
    """Run 1 until vint has settled, at most four times the model's settling length."""
    most = 4 * settling_cycles(params, band, ndiv)
    log(f"{name}: at most {most} reference cycles")
    run = settling_run(folder, behavioural, params, band, ndiv, most, name, fb_rise_s, options)
    figures = settling_figures(run, ndiv)
    if abs(figures["vint_slope_mv_per_us"]) > SLOPE_LIMIT_V_PER_S * 1e-3:
        log(f"{name}: vint slope {figures['vint_slope_mv_per_us']:.3f} mV/us after "
            f"{run['ref'].size} cycles, over the limit")
    return run, figures


# ---------------------------------------------------------------- runs 2 and 3: whole loop

def core_deck(folder, behavioural, band, ndiv, ic_lines, ref_lines, t_stop_s, name, options,
              vectors, t_start_s=0.0, control_text=None):
    """Every block (vielo_core) from the given .ic lines; control_text in place of a plain run."""
    return (f"VIELO whole loop, N = {ndiv}, band {band}: {name}\n"
            + header_lines(folder, behavioural)
            + "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVpre pre 0 0\n"
            + ref_lines
            + codes(band, ndiv)
            + "Xc ref pre en b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 ci0 ci1 ci2 ci3 cp0 cp1 cp2 cp3\n"
            + "+ d0 d1 d2 d3 d4 d5 ck fb dd vhi vlo vdd 0 vielo_core\n"
            + f"Cl ck 0 {LOAD_F}\n"
            + ic_lines
            + f".tran 5p {t_stop_s:.9g} {t_start_s:.9g} {1 / (ndiv * F_REF_HZ * 50):.4g}\n"
            + (control_text or control(f"{name}.raw", vectors, options=options)))


def state_ic(state, behavioural):
    """vint and vprop set, the ring started from x3 low."""
    return (f".ic v(xc.vint)={state['vint_v']:.6f} v(xc.vprop)={state['vprop_v']:.6f}"
            + ("" if "ring" in behavioural else " v(xc.xring.x3)=0") + "\n")


# fixture nets and instances as vielo_core names them
CORE_NAMES = {"ib_ring": "xc.ibias_ring", "ck_ring": "xc.ck_ring", "vmid": "xc.vmid",
              "fb": "fb", "ck": "ck"}
CORE_BLOCKS = ("xring.", "xbias.", "xbuf.", "xdiv.")


def snapshot_ic(data, t_s, blocks=CORE_BLOCKS, nets=None, least=10):
    """.ic lines at t_s for every node of a fixture that vielo_core also has: the nodes inside
    the given block instances and the named nets between them (by default the ring fixture's
    ring, bias, output buffer and divider)."""
    nets = CORE_NAMES if nets is None else nets
    t = data["time"]
    lines = []
    for name, values in data.items():
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node:
            continue
        if node.startswith(blocks):
            core = "xc." + node
        elif node in nets:
            core = nets[node]
        else:
            continue
        lines.append(f".ic v({core})={np.interp(t_s, t, values):.9g}\n")
    if len(lines) < least:
        raise BenchError(f"snapshot: {len(lines)} nodes found, need {least}")
    return "".join(lines)


def warm_state(folder, behavioural, band, ndiv, state, name):
    """The ring with its bias, output buffer and divider at (vint, vprop) on sources, enabled
    from its operating point as the ring benches run it, for WARM_S. Returns .ic lines of
    every node that vielo_core shares with it, 5 ns after its last fb edge, with vint and vprop,
    and the fb edges that follow, predicted from the last fb period, on the time axis of a
    whole-loop run started from those lines; and that period.

    The snapshot starts the ten-cycle runs with the ring, its divider and the buffer already
    running at that state, so that their first compared edge is a settled one."""
    if "ring" in behavioural:
        return behavioural_start(folder, behavioural, band, ndiv, state, name)
    t_save = WARM_S - 2.5 * T_REF_S
    deck = (f"VIELO loaded ring, band {band}: state for the whole loop\n"
            + header_lines(folder, behavioural, core=False)
            + ring_fixture(code_sources("b", band, 5), f"Vint vint 0 {state['vint_v']:.6f}\n",
                           vprop_node="vprop", load_f="2f", settled=True)
            + f"Vprop vprop 0 {state['vprop_v']:.6f}\n"
            + fit.loaded_ring_lines(ndiv)
            + ".ic v(xring.x3)=0\n"
            + f".tran 10p {WARM_S:.9g} {t_save:.9g} {1 / (ndiv * F_REF_HZ * 50):.4g}\n"
            + control(f"{name}.raw", ""))
    data, elapsed = run_deck(folder, name, deck, WARM_S)
    t = data["time"]
    fb_name = "v(fb)" if "v(fb)" in data else "fb"
    fb = measure.edge_times(t, data[fb_name], vdd() / 2, "rise")
    fb = fb[fb < WARM_S - 5e-9]
    if fb.size < 2:
        raise BenchError(f"{name}: {fb.size} fb edges in the saved window (ring or divider dead)")
    period = fb[-1] - fb[-2]
    if abs(period / T_REF_S - 1) > 0.05:
        raise BenchError(f"{name}: fb period {period * 1e9:.3f} ns")
    t_snap = fb[-1] + 5e-9
    ic = snapshot_ic(data, t_snap) + state_ic(state, ("ring",))
    predicted = fb[-1] - t_snap + period * np.arange(1, COMPARED_CYCLES + 3)
    log(f"{name}: {elapsed:.0f} s, fb period {period * 1e9:.4f} ns, {ic.count(chr(10))} nodes")
    return ic, predicted, period


PUMP_BLOCKS = ("xpfd.", "xcpi.", "xcpp.")
PUMP_NETS = {"up": "xc.up", "upb": "xc.upb", "dn": "xc.dn", "dnb": "xc.dnb",
             "ib_cpi": "xc.ibias_cpi", "ib_cpp": "xc.ibias_cpp", "vhi": "vhi", "vlo": "vlo"}
PUMP_WARM_CYCLES = 3


def pump_state_ic(folder, behavioural, band, ndiv, state, name):
    """.ic lines of the PFD's and both pumps' internal nodes in lock at (vint, vprop): bias, PFD
    and pumps with vint and vprop held on sources, pre released, then PUMP_WARM_CYCLES cycles of
    reference and feedback edges together, sampled 5 ns after the last pair, as the ring's
    snapshot is. Started from their operating point instead, the PFD came up with a pump on and
    drove 130 fC into C_I in the first 2 ns of a ten-cycle run (fs)."""
    if {"pfd", "cp_int", "cp_prop"} & set(behavioural):
        return ""
    t_edges = [10e-9 + k * T_REF_S for k in range(PUMP_WARM_CYCLES)]
    t_snap = t_edges[-1] + 5e-9

    def pulses(node):
        points = ["0 0"]
        for t in t_edges:
            points += [f"{t - 25e-12:.6g} 0", f"{t + 25e-12:.6g} {{vdd}}",
                       f"{t + 2e-9:.6g} {{vdd}}", f"{t + 2.05e-9:.6g} 0"]
        return f"V{node}s {node}s 0 PWL({' '.join(points)})\nR{node} {node}s {node} 50\n"

    deck = ("VIELO PFD and pumps in lock: state for the whole loop\n"
            + header_lines(folder, behavioural, core=False)
            + "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n"
            + "Vpre pre 0 PWL(0 {vdd} 4n {vdd} 4.05n 0)\n"
            + pulses("ref") + pulses("fb")
            + "Xbias en ib_cpi ib_cpp ib_ring ib_dd vmid vdd 0 bias\n"
            + "Xpfd ref fb pre up upb dn dnb vdd 0 pfd\n"
            + "Xcpi up upb dn dnb ib_cpi pre vmid ci0 ci1 ci2 ci3 vint vhi vlo vdd 0 cp_int\n"
            + "Xcpp up upb dn dnb ib_cpp pre vmid cp0 cp1 cp2 cp3 vprop vdd 0 cp_prop\n"
            + fit.CONTROL_LOADS + fit.BIAS_LOADS
            + f"Vint vint 0 {state['vint_v']:.6f}\nVprop vprop 0 {state['vprop_v']:.6f}\n"
            + pump_code_sources(ndiv, band)
            + f".tran 5p {t_snap + 0.5e-9:.6g} {t_snap - 0.5e-9:.6g} 200p\n"
            + control(f"{name}.raw", "", options=OPTIONS_SETTLE))
    data, elapsed = run_deck(folder, name, deck, t_snap + 0.5e-9)
    ic = snapshot_ic(data, t_snap, PUMP_BLOCKS, PUMP_NETS, least=20)
    log(f"{name}: {elapsed:.0f} s, {ic.count(chr(10))} nodes")
    return ic


def loop_start(folder, behavioural, band, ndiv, state, name):
    """The whole loop's start at run 1's end state: the ring's and the pumps' snapshots side by
    side; returns (.ic lines, predicted fb edges, fb period) as warm_state does."""
    (ic, fb_next, period), pump_ic = run_parallel(
        [lambda: warm_state(folder, behavioural, band, ndiv, state, name),
         lambda: pump_state_ic(folder, behavioural, band, ndiv, state, f"{name}_pumps")],
        workers=2)
    return ic + pump_ic, fb_next, period


def behavioural_start(folder, behavioural, band, ndiv, state, name):
    """A behavioural ring keeps its phase in XSPICE state, which .ic lines do not carry, but it
    starts at its final frequency: its first fb edges from the same deck with the reference
    input on fb, and the .ic lines of vint and vprop, as warm_state returns them."""
    t_stop = 25e-9 + 2 * T_REF_S
    deck = core_deck(folder, behavioural, band, ndiv, state_ic(state, behavioural),
                     "Vtie ref fb 0\n", t_stop, name, OPTIONS_CHARGE, "v(fb)")
    data, _ = run_deck(folder, name, deck, t_stop)
    fb = measure.edge_times(data["time"], data["v(fb)"], vdd() / 2, "rise")
    if fb.size < 2:
        raise BenchError(f"{name}: {fb.size} fb edges (behavioural ring or divider dead)")
    period = fb[1] - fb[0]
    return state_ic(state, behavioural), fb[0] + period * np.arange(COMPARED_CYCLES + 2), period


def whole_loop_run(folder, behavioural, band, ndiv, ic, fb_next, offset_s, name, vectors="",
                   options=TEN_CYCLE_OPTIONS):
    """From the warm-up's snapshot: a reference edge on the next fb edge, then offset_s before
    the one after it and every reference period after that, COMPARED_CYCLES cycles."""
    t_first = fb_next[1] - offset_s
    compared = [t_first + k * T_REF_S for k in range(COMPARED_CYCLES + 1)]
    t_stop = compared[-1] + 3e-9
    deck = core_deck(folder, behavioural, band, ndiv, ic,
                     reference_lines([fb_next[0]] + compared, t_stop), t_stop, name,
                     options,
                     "v(ref) v(fb) v(ck) v(xc.ck_ring) v(xc.vint) v(xc.vprop) v(xc.vmid) "
                     + vectors)
    data, elapsed = run_deck(folder, name, deck, t_stop)
    t = data["time"]
    level = vdd() / 2
    ref = measure.edge_times(t, data["v(ref)"], level, "rise")
    ref = ref[ref > t_first - 1e-9]
    fb = measure.edge_times(t, data["v(fb)"], level, "rise")
    ring = measure.edge_times(t, data["v(xc.ck_ring)"], level, "rise")
    ck = measure.edge_times(t, data["v(ck)"], level, "rise")
    if ref.size != COMPARED_CYCLES + 1:
        raise BenchError(f"{name}: {ref.size} compared reference edges")
    _, err = measure.phase_error_s(ref, fb)
    return dict(data=data, ref=ref, fb=fb, ring=ring, ck=ck, err=err, elapsed=elapsed,
                t_first=t_first)


def count_errors(run, ndiv):
    """Cycles whose ck_ring rising edges between two fb edges are not N."""
    fb = run["fb"][run["fb"] > run["t_first"] - T_REF_S / 2]
    if fb.size < COMPARED_CYCLES + 1:
        raise BenchError(f"count: {fb.size} fb edges in the compared cycles")
    fb = fb[:COMPARED_CYCLES + 1]
    counts = [int(np.sum((run["ring"] > a) & (run["ring"] <= b))) for a, b in zip(fb[:-1], fb[1:])]
    log(f"ck_ring edges between fb edges: {counts}")
    return sum(c != ndiv for c in counts)


def handover_ppm(period_s):
    """Frequency error of the transistor ring at the end of the warm-up (fb period), against
    N * f_ref."""
    return (T_REF_S / period_s - 1) * 1e6


def state_before(run, k):
    """vint and vprop 1 ns before compared reference edge k."""
    data, t = run["data"], run["data"]["time"]
    at = run["ref"][k] - 1e-9
    return (float(np.interp(at, t, data["v(xc.vint)"])),
            float(np.interp(at, t, data["v(xc.vprop)"])))


def correction(run, params, band, ndiv, offset_s):
    """correction_ok and its three parts: the first cycle's net charge into C_I opposes the
    offset, the tenth cycle's phase error is at most half the offset, every cycle lies within
    20% of the offset of the model run from the same state (the same vint, vprop and phase
    error) with this corner's fit alone. The transistor ring's offset from that fit is printed
    beside it, never handed to the model."""
    vint0, vprop0 = state_before(run, 0)
    vint1, _ = state_before(run, 1)
    charge_c = (vint1 - vint0) * params["c_i_f"]
    opposes = charge_c * offset_s > 0        # fb late: up pulse, charge into vint
    err = run["err"]
    halved = abs(err[COMPARED_CYCLES]) <= abs(offset_s) / 2
    predicted = model_phase_errors_s(params, band, ndiv, vint0, vprop0, err[0],
                                     COMPARED_CYCLES + 1)
    worst = float(np.max(np.abs(err - predicted)))
    follows = worst <= 0.2 * abs(offset_s)
    log("phase error (ps), transistors: " + " ".join(f"{e * 1e12:.1f}" for e in err))
    log("phase error (ps), model:       " + " ".join(f"{e * 1e12:.1f}" for e in predicted))
    return dict(correction_ok=int(opposes and halved and follows), first_charge_fc=charge_c * 1e15,
                tenth_error_ps=err[COMPARED_CYCLES] * 1e12, model_diff_ps=worst * 1e12)


def spur_figure(run, ndiv):
    """Spur from the output edges of the last eight of the ten cycles."""
    t_from = run["ref"][2]
    t_to = run["ref"][COMPARED_CYCLES]
    return measure.spur_dbc(run["ck"], ndiv * F_REF_HZ, F_REF_HZ, t_from, t_to, min_cycles=8)


def behavioural_lock_state(ndiv):
    """Band and vint at which circuits/behavioural/ring.sp runs at N * f_ref with vprop at
    vmid (vdd/2 in the behavioural bias), from its parameter line."""
    text = (ROOT / "circuits" / "behavioural" / "ring.sp").read_text()
    values = dict(re.findall(r"(F_TOP|R_BAND|A_I)=([0-9.eE+-]+)", text))
    if len(values) != 3:
        raise BenchError("circuits/behavioural/ring.sp: no F_TOP, R_BAND, A_I parameters")
    f_top, r_band, a_i = (float(values[k]) for k in ("F_TOP", "R_BAND", "A_I"))
    f_target_ghz = ndiv * F_REF_HZ / 1e9
    band = int(round((f_top / f_target_ghz - 1) / r_band))
    vint = vdd() / 2 + (f_target_ghz * (1 + r_band * band) / f_top - 1) / a_i
    return band, dict(vint_v=vint, vprop_v=vdd() / 2)


def floor_ten_cycles(folder, ndiv):
    """Numerical floor of the ten-cycle runs: run 3 on behavioural blocks, started exactly in
    lock, whose phase error would stay constant; its peak-to-peak in ps."""
    band, state = behavioural_lock_state(ndiv)
    ic, fb_next, _ = warm_state(folder, BLOCKS, band, ndiv, state, "warm_floor")
    run = whole_loop_run(folder, BLOCKS, band, ndiv, ic, fb_next, 0.0, "inlock_floor")
    return float(np.ptp(run["err"]) * 1e12)


# ---------------------------------------------------------------- make sim: the whole loop

def lock_run(folder, behavioural, band, ndiv, most, name, fixed=False, state=None,
             step_s=STEP_S):
    """Every block from the preset state (vint and vprop at vmid, the ring open loop in its
    band, as pre leaves it), or from the given state, pre released, the first reference edge
    step_s after the next fb edge; until vint has settled as in run 1, or after `most` cycles
    (with fixed, `most` cycles)."""
    start = state or dict(vint_v=vdd() / 2, vprop_v=vdd() / 2)
    ic, fb_next, _ = warm_state(folder, behavioural, band, ndiv, start, f"{name}_pre")
    t_ref0 = fb_next[0] + step_s
    t_stop = t_ref0 + most * T_REF_S + 3e-9
    vectors = "v(ref) v(fb) v(ck) v(xc.vint) v(xc.vprop) v(xc.vmid)"
    deck = core_deck(folder, behavioural, band, ndiv, ic,
                     reference_lines(periodic_edges(t_ref0, t_stop), t_stop), t_stop, name,
                     LOCK_OPTIONS, vectors,
                     control_text=settle_control(LOCK_OPTIONS, t_ref0, most, "v(xc.vint)",
                                                 f"{name}.raw", vectors,
                                                 least=most if fixed else WINDOW_CYCLES + 1))
    raw = Path(folder) / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    _, elapsed = run_ngspice(folder, name, deck)
    data = measure.read_raw(raw)
    t = data["time"]
    if t[-1] < t_ref0 + (WINDOW_CYCLES + 1) * T_REF_S:
        raise BenchError(f"{name}: run ended at {t[-1] * 1e6:.3f} us, before its first "
                         f"{WINDOW_CYCLES + 1} cycles")
    level = vdd() / 2
    ref = measure.edge_times(t, data["v(ref)"], level, "rise")
    ref = ref[ref < t[-1] - 2e-9]
    fb = measure.edge_times(t, data["v(fb)"], level, "rise")
    ck = measure.edge_times(t, data["v(ck)"], level, "rise")
    ref_t, err = measure.phase_error_s(ref, fb)
    return dict(data=data, ref=ref_t, err=err, ck=ck, elapsed=elapsed)


def lock_bench(folder, behavioural):
    """The whole transistor loop from preset codes and the phase step (make sim)."""
    ndiv = NDIV
    f0 = ndiv * F_REF_HZ
    params, details = fit.loop_params(folder, behavioural, f0, ndiv)
    band = details["band"]
    most = 2 * settling_cycles(params, band, ndiv)
    log(f"preset band {band}, at most {most} reference cycles, options: {LOCK_OPTIONS}")
    run = lock_run(folder, behavioural, band, ndiv, most, "lock")
    # the floor: behavioural blocks started in lock, whose phase error would stay constant, over
    # as many cycles with the same options
    band_floor, state_floor = behavioural_lock_state(ndiv)
    floor = lock_run(folder, BLOCKS, band_floor, ndiv, run["ref"].size, "lock_floor", fixed=True,
                     state=state_floor, step_s=0.0)
    np.savetxt(Path(folder) / "phase_error.txt", np.column_stack([run["ref"], run["err"]]),
               header="ref_edge_s phase_error_s (whole loop)")
    ref, ck = run["ref"], run["ck"]
    t_end = ref[-1]
    predicted = model_phase_errors_s(params, band, ndiv, params["vmid_v"], params["vmid_v"],
                                     run["err"][0], min(100, ref.size))
    print_figure("freq_err_ppm", measure.frequency_error_ppm(ck, t_end - WINDOW_CYCLES * T_REF_S,
                                                             t_end, f0), 3)
    print_figure("phase_wander_ps", float(np.ptp(run["err"][-WINDOW_CYCLES:]) * 1e12))
    print_figure("spur_dbc", measure.spur_dbc(ck, f0, F_REF_HZ, t_end - WINDOW_CYCLES * T_REF_S,
                                              t_end, min_cycles=WINDOW_CYCLES), 2)
    print_figure("step_err_pct", float(np.max(np.abs(run["err"][:predicted.size] - predicted))
                                       / STEP_S * 100))
    print_figure("floor_ps", float(np.ptp(floor["err"][-WINDOW_CYCLES:]) * 1e12))
    print_figure("lock_run_s", run["elapsed"], 0)


# ---------------------------------------------------------------- the bench

def print_figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}", flush=True)


def loop_bench(folder, behavioural):
    ndiv = NDIV
    params, details = fit.loop_params(folder, behavioural, ndiv * F_REF_HZ, ndiv)
    band = details["band"]
    log(f"preset band {band}: {params['band_f0_hz'][band] / 1e6:.2f} MHz at vmid, pump codes "
        f"{preset_pump_codes(ndiv, band)} from {pump_table.SVH.relative_to(ROOT)}")

    # run 1, and its floor over as many cycles: stopped by its own slope, the floor's run would
    # end while its phase still settles
    beh_pumps = sorted(set(behavioural) | {"pfd", "cp_int", "cp_prop", "bias"})
    fb_rise = details["step"]["t_fb_rise_s"]
    run1, fig1 = settled_run(folder, behavioural, params, band, ndiv, "settle", fb_rise)
    cycles1 = len(run1["ref"])
    floor_run = settling_run(folder, beh_pumps, params, band, ndiv, cycles1, "settle_floor",
                             fb_rise, fixed=True)
    floor1 = float(np.ptp(floor_run["err"][-WINDOW_CYCLES:]) * 1e12)
    np.savetxt(Path(folder) / "phase_error.txt", np.column_stack([run1["ref"], run1["err"]]),
               header="ref_edge_s phase_error_s (run 1)")

    predicted = model_phase_errors_s(params, band, ndiv, params["vmid_v"], params["vmid_v"],
                                     run1["err"][0], min(100, cycles1))
    step_err = float(np.max(np.abs(run1["err"][:predicted.size] - predicted)) / STEP_S * 100)
    for name in ("freq_err_ppm", "phase_wander_ps", "vint_slope_mv_per_us", "vprop_offset_mv",
                 "vint_v", "phase_offset_ps"):
        print_figure(name, fig1[name], 4)
    print_figure("step_err_pct", step_err)
    print_figure("floor1_ps", floor1)
    print_figure("settle_cycles", cycles1, 0)
    print_figure("settle_run_s", run1["elapsed"], 0)

    # runs 2 and 3 from run 1's end state
    state = dict(vint_v=fig1["vint_v"], vprop_v=fig1["vprop_v"])
    (ic, fb_next, period), floor2 = run_parallel(
        [lambda: loop_start(folder, behavioural, band, ndiv, state, "warm"),
         lambda: floor_ten_cycles(folder, ndiv)], workers=2)
    run2, run3 = run_parallel(
        [lambda: whole_loop_run(folder, behavioural, band, ndiv, ic, fb_next, OFFSET_S,
                                "offset"),
         lambda: whole_loop_run(folder, behavioural, band, ndiv, ic, fb_next, 0.0, "inlock")],
        workers=2)
    print_figure("count_errors", count_errors(run2, ndiv), 0)
    drift = fit_offset_hz(params, band, ndiv, state, period)
    corr = correction(run2, params, band, ndiv, OFFSET_S)
    for name, value in corr.items():
        print_figure(name, value, 0 if name == "correction_ok" else 3)
    print_figure("handover_ppm", handover_ppm(period), 1)
    print_figure("fit_offset_ppm", drift / (ndiv * F_REF_HZ) * 1e6, 1)
    print_figure("spur_dbc", spur_figure(run3, ndiv), 2)
    print_figure("floor2_ps", floor2)
    print_figure("offset_run_s", run2["elapsed"], 0)
    print_figure("inlock_run_s", run3["elapsed"], 0)


def main():
    parser = argparse.ArgumentParser(description="Loop lock bench")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--loop", action="store_true")
    mode.add_argument("--lock", action="store_true")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks from circuits/behavioural/, or all")
    args = parser.parse_args()
    behavioural = (BLOCKS if args.behavioural == "all"
                   else [b for b in args.behavioural.split(",") if b])
    for block in behavioural:
        if block not in BLOCKS:
            raise SystemExit(f"unknown block {block}")
    try:
        folder = workdir()
        if args.loop:
            loop_bench(folder, behavioural)
        else:
            lock_bench(folder, behavioural)
    except (BenchError, measure.MeasurementError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        print_cpu()
        sys.exit(1)
    print_cpu()


if __name__ == "__main__":
    main()
