#!/usr/bin/env python3
"""PFD and charge pump bench"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import measure  # noqa: E402
from vielo.spice import (OPTIONS_CHARGE, T_REF_S, VINT_HI_V, VINT_LO_V, BenchError,  # noqa: E402
                         code_sources, header_lines, log, print_cpu, run_deck, run_parallel,
                         vdd, workdir)

CI_CODES = (1, 3)           # ends of the pump-code table's integral codes: 10 and 20 uA
CI_CODE = 3                 # code of the gain row, the reset pulse and the flags
CP_CODE = 9                 # proportional pump at 50 uA
VINT_LOCK_V = 0.85          # vint at lock near 800 MHz, taken from the loop runs (0.82...1.04 V)
PHASES_S = np.round(np.arange(-60, 60.1, 5), 1) * 1e-12
CYCLES_PER_POINT = 1        # neighbouring points differ by 5 ps: the last cycle has settled
LEAD_CYCLES = 1             # at the first point: the second cycle after the start has settled
T_WARM_S = 800e-9           # bias started, vmid and the balance loop settled
T_START_S = 100e-9          # first edge of a sweep: the balance loop settles from its snapshot
T_START_FLOOR_S = 40e-9     # the behavioural bias needs no start
EDGE_S = 50e-12             # 0...100% edge of the ref and fb sources
FLOOR_STEP_S = 2e-12        # largest time step of the behavioural floor
SOURCE_OHM = 1e3            # output resistance of a small on-chip driver
SLOPE_SPAN_S = 20e-12       # slope fitted over |phase error| <= 20 ps
SAMPLE_SPAN_S = 25e-12      # sweep of a mismatch sample: |phase error| <= 25 ps
FLAG_RAMP_S = 20e-6         # vint ramp for the flag thresholds: 55 mV/us
PRE_PHASES_S = (1e-9, -1e-9)    # feedback late, then early, while pre holds the loop open
PRE_START_S = 100e-9

# The charge-accurate tolerances with ngspice's default trtol: the charge a cycle stays within
# the trtol 1 run's own cycle-to-cycle scatter, at about half its time points. A PWL corner
# inside the transistor decks' edges broke that, so only the floor's edges have one.
OPTIONS_PUMP = OPTIONS_CHARGE.replace("trtol=1", "trtol=7")


# The sweeps start from a snapshot of the bias, the PFD and the proportional pump, taken at the
# end of one warm-up run a corner (or a mismatch sample) in which the bias starts on a rising en.
# Started that way on its own, each sweep spent a tenth of its time points on the start, and at
# vint 0.40 V the integral pump's balance loop still rang when the sweep began (+-0.035 fC a
# cycle, a 0.8 us period, settled after 1.7 us; tt, scratch runs). From its operating point the
# bias stays off or the balance loop latches 0.55 V off vint. The snapshot holds the integral
# pump's dummy node at vint, which the balance loop trims within 100 ns.
SNAPSHOT_BLOCKS = ("xbias.", "xpfd.", "xcpp.")
SNAPSHOT_NETS = ("vmid", "ib_cpi", "ib_cpp", "ib_ring", "ib_dd", "up", "upb", "dn", "dnb")
SNAPSHOT_LEAST = 60         # nodes of those blocks and nets
VMID_DRIFT_V = 1e-3         # vmid in a sweep against the snapshot


# ---------------------------------------------------------------- stimulus

def edge_times_s(t_start_s):
    """Reference and feedback rising edges: lead-in cycles, then every phase point for
    CYCLES_PER_POINT cycles."""
    phases = np.concatenate([np.full(LEAD_CYCLES, PHASES_S[0]),
                             np.repeat(PHASES_S, CYCLES_PER_POINT)])
    ref = t_start_s + T_REF_S * np.arange(len(phases))
    return ref, ref + phases


def clock_pwl(rises_s, falls_s, behavioural):
    """PWL of a clock with EDGE_S edges at the given rising and falling times.

    For behavioural blocks each edge has a corner where it crosses 0.55 vdd, so that a
    behavioural gate sees every edge at a time point the same distance after its start and its
    threshold does not quantise the phase."""
    if len(rises_s) == 0:
        return "DC 0"
    points = ["0 0"]
    for t, down in zip(rises_s, falls_s):
        points += [f"{t - EDGE_S / 2:.6e} 0"]
        if behavioural:
            points += [f"{t + 0.05 * EDGE_S:.6e} {{0.55*vdd}}"]
        points += [f"{t + EDGE_S / 2:.6e} {{vdd}}", f"{down - EDGE_S / 2:.6e} {{vdd}}"]
        if behavioural:
            points += [f"{down + 0.05 * EDGE_S:.6e} {{0.45*vdd}}"]
        points += [f"{down + EDGE_S / 2:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


START_LINES = ("Ven en 0 PWL(0 0 5n 0 6n {vdd})\n"
               "Vpre pre 0 PWL(0 {vdd} 20n {vdd} 21n 0)\n")


def fixture(vint_line, t_start_s, behavioural, edges=None, code=CI_CODE, start=START_LINES):
    """Bias, PFD and both pumps; ref and fb through a source resistance, vprop held at vmid.
    By default the bias starts on a rising en and pre is high only at the start: it ties vmid
    to the held vint, and vmid takes about 0.3 us to recover.

    The feedback falls with the reference, half a period after the reference edge, so that both
    flip-flops re-arm in one event (two falling edges up to 60 ps apart took 6% more Newton
    iterations in a scratch sweep at tt). The PFD acts on rising edges alone."""
    ref, fb = edges if edges is not None else edge_times_s(t_start_s)
    falls = ref + T_REF_S / 2
    return (
        "Vdd vdd 0 {vdd}\n"
        + start +
        "Xbias en ib_cpi ib_cpp ib_ring ib_dd vmid vdd 0 bias\n"
        "XDring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
        "XDdd ib_dd ib_dd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
        + f"Vref ref_src 0 {clock_pwl(ref, falls, behavioural)}\n"
        f"Vfb fb_src 0 {clock_pwl(fb, falls, behavioural)}\n"
        f"Rref ref_src ref {SOURCE_OHM:g}\n"
        f"Rfb fb_src fb {SOURCE_OHM:g}\n"
        "Xpfd ref fb pre up upb dn dnb vdd 0 pfd\n"
        "Xcpi up upb dn dnb ib_cpi pre vmid c0 c1 c2 c3 vint vhi vlo vdd 0 cp_int\n"
        "Xcpp up upb dn dnb ib_cpp pre vmid p0 p1 p2 p3 vprop vdd 0 cp_prop\n"
        + code_sources("c", code, 4) + code_sources("p", CP_CODE, 4)
        + vint_line
        # vprop at its lock value: the sensor's current is the pump's, R_P carries none
        + "Vprop vprop vmid 0\n"
        # the ring's inputs on vint and vprop: gate load of its V-to-I devices
        + "Cring_int vint 0 20f\nCring_prop vprop 0 20f\n")


def snapshot_start(snapshot, vint_v):
    """en high and pre low from t = 0, the snapshot's nodes held at the operating point, and the
    integral pump's dummy and steered nodes at vint."""
    return ("Ven en 0 {vdd}\nVpre pre 0 0\n" + snapshot
            + f".ic v(xcpi.vdum)={vint_v} v(xcpi.np)={vint_v} v(xcpi.nn)={vint_v}\n")


