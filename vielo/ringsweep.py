"""Ring sweeps with its bias"""

import os
import re
from pathlib import Path

import numpy as np

from vielo import measure
from vielo.spice import (OPTIONS_PLAIN, VINT_HI_V, VINT_LO_V, BenchError, block_netlist,
                         code_sources, control, header_lines, junctions, log, run_deck, vdd)


# Plain tolerances: with device bypass the operating point put vmid 40...170 mV high at cold
# points, and the ring then ran up to 90% fast and crept back for over 150 ns. minbreak of
# 1 fs: without it a run stalled a rounding error short of a ramp's corner, with "timestep too
# small".
SWEEP_OPTIONS = OPTIONS_PLAIN + " minbreak=1e-15"

START_S = 150e-9        # the ring from its operating point, for the divider and tuning benches' long counts
COUNT_START_S = 60e-9   # the same before a single count, as band search waits before its counts
SHORT_START_S = 20e-9   # enough where 0.1% serves: the first periods from the operating point are that close


def ring_fixture(band_lines, vint_line, vprop_node="vmid", load_f="30f", settled=False,
                 cold_enable_s=None):
    """Ring and bias; band bits and vint from the given sources, vprop at vprop_node.

    The ring is enabled at 1 ns, or with settled, from the operating point on (the deck then
    needs .ic v(xring.x3)=0 to start it): the bias filter's pole sits below 250 kHz, so after an
    enable the ring's frequency creeps for microseconds. With cold_enable_s, bias and ring are
    enabled together at that time, as the logic does at power-up."""
    if cold_enable_s is not None:
        step = f"PWL(0 0 {cold_enable_s:.6g} 0 {cold_enable_s + 50e-12:.6g} {{vdd}})"
        enable = f"Ven en 0 {step}\nVenr enr en 0\n"
    elif settled:
        enable = "Ven en 0 {vdd}\nVenr enr 0 {vdd}\n"
    else:
        enable = "Ven en 0 {vdd}\nVenr enr 0 PWL(0 0 1n 0 1.05n {vdd})\n"
    return (
        "Vdd vdd 0 {vdd}\n"
        + enable +
        "Xbias en ib_cpi ib_cpp ib_ring ib_dd vmid vdd 0 bias\n"
        "* the other bias outputs into diode loads like their blocks' mirror inputs\n"
        f"XD1 ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 {junctions(2)}\n"
        f"XD2 ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 {junctions(2)}\n"
        f"XD3 ib_dd ib_dd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 {junctions(2)}\n"
        f"{vint_line}"
        f"Xring vint {vprop_node} ib_ring enr b0 b1 b2 b3 b4 ck_ring vdd 0 ring\n"
        "* ring output load: the output buffer's and the divider's inputs\n"
        f"Cload ck_ring 0 {load_f}\n"
        f"{band_lines}"
    )


def state_frequency_hz(times, signs, t_from, t_to):
    """Mean frequency from the rising and the falling edges in a window, together: a slow band
    gives two whole periods in a window that holds only two rising edges."""
    periods, span_s = 0, 0.0
    for sign in (1, -1):
        edges = times[(signs == sign) & (times >= t_from) & (times <= t_to)]
        if edges.size >= 2:
            periods += edges.size - 1
            span_s += edges[-1] - edges[0]
    if periods < 2:
        raise measure.MeasurementError(f"state_frequency_hz: {periods} periods in "
                                       f"[{t_from:.4g}, {t_to:.4g}] s, need 2")
    return periods / span_s


def segment_lengths_s(seg_s, count):
    """One length a state: seg_s itself when it is a list, else seg_s for each."""
    if isinstance(seg_s, (int, float)):
        return [float(seg_s)] * count
    if len(seg_s) != count:
        raise BenchError(f"{len(seg_s)} segment lengths for {count} states")
    return [float(x) for x in seg_s]


def state_pwl(values, starts_s, edge_s=1e-9):
    """PWL text that holds values[k] from starts_s[k] on, reached by a ramp of edge_s that ends
    there (50 ps steps of a band bit stalled the time step at a corner)."""
    points = [f"0 {values[0]}"]
    for k in range(1, len(values)):
        points.append(f"{starts_s[k] - edge_s:.6g} {values[k - 1]}")
        points.append(f"{starts_s[k]:.6g} {values[k]}")
    return "PWL(" + " ".join(points) + ")"