def sweep_deck(header, behavioural, vint_v, code, t_start_s, name, snapshot=None):
    """Charge sweep at one vint and integral code, from the snapshot when one is given.

    vint is held by an ideal source, so C_I carries no current and the source's current is the
    pump's output: its integral over one reference cycle is the charge a cycle, at the vint
    that the loop would hold. vprop is held at vmid in the same way."""
    if "trtol=7" not in OPTIONS_PUMP:
        raise BenchError("OPTIONS_CHARGE no longer sets trtol=1: the pump's options are unknown")
    ref, _ = edge_times_s(t_start_s)
    t_stop = ref[-1] + T_REF_S
    # the behavioural PFD's outputs ramp in 20 ps: a fine step resolves their charge
    t_max_s = FLOOR_STEP_S if behavioural else 1e-9
    start = START_LINES if snapshot is None else snapshot_start(snapshot, vint_v)
    deck = (f"VIELO pump charge a cycle, integral code {code}, vint {vint_v} V\n"
            + header
            + fixture(f"Vint vint 0 {vint_v}\n", t_start_s, bool(behavioural), code=code,
                      start=start)
            + f".tran 5p {t_stop:.6e} 0 {t_max_s:g}\n"
            + ".control\nset num_threads=1\nset filetype=binary\nrun\n"
            + f"write {name}.raw i(Vint) i(Vprop) v(up) v(dn) v(vmid)\n.endc\n"
            + OPTIONS_PUMP + "\n.end\n")
    return deck, t_stop


def warm_snapshot(folder, header):
    """.ic lines of the bias, the PFD and the proportional pump after T_WARM_S without edges,
    at the integral code CI_CODE and vint at lock."""
    name = "pump_warm"
    t_save = T_WARM_S - 5e-9
    deck = ("VIELO pump warm-up: state for the sweeps\n" + header
            + fixture(f"Vint vint 0 {VINT_LOCK_V}\n", T_WARM_S, False,
                      edges=(np.array([]), np.array([])))
            + f".tran 5p {T_WARM_S:.6e} {t_save:.6e} 1e-09\n"
            + ".control\nset num_threads=1\nset filetype=binary\nrun\n"
            + f"write {name}.raw\n.endc\n"
            + OPTIONS_PUMP + "\n.end\n")
    data, seconds = run_deck(folder, name, deck, T_WARM_S)
    lines = []
    for vector, values in data.items():
        node = vector[2:-1] if vector.startswith("v(") else vector
        if "#" in node or node == "time":
            continue
        if node.startswith(SNAPSHOT_BLOCKS) or node in SNAPSHOT_NETS:
            lines.append(f".ic v({node})={values[-1]:.9g}\n")
    if len(lines) < SNAPSHOT_LEAST or not any(ln.startswith(".ic v(vmid)=") for ln in lines):
        raise BenchError(f"{name}: {len(lines)} nodes in the snapshot, need {SNAPSHOT_LEAST} "
                         "with vmid")
    log(f"{name}: ngspice {seconds:.1f} s, {len(lines)} nodes")
    return "".join(lines)


# ---------------------------------------------------------------- measurement

def charges_fc(t, current_a, ref_s):
    """Charge of each measured cycle, window [edge - T/4, edge + 3T/4), in fC."""
    out = []
    first = LEAD_CYCLES + CYCLES_PER_POINT - 1
    for k in range(first, len(ref_s), CYCLES_PER_POINT):
        t0, t1 = ref_s[k] - T_REF_S / 4, ref_s[k] + 3 * T_REF_S / 4
        if t1 > t[-1]:
            raise BenchError("charge window beyond the end of the run")
        grid = np.concatenate([[t0], t[(t > t0) & (t < t1)], [t1]])
        out.append(np.trapezoid(np.interp(grid, t, current_a), grid) * 1e15)
    return np.array(out)


def zero_cross_s(phases_s, charges):
    """Phase error where the charge a cycle crosses zero, linear between the bracketing points.

    With no crossing inside the sweep, the straight line fitted to the whole sweep is taken
    beyond its end; a sweep whose charge does not rise with phase has no crossing to give."""
    sign = np.sign(charges)
    idx = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(idx) == 0:
        slope, offset = np.polyfit(phases_s, charges, 1)
        if slope <= 0:
            raise BenchError(f"charge does not rise with phase error ({charges.min():.2f}..."
                             f"{charges.max():.2f} fC): no zero crossing")
        log(f"no zero crossing inside {phases_s[0] * 1e12:.0f}...{phases_s[-1] * 1e12:.0f} ps: "
            "taken from the line fitted to the sweep")
        return -offset / slope
    if len(idx) > 1:
        log(f"charge crosses zero {len(idx)} times: the crossing nearest zero phase is taken")
    crossings = []
    for k in idx:
        q0, q1 = charges[k], charges[k + 1]
        frac = 0.0 if q1 == q0 else q0 / (q0 - q1)
        crossings.append(phases_s[k] + frac * (phases_s[k + 1] - phases_s[k]))
    return min(crossings, key=abs)