def ring_sweep(folder, behavioural, states, seg_s, name, settle_s, start_s=0.0, step_s=12e-12):
    """Run the ring through (band, vint or None for vmid) states; (frequency, duty) of each,
    and the mean vmid. seg_s and settle_s are one length for every state or a list with one a
    state. With start_s, the ring starts from its operating point and its first state is
    start_s longer. step_s is the largest time step. A vmid that moves more than 5 mV in the
    run raises, as the sign of a false operating point."""
    n = len(states)
    segs = segment_lengths_s(seg_s, n)
    settles = segment_lengths_s(settle_s, n)
    starts = [0.0] + list(start_s + np.cumsum(segs[:-1]))
    ends = [start_s + float(x) for x in np.cumsum(segs)]

    # band bits and vint, each state from its own start
    band_lines = ""
    for k in range(5):
        vals = [f"{{{(b >> k) & 1}*vdd}}" for b, _ in states]
        band_lines += f"Vb{k} b{k} 0 {state_pwl(vals, starts)}\n"
    fixed = [("0" if v is None else f"{v}") for _, v in states]
    share = [("1" if v is None else "0") for _, v in states]
    if all(v is not None for _, v in states):
        vint_line = f"Vint vint 0 {state_pwl(fixed, starts)}\n"
    else:
        vint_line = ("* vint fixed, or at vmid in the states that ask for it\n"
                     f"Vintf vintf 0 {state_pwl(fixed, starts)}\n"
                     f"Vints vints 0 {state_pwl(share, starts)}\n"
                     "Bint vint 0 V = v(vintf) + v(vints)*v(vmid)\n")

    # run
    t_stop = ends[-1]
    deck = (f"VIELO ring with bias: {name}\n"
            + header_lines(folder, behavioural, core=False)
            + ring_fixture(band_lines, vint_line, settled=start_s > 0)
            + (".ic v(xring.x3)=0\n" if start_s > 0 else "")
            + f".tran 10p {t_stop:.6g} 0 {step_s:.4g}\n"
            + control(f"{name}.raw", "v(ck_ring) v(vmid)", SWEEP_OPTIONS))
    data, _ = run_deck(folder, name, deck, t_stop)

    # each state counted from its settle to the next state's ramp
    t, v = data["time"], data["v(ck_ring)"]
    times, signs = measure.edge_times(t, v, vdd() / 2, "both")
    out = []
    for k in range(n):
        t0 = (starts[k] if k else start_s) + settles[k]
        t1 = ends[k] - (1e-9 if k < n - 1 else 0.2e-9)
        out.append((state_frequency_hz(times, signs, t0, t1), measure.duty_pct(times, signs, t0, t1)))
    vmid_all = data["v(vmid)"]
    vmid = float(np.mean(vmid_all[t > start_s + settles[0]]))
    if np.ptp(vmid_all) > 5e-3:
        raise BenchError(f"{name}: vmid moves {np.ptp(vmid_all) * 1e3:.1f} mV in the run "
                         f"({vmid_all[0]:.4f} V at the operating point, {vmid:.4f} V mean)")
    return out, vmid


def band_at_vmid_hz(folder, behavioural, band, tag, count=None):
    """Frequency of one band at (vmid, vmid). count = (start_s, seg_s, settle_s, step_s) sets
    the run's lengths and time step; by default 60 ns from the operating point, then 40 ns
    of which the last 25 ns are counted, at 12 ps."""
    start_s, seg_s, settle_s, step_s = count or (COUNT_START_S, 40e-9, 15e-9, 12e-12)
    res, _ = ring_sweep(folder, behavioural, [(band, None)], seg_s, f"band{tag}_{band}",
                        settle_s, start_s, step_s)
    return res[0][0]


def band_search(f_of, f_target_hz):
    """Band search's rule: the band whose count, f_of(band), is nearest the target, by a binary
    search over the 32 bands (band 0 fastest) and one more count of the neighbour, as the logic
    does. Returns (band, its frequency)."""
    lo, hi = 0, 31                      # the fastest band not above the target
    while lo < hi:
        mid = (lo + hi) // 2
        if f_of(mid) > f_target_hz:
            lo = mid + 1
        else:
            hi = mid
    cands = [lo] + ([lo - 1] if lo > 0 else [])
    best = min(cands, key=lambda b: abs(f_of(b) - f_target_hz))
    if abs(f_of(best) / f_target_hz - 1) > 0.12:
        raise BenchError(f"no band within 12% of {f_target_hz / 1e6:.0f} MHz at vmid: "
                         f"band {best} at {f_of(best) / 1e6:.1f} MHz")
    return best, f_of(best)