def slope_fc_per_ps(phases_s, charges):
    """Least-squares slope of charge against phase error over |phase| <= SLOPE_SPAN_S."""
    sel = np.abs(phases_s) <= SLOPE_SPAN_S + 1e-15
    return np.polyfit(phases_s[sel] * 1e12, charges[sel], 1)[0]


def reset_pulse_s(t, up, dn, ref_s):
    """Width of the shorter of the up and dn pulses at zero phase error, at vdd/2."""
    k = LEAD_CYCLES + CYCLES_PER_POINT * int(np.argmin(np.abs(PHASES_S))) + CYCLES_PER_POINT - 1
    widths = []
    for v in (up, dn):
        times, signs = measure.edge_times(t, v, vdd() / 2, "both")
        sel = (times > ref_s[k] - T_REF_S / 4) & (times < ref_s[k] + T_REF_S / 4)
        if list(signs[sel]) != [1, -1]:
            raise BenchError("no single up and dn pulse at zero phase error")
        widths.append(np.diff(times[sel])[0])
    return min(widths)


def sweep(folder, header, behavioural, vint_v, code, t_start_s, tag, snapshot=None):
    """The integral and proportional pumps' charge a cycle at each phase point, and the reset
    pulse at zero phase error."""
    name = f"pump_{tag}"
    deck, t_stop = sweep_deck(header, behavioural, vint_v, code, t_start_s, name, snapshot)
    data, seconds = run_deck(folder, name, deck, t_stop)
    ref, _ = edge_times_s(t_start_s)
    log(f"{name}: ngspice {seconds / len(ref):.2f} s a reference cycle over {len(ref)} cycles")
    t = data["time"]
    if snapshot is not None:
        vmid = data["v(vmid)"][t >= t_start_s - T_REF_S]
        held = float(snapshot.split("v(vmid)=")[1].split()[0])
        if np.max(np.abs(vmid - held)) > VMID_DRIFT_V:
            raise BenchError(f"{name}: vmid moved {np.max(np.abs(vmid - held)) * 1e3:.2f} mV "
                             "from its snapshot: the bias left its running state")
    return (charges_fc(t, data["i(vint)"], ref), charges_fc(t, data["i(vprop)"], ref),
            reset_pulse_s(t, data["v(up)"], data["v(dn)"], ref))


def report_sweep(label, vint_v, q_int, q_prop):
    for p, qi, qp in zip(PHASES_S, q_int, q_prop):
        print(f"# {label}, vint {vint_v:.2f} V  phase {p * 1e12:+6.1f} ps  "
              f"q_int {qi:+8.3f} fC  q_prop {qp:+8.3f} fC")
    zero_int = zero_cross_s(PHASES_S, q_int)
    zero_prop = zero_cross_s(PHASES_S, q_prop)
    return zero_int, zero_prop, slope_fc_per_ps(PHASES_S, q_int), slope_fc_per_ps(PHASES_S, q_prop)


# ---------------------------------------------------------------- pre holds the loop open

def time_high_s(t, v, level, t_from, t_to):
    """Time that v spends above level between t_from and t_to, crossings interpolated."""
    grid = np.concatenate([[t_from], t[(t > t_from) & (t < t_to)], [t_to]])
    above = np.interp(grid, t, v) - level
    total = 0.0
    for t0, t1, a0, a1 in zip(grid[:-1], grid[1:], above[:-1], above[1:]):
        if a0 >= 0 and a1 >= 0:
            total += t1 - t0
        elif a0 >= 0 or a1 >= 0:
            total += (t1 - t0) * max(a0, a1) / abs(a1 - a0)
    return total


def pre_hold(folder, header):
    """With pre high throughout and the feedback edge 1 ns late, then 1 ns early: the widest up
    or dn pulse. pre must hold the PFD in reset, so that band search counts the ring open loop
    (DR-1); vint and vprop sit at vmid, where pre ties them."""
    name = "pump_pre"
    ref = PRE_START_S + T_REF_S * np.arange(LEAD_CYCLES + len(PRE_PHASES_S))
    fb = ref + np.concatenate([np.zeros(LEAD_CYCLES), PRE_PHASES_S])
    t_stop = ref[-1] + T_REF_S
    deck = ("VIELO PFD and pumps with pre held high\n" + header
            + fixture("Vint vint vmid 0\n", PRE_START_S, False, edges=(ref, fb),
                      start=START_LINES.split("Vpre")[0] + "Vpre pre 0 {vdd}\n")
            + f".tran 5p {t_stop:.6e} 0 1e-09\n"
            + ".control\nset num_threads=1\nset filetype=binary\nrun\n"
            + f"write {name}.raw v(up) v(dn)\n.endc\n"
            + OPTIONS_PUMP + "\n.end\n")
    data, _ = run_deck(folder, name, deck, t_stop)
    t = data["time"]
    compared = ref[LEAD_CYCLES:]
    widths = [time_high_s(t, data[v], vdd() / 2, r - T_REF_S / 4, r + T_REF_S / 4)
              for r in compared for v in ("v(up)", "v(dn)")]
    log(f"pre high: up and dn high for {', '.join(f'{w * 1e12:.1f}' for w in widths)} ps "
        f"at the compared edges (fb {', '.join(f'{p * 1e9:+.0f}' for p in PRE_PHASES_S)} ns)")
    return max(widths)


# ---------------------------------------------------------------- window flags

def flag_deck(header, name):
    """vint ramped slowly through the window with the PFD idle."""
    lo, hi = VINT_LO_V - 0.1, VINT_HI_V + 0.1
    t_stop = 1e-6 + FLAG_RAMP_S
    ramp = f"PWL(0 {lo} 1u {lo} {t_stop:.6e} {hi})"
    deck = ("VIELO pump window flags\n" + header
            + "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVpre pre 0 0\nVz z 0 0\n"
            "Xbias en ib_cpi ib_cpp ib_ring ib_dd vmid vdd 0 bias\n"
            "XDring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
            "XDdd ib_dd ib_dd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
            "XDcpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
            "Xcpi z vdd z vdd ib_cpi pre vmid c0 c1 c2 c3 vint vhi vlo vdd 0 cp_int\n"
            + code_sources("c", CI_CODE, 4)
            + f"Vint vint 0 {ramp}\n"
            + f".tran 1n {t_stop:.6e} 0 10n\n"
            + ".control\nset num_threads=1\nset filetype=binary\nrun\n"
            + f"write {name}.raw v(vint) v(vhi) v(vlo)\n.endc\n"
            + ".options method=trap\n.end\n")
    return deck, t_stop


def flag_thresholds_v(folder, header):
    deck, t_stop = flag_deck(header, "pump_flags")
    data, _ = run_deck(folder, "pump_flags", deck, t_stop)
    t, vint = data["time"], data["v(vint)"]
    level = vdd() / 2
    hi_edges = measure.edge_times(t, data["v(vhi)"], level, "rise")
    lo_edges = measure.edge_times(t, data["v(vlo)"], level, "fall")
    if len(hi_edges) != 1 or len(lo_edges) != 1:
        raise BenchError(f"flags switch {len(hi_edges)} (vhi) and {len(lo_edges)} (vlo) times "
                         "on a slow ramp, not once each")
    return float(np.interp(hi_edges[0], t, vint)), float(np.interp(lo_edges[0], t, vint))


# ---------------------------------------------------------------- bench