def preset_band(folder, behavioural, f_target_hz, count=None):
    """The band nearest the target at (vmid, vmid) by band search, each count a run of the ring
    fixture as in band_at_vmid_hz (count as there)."""
    seen = {}

    def f_of(b):
        if b not in seen:
            seen[b] = band_at_vmid_hz(folder, behavioural, b, f"{int(f_target_hz / 1e6)}",
                                      count)
            log(f"band {b}: {seen[b] / 1e6:.1f} MHz at vmid")
        return seen[b]

    return band_search(f_of, f_target_hz)


# ---------------------------------------------------------------- supply sensitivity

KVDD_RIPPLE_HZ = 10e6
KVDD_AMPLITUDE_V = 0.025        # 50 mV pp: linear, and well above the numerical noise of a period
KVDD_START_S = 10e-9            # the sine starts here, the ring running from its operating point
KVDD_SETTLE_S = 30e-9           # then about a third of a ripple period before the fitted window
KVDD_PERIODS = 1.0              # ripple periods fitted: later or longer windows agree within 0.3%
KVDD_STEP_S = 25e-12            # T/50 at 800 MHz
PUMP_CODE_INT = 3               # reset codes of the pump table near 800 MHz
PUMP_CODE_PROP = 9


def vint_for_frequency(folder, behavioural, band, f_target_hz, tag):
    """The vint at which the ring gives f_target_hz in this band, by linear interpolation
    between the two nearest of seven points across the window."""
    vints = [round(VINT_LO_V + k * (VINT_HI_V - VINT_LO_V) / 6, 4) for k in range(7)]
    res, _ = ring_sweep(folder, behavioural, [(band, v) for v in vints], 16e-9,
                        f"vint_{tag}_{band}", 8e-9, SHORT_START_S, KVDD_STEP_S)
    freqs = np.array([f for f, _ in res])
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"band {band}: frequency does not rise with vint: "
                         + " ".join(f"{f / 1e6:.0f}" for f in freqs) + " MHz")
    if not freqs[0] <= f_target_hz <= freqs[-1]:
        raise BenchError(f"band {band} does not reach {f_target_hz / 1e6:.0f} MHz inside the "
                         f"vint window ({freqs[0] / 1e6:.0f}...{freqs[-1] / 1e6:.0f} MHz)")
    return float(np.interp(f_target_hz, freqs, vints))


# The ring's feed gates: each feed's Vsg is held in the stages-alone run
FEED_GATES = ("fg", "vc", "di", "dp")


def held_gates_netlist(folder, behavioural, vsg_v, name="blocks_held.sp"):
    """The block netlist with the ring's feed gates held a fixed Vsg below vdd (vsg_v, one value
    for each of FEED_GATES), so that the feed current cannot follow the supply."""
    text = block_netlist(folder, behavioural, name).read_text()
    match = re.search(r"^\.subckt\s+ring\s.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise BenchError("no .subckt ring in the netlist")
    body = match.group(0)
    for node in FEED_GATES:
        if not re.search(rf"\s{node}\s", body):
            raise BenchError(f"the ring has no feed gate {node}: gates cannot be held")
    holds = "".join(f"Vhold{node} vdd {node} {v:.6f}\n" for node, v in zip(FEED_GATES, vsg_v))
    held = re.sub(r"^(\.ends\b[^\n]*)$", holds + r"\1", body, count=1, flags=re.M | re.I)
    path = Path(folder) / name
    path.write_text(text.replace(body, held))
    return path


def kvdd_deck(folder, behavioural, band, vint_v, netlist=None):
    """Ring and bias with both pumps attached and idle, a 10 MHz sine on the whole supply.

    vint sits on the real C_I, started at vint_v by .ic with pre low; vprop returns through the
    real R_P and C_P to the bias's vmid."""
    t_stop = KVDD_START_S + KVDD_SETTLE_S + KVDD_PERIODS / KVDD_RIPPLE_HZ
    include = (header_lines(folder, behavioural, core=False) if netlist is None else
               f".include {os.environ['SIGNOFF_HEADER']}\n.include {netlist}\n")
    pins = " ".join(f"c{k}" for k in range(4))
    pinp = " ".join(f"p{k}" for k in range(4))
    deck = (
        f"VIELO ring supply sensitivity at 10 MHz, band {band}\n" + include
        + f"Vdd vdd 0 SIN({{vdd}} {KVDD_AMPLITUDE_V} {KVDD_RIPPLE_HZ:.6g} {KVDD_START_S:.6g})\n"
        "Ven en 0 {vdd}\n"
        "Xbias en ib_cpi ib_cpp ib_ring ib_dd vmid vdd 0 bias\n"
        "XD3 ib_dd ib_dd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
        "* both pumps idle: up and dn low, pre low\n"
        "Vz z 0 0\n"
        f"Xcpi z vdd z vdd ib_cpi z vmid {pins} vint vhi vlo vdd 0 cp_int\n"
        f"Xcpp z vdd z vdd ib_cpp z vmid {pinp} vprop vdd 0 cp_prop\n"
        + code_sources("c", PUMP_CODE_INT, 4) + code_sources("p", PUMP_CODE_PROP, 4)
        + "Xring vint vprop ib_ring en b0 b1 b2 b3 b4 ck_ring vdd 0 ring\n"
        "Cload ck_ring 0 30f\n"
        + code_sources("b", band, 5)
        + f".ic v(xring.x3)=0 v(vint)={vint_v:.5f}\n"
        + f".tran {KVDD_STEP_S:.4g} {t_stop:.6g} 0 {KVDD_STEP_S:.4g}\n"
        + control("{raw}", "v(ck_ring) v(vint) v(vdd) " + " ".join(f"v(xring.{n})" for n in FEED_GATES),
                  SWEEP_OPTIONS))
    return deck, t_stop


def kvdd_fit(folder, behavioural, band, vint_v, name, held_gates=None):
    """Run the 10 MHz supply deck; the ring frequency fitted to the sine, as a dict:
    kvdd_hz_per_v (signed: positive when the ring speeds up with vdd), magnitude_hz_per_v,
    phase_deg, f_hz, vint_drift_v, and the mean Vsg of each feed gate, vsg_v.

    held_gates = the feed gates' Vsg holds them (the stages' own K_vdd)."""
    netlist = None if held_gates is None else held_gates_netlist(folder, behavioural,
                                                                 held_gates, f"blocks_{name}.sp")
    deck, t_stop = kvdd_deck(folder, behavioural, band, vint_v, netlist)
    data, _ = run_deck(folder, name, deck.replace("{raw}", f"{name}.raw"), t_stop)
    t = data["time"]
    rises = measure.edge_times(t, data["v(ck_ring)"], vdd() / 2, "rise")
    t_fit = KVDD_START_S + KVDD_SETTLE_S
    rises = rises[rises > t_fit]
    if rises.size < 50:
        raise BenchError(f"{name}: {rises.size} ring edges in the fitted window")
    per = np.diff(rises)
    tm = 0.5 * (rises[1:] + rises[:-1])
    w = 2 * np.pi * KVDD_RIPPLE_HZ * (tm - KVDD_START_S)
    basis = np.column_stack([np.sin(w), np.cos(w), np.ones_like(tm), tm - tm[0]])
    coef, *_ = np.linalg.lstsq(basis, 1.0 / per, rcond=None)
    magnitude = np.hypot(coef[0], coef[1]) / KVDD_AMPLITUDE_V

    # a false operating point shows as a ring that creeps by percent in the window, against
    # 0.07% in sound runs
    drift_pct = 100 * coef[3] * (tm[-1] - tm[0]) / coef[2]
    if abs(drift_pct) > 1.0:
        raise BenchError(f"{name}: the ring drifts {drift_pct:+.2f}% in the fitted window, "
                         f"as from a false operating point")
    sel = t > t_fit
    return dict(kvdd_hz_per_v=float(np.sign(coef[0]) * magnitude),
                magnitude_hz_per_v=float(magnitude),
                phase_deg=float(np.degrees(np.arctan2(coef[1], coef[0]))),
                f_hz=float(coef[2]),
                vint_drift_v=float(np.ptp(data["v(vint)"][sel])),
                vsg_v=[float(np.mean(data["v(vdd)"][sel] - data[f"v(xring.{n})"][sel]))
                       for n in FEED_GATES])


def kvdd_hz_per_v(folder, behavioural, band, vint_v):
    """Signed supply sensitivity of the ring with its bias and both pumps attached and idle, at
    10 MHz, in this band at this vint (Hz/V, positive when the ring speeds up with vdd)."""
    return kvdd_fit(folder, behavioural, band, vint_v, f"kvdd_b{band}")["kvdd_hz_per_v"]