def main():
    folder = workdir()
    points = [(code, tag, v) for code in CI_CODES
              for tag, v in (("low", VINT_LO_V), ("lock", VINT_LOCK_V), ("high", VINT_HI_V))]
    sample = os.environ.get("SIGNOFF_SEED")
    # a mismatch sample measures the lock point at both codes and the flags only, one run at a
    # time, so that signoff can run two samples side by side: the window's ends and the floor,
    # which has no mismatch, are run at every corner
    if sample:
        log(f"mismatch sample {sample}: lock point and flags only, phase error -25...+25 ps")
        points = [point for point in points if point[1] == "lock"]
        global PHASES_S
        PHASES_S = PHASES_S[np.abs(PHASES_S) <= SAMPLE_SPAN_S + 1e-15]

    # netlists written once, before the runs start side by side
    behavioural = ("pfd", "cp_int", "cp_prop", "bias")
    header = header_lines(folder, (), core=False)
    workers = 1 if sample else 2

    # warm-up beside the flags and the floor, which need no snapshot
    jobs = [lambda: warm_snapshot(folder, header), lambda: flag_thresholds_v(folder, header)]
    if not sample:
        header_floor = header_lines(folder, behavioural, core=False)
        jobs.append(lambda: sweep(folder, header_floor, behavioural, VINT_LOCK_V, CI_CODE,
                                  T_START_FLOOR_S, "floor"))
    first = run_parallel(jobs, workers=workers)
    snapshot, flags = first[0], first[1]

    # the sweeps
    results = run_parallel([lambda code=code, tag=tag, v=v: sweep(
        folder, header, (), v, code, T_START_S, f"c{code}_{tag}", snapshot)
        for code, tag, v in points], workers=workers)

    for (code, tag, v), (q_int, q_prop, pulse) in zip(points, results):
        zero_int, zero_prop, slope_int, slope_prop = report_sweep(f"code {code}, {tag}", v,
                                                                  q_int, q_prop)
        print(f"# integral code {code}, vint {v:.2f} V")
        print(f"zero_cross_ps = {zero_int * 1e12:.2f}")
        if code == CI_CODE:
            print(f"slope_fc_per_ps = {slope_int:.5f}")
        else:
            print(f"slope_code{code}_fc_per_ps = {slope_int:.5f}")
        print(f"zero_cross_prop_ps = {zero_prop * 1e12:.2f}")
        print(f"slope_prop_fc_per_ps = {slope_prop:.5f}")
        print(f"q_zero_phase_fc = {q_int[np.argmin(np.abs(PHASES_S))]:.4f}")
        if tag == "lock" and code == CI_CODE:
            print(f"reset_pulse_ps = {pulse * 1e12:.1f}")

    if not sample:
        q_int, q_prop, _ = first[2]
        zero_int, zero_prop, slope_int, _ = report_sweep(f"code {CI_CODE}, floor", VINT_LOCK_V,
                                                         q_int, q_prop)
        print(f"# numerical floor: behavioural PFD, pumps and bias, integral code {CI_CODE}")
        print(f"floor_zero_cross_ps = {zero_int * 1e12:.3f}")
        print(f"floor_zero_cross_prop_ps = {zero_prop * 1e12:.3f}")
        print(f"floor_slope_fc_per_ps = {slope_int:.5f}")

    vhi_v, vlo_v = flags
    print(f"vhi_v = {vhi_v:.4f}")
    print(f"vlo_v = {vlo_v:.4f}")
    print_cpu()


def pulse_main():
    """The PFD's reset pulse alone: a short run at zero phase error with both pumps and the bias
    as its loads, so that a fault in the PFD is judged on a run of seconds; beside it the short
    run with pre held high."""
    global PHASES_S
    PHASES_S = np.array([0.0])
    folder = workdir()
    header = header_lines(folder, (), core=False)
    # 100 ns in: the bias running, so the pulse sees the pumps' gate loads
    (_, _, pulse), pre_pulse = run_parallel(
        [lambda: sweep(folder, header, (), VINT_LOCK_V, CI_CODE, 100e-9, "pulse"),
         lambda: pre_hold(folder, header)], workers=2)
    print(f"reset_pulse_ps = {pulse * 1e12:.1f}")
    print(f"pre_pulse_ps = {pre_pulse * 1e12:.1f}")
    print_cpu()


if __name__ == "__main__":
    try:
        pulse_main() if sys.argv[1:] == ["--pulse"] else main()
    except (BenchError, measure.MeasurementError) as exc:
        print(f"pump: {exc}", file=sys.stderr)
        sys.exit(1)
