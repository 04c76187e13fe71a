"""Block-bench fits of the loop"""

import numpy as np

from vielo import measure, model
from vielo.ringsweep import (START_S, band_search, ring_fixture, segment_lengths_s,
                              state_frequency_hz, state_pwl)
from vielo.spice import (F_REF_HZ, LOAD_F, OPTIONS_PLAIN, OPTIONS_SETTLE, VINT_HI_V, VINT_LO_V,
                         BenchError, code_sources, control, header_lines, log, run_deck,
                         run_parallel, vdd)

BANDS = 32
VPROP_STEP_V = 0.1
NDIV = 16
CODE_INT = 3
CODE_PROP = 9
DUTY_CODE = 32
RAMP_S = 1e-9                   # ramp of a state change
TABLE_GAIN_BANDS = (0, 5, 12, 31)
TABLE_VINT_STEP_V = 0.25        # the loop's vint stays within 0.25 V of vmid once the band is set
# K_I/f0 of the loop's preset bands, 0.34...0.41/V over the corners (loop bench, CI run of 6ca0736)
RING_KI_NOMINAL = 0.38
TABLE_WARM_S = 20e-9            # from the operating point: within 400 ppm after 15 ns at tt and ff

# the ring's control inputs (its V-to-I gates) and the bias inputs of the ring and the duty
# detector, where a bench leaves those blocks out
CONTROL_LOADS = ("XLi 0 vint 0 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=8\n"
                 "XLp 0 vprop 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=4\n")
BIAS_LOADS = ("XLr ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
              "XLd ib_dd ib_dd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n")


# ---------------------------------------------------------------- ring with its real loads

def loaded_ring_lines(ndiv=NDIV):
    """ck_ring into the real output buffer and divider, behind vielo.ringsweep's ring fixture,
    which the fits run enabled from its operating point: enabled later, the ring creeps for
    microseconds behind its bias filter."""
    return ("* ring output loads: the output buffer into 0.5 pF, and the divider\n"
            "Xbuf ck_ring d0 d1 d2 d3 d4 d5 ck vdd 0 outbuf\n"
            f"Cl ck 0 {LOAD_F}\n"
            "Xdiv ck_ring n0 n1 n2 n3 n4 fb vdd 0 divider\n"
            + code_sources("d", DUTY_CODE, 6) + code_sources("n", ndiv, 5))


def input_load_lines():
    """ck_ring into the real output buffer and a copy of the divider's input stage (its two
    clock inverters and the prescaler's clock spine): the load that ck_ring sees, without the
    divider's own switching, which costs four times the ring's time in a 32-band sweep."""
    return ("* ring output loads: the output buffer into 0.5 pF, and the divider's input stage\n"
            "Xbuf ck_ring d0 d1 d2 d3 d4 d5 ck vdd 0 outbuf\n"
            f"Cl ck 0 {LOAD_F}\n"
            "XDi1n dckb ck_ring 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n"
            "XDi1p dckb ck_ring vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15\n"
            "XDi2n dckp dckb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
            "XDi2p dckp dckb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15\n"
            "CDi1 dckb 0 1f\n"
            "* spine: 4 fF of wire and about 9.4 um of clocked gates\n"
            "CDi2 dckp 0 18f\n"
            + code_sources("d", DUTY_CODE, 6))


def ring_states(bands, vints=None):
    """(band, vint, vprop) of every state of a sweep: vint points across the window at
    vprop = vdd/2 (near vmid), then vprop either side of it at the middle point. Both are
    sources to ground: referred to vmid, their gate currents would move the bias's vmid."""
    vint_mid = round(vdd() / 2, 3)
    vints = vints or (VINT_LO_V, vint_mid, VINT_HI_V)
    points = ([(v, vint_mid) for v in vints]
              + [(vint_mid, vint_mid - VPROP_STEP_V), (vint_mid, vint_mid + VPROP_STEP_V)])
    return [(b, vint, vprop) for b in bands for vint, vprop in points]


def ring_state_lines(states, seg_s, t_warm_s):
    """Band, vint and vprop sources that hold each state for its segment (seg_s, or a list of
    one length a state), after a warm-up in the first state (the ring starts there, and its
    first periods are not counted)."""
    held = [states[0]] + list(states)
    lengths = segment_lengths_s(seg_s, len(states))
    bands = [b for b, _, _ in held]
    lines = ""
    for k in range(5):
        values = [f"{{{(b >> k) & 1}*vdd}}" for b in bands]
        lines += f"Vb{k} b{k} 0 {pwl_after(values, lengths, t_warm_s)}\n"
    lines += f"Vint vint 0 {pwl_after([f'{v}' for _, v, _ in held], lengths, t_warm_s)}\n"
    lines += f"Vprop vprop 0 {pwl_after([f'{d}' for _, _, d in held], lengths, t_warm_s)}\n"
    return lines


def pwl_after(values, seg_s, t_first_s):
    """PWL holding values[0] until t_first_s and values[k] for seg_s each after it (or for the
    k-th of a list of lengths), each change a RAMP_S ramp that ends where its segment begins."""
    lengths = segment_lengths_s(seg_s, len(values) - 1)
    starts = [0.0] + list(t_first_s + np.cumsum(lengths[:-1]))
    return state_pwl(values[1:], starts, RAMP_S)


def ring_sweep_run(folder, behavioural, states, name, seg_s=16e-9, settle_s=6e-9,
                   t_warm_s=START_S, loads=None, max_step_s=12e-12):
    """Frequency of the loaded ring in each (band, vint, vprop) state, and the mean vmid.

    seg_s and settle_s are lengths, or lists of one length a state. Each state's edges are
    counted from its settle time to the start of the ramp into the next state. No device
    bypass: with it the bias starts from a false operating point at ff (vmid 1.14 V) and the
    ring creeps by 35% over the first 150 ns."""
    lengths = segment_lengths_s(seg_s, len(states))
    settles = segment_lengths_s(settle_s, len(states))
    starts = t_warm_s + np.concatenate([[0.0], np.cumsum(lengths)])
    t_end = float(starts[-1])
    deck = (f"VIELO loaded ring sweep: {name}\n"
            + header_lines(folder, behavioural, core=False)
            + ring_fixture(ring_state_lines(states, lengths, t_warm_s), "", vprop_node="vprop",
                           load_f="2f", settled=True)
            + (loads or loaded_ring_lines()) + ".ic v(xring.x3)=0\n"
            + f".tran 10p {t_end:.6g} 0 {max_step_s:.4g}\n"
            + control(f"{name}.raw", "v(ck_ring) v(vmid)", options=OPTIONS_PLAIN))
    data, _ = run_deck(folder, name, deck, t_end)
    t = data["time"]
    times, signs = measure.edge_times(t, data["v(ck_ring)"], vdd() / 2, "both")
    freqs = [state_frequency_hz(times, signs, starts[k] + settles[k],
                                starts[k + 1] - RAMP_S - 0.1e-9)
             for k in range(len(states))]
    vmid = float(np.mean(data["v(vmid)"][t > t_warm_s]))
    return freqs, vmid


def band_fit(points, vmid_v):
    """f = f0 * (1 + ki*(vint - vmid) + kp*(vprop - vmid) + kii*(vint - vmid)^2), least squares
    over the band's (vint, vprop, f) points; returns (f0_hz, ki, kp, kii, worst residual).

    The fit carries a (vprop - vmid)^2 term that it does not return: the proportional V-to-I
    pair bends over the +-0.1 V of the vprop points, and without the term that bend moved f0 by
    about 0.2%, while in lock vprop stays within a few mV of vmid, where the term is nil."""
    x = np.array([p[0] - vmid_v for p in points])
    y = np.array([p[1] - vmid_v for p in points])
    f = np.array([p[2] for p in points])
    basis = np.column_stack([np.ones_like(x), x, y, x * x, y * y])
    coef, *_ = np.linalg.lstsq(basis, f, rcond=None)
    residual = float(np.max(np.abs(basis @ coef - f) / f))
    f0 = coef[0]
    return float(f0), float(coef[1] / f0), float(coef[2] / f0), float(coef[3] / f0), residual


def table_window_s(band):
    """Counting window of a band: two and a half periods of the slowest corner's ring in that
    band at its lowest gain point, vmid - 0.25 V (about 1.1 ns at band 0 and 4 ns at band 31 at
    ss), and at least 2.5 ns. A settled ring's periods scatter by about 0.2 ps at a 12 ps step,
    so one rising and one falling period give the frequency to about 100 ppm."""
    return max(2.5e-9, 2.5 * 1.1e-9 * (1 + 0.1 * band))


def table_states(bands):
    """(band, vint, vprop) of a table deck with (settle, length) of each: every band at
    vint = vprop = vdd/2, then the gain points of the deck's gain bands, in order of frequency.
    A band change moves no control node and settles within 1 ns of its ramp; a step of vint or
    vprop rings in the control path for about 4 ns."""
    vint_mid = round(vdd() / 2, 3)
    states, timing = [], []
    for b in bands:
        states.append((b, vint_mid, vint_mid))
        timing.append((1e-9, RAMP_S + 1e-9 + table_window_s(b)))
    for b in (b for b in TABLE_GAIN_BANDS if b in bands):
        for vint, vprop in ((vint_mid - TABLE_VINT_STEP_V, vint_mid),
                            (vint_mid, vint_mid - VPROP_STEP_V),
                            (vint_mid, vint_mid + VPROP_STEP_V),
                            (vint_mid + TABLE_VINT_STEP_V, vint_mid)):
            states.append((b, vint, vprop))
            timing.append((4e-9, RAMP_S + 4e-9 + table_window_s(b)))
    return states, timing


def ring_table(folder, behavioural=(), sweeps=2):
    """The ring with its bias and its loads: the frequency of every band at vint = vprop = vdd/2,
    and in the bands TABLE_GAIN_BANDS the gains to vint (vdd/2 +- 0.25 V) and vprop
    (vdd/2 +- 0.1 V), each fitted as f = f0 * (1 + ki*(vint - vmid) + kp*(vprop - vmid) +
    kii*(vint - vmid)^2). Between the gain bands the gains are interpolated over the band: they
    are relative gains, set by the control current, and change slowly with the band (most
    between bands 0 and 5, where the ring's fixed delays weigh most). Each band's f0 is its
    frequency at vdd/2 moved to the bias's vmid along those gains.

    The bands run as `sweeps` decks, two at a time, each after a 20 ns warm-up. ck_ring drives
    the output buffer and a copy of the divider's input stage. Returns a dict with vmid_v and
    the lists band_f0_hz, band_ki, band_kp, band_kii (1/V, 1/V^2)."""
    vint_mid = round(vdd() / 2, 3)
    groups = [[int(b) for b in g] for g in np.array_split(np.arange(BANDS), sweeps)]
    jobs = []
    for k, group in enumerate(groups):
        states, timing = table_states(group)
        # <= T/50 of the fastest band in the deck at ff (1.6 GHz at band 0, 0.7 GHz at band 16)
        max_step = 12e-12 if group[0] < BANDS // 2 else 20e-12
        jobs.append(lambda states=states, timing=timing, k=k, max_step=max_step: (
            states, ring_sweep_run(folder, behavioural, states, f"fit_ring{k}",
                                   seg_s=[t[1] for t in timing], settle_s=[t[0] for t in timing],
                                   t_warm_s=TABLE_WARM_S, loads=input_load_lines(),
                                   max_step_s=max_step)))
    results = run_parallel(jobs, workers=2)
    vmid = float(np.mean([r[1][1] for r in results]))
    measured = {b: [] for b in range(BANDS)}
    for states, (freqs, _) in results:
        for (b, vint, vprop), f in zip(states, freqs):
            measured[b].append((vint, vprop, f))

    # gain bands: fitted
    gains = {}
    for b in TABLE_GAIN_BANDS:
        _, ki, kp, kii, residual = band_fit(measured[b], vmid)
        # logged, not raised: a dead V-to-I must show in the loop's and the model's rows
        if ki <= 0 or kp <= 0:
            log(f"ring band {b}: no positive gain (ki {ki:.3g}/V, kp {kp:.3g}/V)")
        gains[b] = (ki, kp, kii)
        log(f"ring band {b}: ki {ki:.4f}/V, kp {kp:.4f}/V, kii {kii:+.4f}/V^2, worst residual "
            f"{residual * 1e6:.0f} ppm")

    # every band: gains between the gain bands, f0 moved from vdd/2 to vmid along them
    table = dict(vmid_v=vmid, band_f0_hz=[], band_ki=[], band_kp=[], band_kii=[])
    offset = vint_mid - vmid
    for b in range(BANDS):
        ki, kp, kii = (float(np.interp(b, TABLE_GAIN_BANDS, [gains[g][j] for g in
                                                              TABLE_GAIN_BANDS]))
                       for j in range(3))
        f_mid = [f for vint, vprop, f in measured[b] if vint == vint_mid and vprop == vint_mid]
        f0 = f_mid[0] / (1 + (ki + kp) * offset + kii * offset ** 2)
        for key, value in (("band_f0_hz", f0), ("band_ki", ki), ("band_kp", kp),
                           ("band_kii", kii)):
            table[key].append(value)
    if np.any(np.diff(table["band_f0_hz"]) >= 0):
        raise BenchError("ring bands are not monotonic (band 0 must be the fastest)")
    log(f"ring table: vmid {vmid:.4f} V, band 0 {table['band_f0_hz'][0] / 1e9:.4f} GHz ... "
        f"band 31 {table['band_f0_hz'][-1] / 1e9:.4f} GHz at vmid")
    return table


def band_count(folder, behavioural, band, name):
    """One count of band search: the loaded ring in one band with vint and vprop at the bias's
    vmid, from its operating point, counted over the band's table window after TABLE_WARM_S.
    Returns (frequency, vmid)."""
    t_count = TABLE_WARM_S + 1e-9
    t_end = t_count + table_window_s(band)
    deck = (f"VIELO loaded ring: band {band} counted at vmid\n"
            + header_lines(folder, behavioural, core=False)
            + ring_fixture(code_sources("b", band, 5), "Bint vint 0 V = v(vmid)\n",
                           vprop_node="vmid", load_f="2f", settled=True)
            + input_load_lines() + ".ic v(xring.x3)=0\n"
            + f".tran 10p {t_end:.6g} 0 12p\n"
            + control(f"{name}.raw", "v(ck_ring) v(vmid)", options=OPTIONS_PLAIN))
    data, _ = run_deck(folder, name, deck, t_end)
    t = data["time"]
    times, signs = measure.edge_times(t, data["v(ck_ring)"], vdd() / 2, "both")
    vmid = float(np.mean(data["v(vmid)"][t > TABLE_WARM_S]))
    return state_frequency_hz(times, signs, t_count, t_end), vmid


def band_refit(folder, behavioural, band, vmid_v, f_mid_hz, f_target_hz):
    """The loop's band measured on its own and fitted as in ring_table: five vint points within
    0.1 V of the vint at which the band's count and a nominal gain put the target (where run 1
    settles and runs 2 and 3 start; the sweep starts there), vmid itself when it lies further
    off (where run 1 starts), and both vprop points at the lock vint. The ring runs at the ten-cycle runs' time step, T/50
    of the target: at half that step the same loaded ring runs 0.15% faster, which would show
    as a hand-over error. Returns the fit (vmid_v, f0_hz, ki, kp, kii), its worst residual and
    the count's error against it at vmid."""
    vprop_mid = round(vdd() / 2, 3)
    x_lock = (f_target_hz / f_mid_hz - 1) / RING_KI_NOMINAL
    v_lock = float(np.clip(vmid_v + x_lock, VINT_LO_V + 0.1, VINT_HI_V - 0.1))
    # the lock point first: a step of vint or vprop kicks the ring's slow nodes (vq, the fixed
    # leg's gate), which keep the kick for microseconds, so only the first state is at its
    # operating point, and the fit must be exact where the loop settles
    vints = [round(v_lock + d, 3) for d in (0.0, -0.1, -0.05, 0.05, 0.1)]
    if abs(vmid_v - v_lock) > 0.1:
        vints.append(round(vmid_v, 3))
    states = ([(band, v, vprop_mid) for v in vints]
              + [(band, round(v_lock, 3), round(vprop_mid + d, 3))
                 for d in (-VPROP_STEP_V, VPROP_STEP_V)])
    freqs, vmid = ring_sweep_run(folder, behavioural, states, f"fit_band{band}",
                                 t_warm_s=TABLE_WARM_S, max_step_s=1 / (50 * f_target_hz))
    f0, ki, kp, kii, residual = band_fit([(v, d, f) for (_, v, d), f in zip(states, freqs)],
                                         vmid)
    count_err = f_mid_hz / f0 - 1
    log(f"band {band} measured around vint {v_lock:.3f} V: f0 {f0 / 1e6:.3f} MHz, ki "
        f"{ki:.4f}/V, kp {kp:.4f}/V, kii {kii:.4f}/V^2, worst residual {residual * 1e6:.0f} "
        f"ppm; the count was {count_err * 1e6:+.0f} ppm at vmid")
    return dict(vmid_v=vmid, f0_hz=f0, ki=ki, kp=kp, kii=kii), residual, count_err


def fine_reach(folder, params, f_target_hz, behavioural=()):
    """The band nearest f_target at vmid, run at the window flags and at vmid (vprop at vmid):
    (1 - f(vlo)/f(vmid), f(vhi)/f(vmid) - 1), the reach that band search can count on."""
    band = model.nearest_band(np.array(params.band_f0_hz), f_target_hz)
    vprop = round(params.vmid_v, 4)
    states = [(band, round(v, 4), vprop) for v in (params.vlo_v, params.vmid_v, params.vhi_v)]
    freqs, _ = ring_sweep_run(folder, behavioural, states, "fit_reach", t_warm_s=TABLE_WARM_S)
    low, mid, high = freqs
    log(f"band {band}: {low / 1e6:.1f} / {mid / 1e6:.1f} / {high / 1e6:.1f} MHz at vint "
        f"{params.vlo_v:.3f} / {params.vmid_v:.3f} / {params.vhi_v:.3f} V")
    return 1 - low / mid, high / mid - 1


def preset_band(table, f_target_hz):
    """Band search's rule on the fitted table at (vmid, vmid)."""
    f0 = table["band_f0_hz"]
    best = model.nearest_band(f0, f_target_hz)
    if abs(f0[best] / f_target_hz - 1) > 0.12:
        raise BenchError(f"no band within 12% of {f_target_hz / 1e6:.0f} MHz at vmid: "
                         f"band {best} at {f0[best] / 1e6:.1f} MHz")
    return best


# ---------------------------------------------------------------- vprop step and divider

def step_pole_s(edges_s, t_step_s, before_s=15e-9, settle_s=5e-9, after_s=30e-9):
    """Equivalent single pole of a frequency step, from ring edge times: the k-th edge is at
    cycle k; lines k = f_a*t + c_a before the step and k = f_b*t + c_b from settle_s after it.
    A pole tau lags the new phase line by (f_b - f_a)*tau cycles at the step, so
    tau = ((f_a - f_b)*t_step + c_a - c_b) / (f_b - f_a). Returns (f_a_hz, f_b_hz, tau_s)."""
    edges = np.asarray(edges_s, dtype=float)
    k = np.arange(edges.size)
    before = (edges > t_step_s - before_s) & (edges < t_step_s)
    after = (edges > t_step_s + settle_s) & (edges < t_step_s + settle_s + after_s)
    if before.sum() < 6 or after.sum() < 10:
        raise BenchError("vprop step: too few ring edges either side of the step")
    f_a, c_a = np.polyfit(edges[before], k[before], 1)
    f_b, c_b = np.polyfit(edges[after], k[after], 1)
    if abs(f_b / f_a - 1) < 0.01:
        raise BenchError(f"vprop step: the ring frequency moves {abs(f_b / f_a - 1) * 100:.2f}% "
                         "(a dead proportional input)")
    tau = ((f_a - f_b) * t_step_s + c_a - c_b) / (f_b - f_a)
    return float(f_a), float(f_b), float(tau)


def ring_step_divider(folder, behavioural, band, vmid_v, ndiv=NDIV):
    """The loaded ring in one band at vint = vprop = vmid (the table's, on sources to ground)
    with steps of vprop, up and then down, and the divider behind it: the control-node pole,
    the delay from the ck_ring edge to the fb edge, fb's 10-90% rise time and the count of
    ck_ring edges between fb edges. Returns a dict with tau_ctrl_s, t_div_s, t_fb_rise_s,
    step_gain_kp (relative gain of the step, 1/V), count_ok and counts."""
    t_up, t_down, t_stop = 25e-9, 65e-9, 105e-9
    ramp = 20e-12
    low, high = f"{vmid_v:.5f}", f"{vmid_v + VPROP_STEP_V:.5f}"
    vprop = (f"PWL(0 {low} {t_up:.6g} {low} {t_up + ramp:.6g} {high} {t_down:.6g} {high} "
             f"{t_down + ramp:.6g} {low})")
    name = "fit_step"
    deck = (f"VIELO loaded ring: vprop step and divider, band {band}\n"
            + header_lines(folder, behavioural, core=False)
            + ring_fixture(code_sources("b", band, 5), f"Vint vint 0 {vmid_v:.5f}\n",
                           vprop_node="vprop", load_f="2f", settled=True)
            + f"Vprop vprop 0 {vprop}\n" + loaded_ring_lines(ndiv) + ".ic v(xring.x3)=0\n"
            + f".tran 5p {t_stop:.6g} 0 10p\n"
            + control(f"{name}.raw", "v(ck_ring) v(fb) v(vmid)"))
    data, _ = run_deck(folder, name, deck, t_stop)
    t = data["time"]
    rises = measure.edge_times(t, data["v(ck_ring)"], vdd() / 2, "rise")
    fb = measure.edge_times(t, data["v(fb)"], vdd() / 2, "rise")

    # control-node pole, from both steps
    fits = [step_pole_s(rises, t_up), step_pole_s(rises, t_down)]
    tau = float(np.mean([fit[2] for fit in fits]))
    gains = [abs(fit[1] - fit[0]) / min(fit[0], fit[1]) / VPROP_STEP_V for fit in fits]
    log(f"vprop step, band {band}: tau {fits[0][2] * 1e12:.0f} ps up, {fits[1][2] * 1e12:.0f} ps "
        f"down, kp {gains[0]:.4f} / {gains[1]:.4f} 1/V")

    # divider: count and delay
    fb = fb[fb > 20e-9]
    if fb.size < 4:
        raise BenchError(f"divider: {fb.size} fb edges after 20 ns (divider or ring dead)")
    counts = [int(np.sum((rises > a) & (rises <= b))) for a, b in zip(fb[:-1], fb[1:])]
    count_ok = all(c == ndiv for c in counts)
    before = np.searchsorted(rises, fb) - 1
    if np.any(before < 0):
        raise BenchError("divider: fb edge before the first ck_ring edge")
    delays = fb - rises[before]
    low = measure.edge_times(t, data["v(fb)"], 0.1 * vdd(), "rise")
    high = measure.edge_times(t, data["v(fb)"], 0.9 * vdd(), "rise")
    rise = [h - lo for lo in low[low > 20e-9] for h in high[high > lo][:1]]
    if not rise:
        raise BenchError("divider: no whole fb rising edge")
    log(f"divider: counts {counts}, ck_ring rise to fb rise {np.mean(delays) * 1e12:.1f} ps, "
        f"fb rise time {np.mean(rise) * 1e12:.1f} ps")
    return dict(tau_ctrl_s=tau, t_div_s=float(np.mean(delays)), t_fb_rise_s=float(np.mean(rise)),
                step_gain_kp=float(np.mean(gains)), count_ok=count_ok, counts=counts)


# ---------------------------------------------------------------- pumps

def pump_schedule():
    """Phase offsets (fb edge minus ref edge) of the pump run's compared cycles: one late and one
    early pulse, each followed by quiet cycles in which vprop decays."""
    late, early = 0.5e-9, -0.5e-9
    return [0.0, late, 0.0, 0.0, 0.0, early, 0.0, 0.0, 0.0, 0.0]


def pump_gains(folder, behavioural=(), code_int=CODE_INT, code_prop=CODE_PROP):
    """PFD, both pumps and bias with their loop loads, driven by a reference and a feedback
    source with one late and one early feedback edge (0.5 ns) after quiet cycles.

    Returns i_unit_int_a (unit current of CP_INT referred to the nominal C_I: the step of vint
    per pulse times c_i_f, over the pulse width and code + 1), i_unit_prop_a and c_p_f (the area
    of vprop - vmid per pulse over r_p_ohm, the decay time over r_p_ohm), the nominal c_i_f and
    r_p_ohm, t_reset_s (the PFD's up pulse width at zero offset) and the drift of vint and
    vprop at zero offset."""
    c_i, r_p = 10e-12, 10e3
    offsets = pump_schedule()
    t_first = 40e-9                       # pre released at 20 ns
    period = 1 / F_REF_HZ
    ref_times = [t_first + k * period for k in range(len(offsets))]
    fb_times = [t + d for t, d in zip(ref_times, offsets)]
    t_stop = ref_times[-1] + period

    def edges(times):
        pts = ["0 0"]
        for t in times:
            pts += [f"{t - 25e-12:.6g} 0", f"{t + 25e-12:.6g} {{vdd}}",
                    f"{t + period / 2 - 25e-12:.6g} {{vdd}}", f"{t + period / 2 + 25e-12:.6g} 0"]
        return "PWL(" + " ".join(pts) + ")"

    name = "fit_pump"
    deck = ("VIELO PFD and pumps: charge of one late and one early feedback edge\n"
            + header_lines(folder, behavioural, core=False)
            + "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n"
            + "Xbias en ib_cpi ib_cpp ib_ring ib_dd vmid vdd 0 bias\n"
            + BIAS_LOADS
            + f"Vrefs refs 0 {edges(ref_times)}\nRref refs ref 50\n"
            + f"Vfbs fbs 0 {edges(fb_times)}\nRfb fbs fb 50\n"
            + "Cwref ref 0 5f\nCwfb fb 0 5f\n"
            + "Vpre pre 0 PWL(0 {vdd} 20n {vdd} 20.05n 0)\n"
            + "Xpfd ref fb pre up upb dn dnb vdd 0 pfd\n"
            + "Xcpi up upb dn dnb ib_cpi pre vmid c0 c1 c2 c3 vint vhi vlo vdd 0 cp_int\n"
            + "Xcpp up upb dn dnb ib_cpp pre vmid p0 p1 p2 p3 vprop vdd 0 cp_prop\n"
            + CONTROL_LOADS
            + code_sources("c", code_int, 4) + code_sources("p", code_prop, 4)
            + f".tran 5p {t_stop:.6g} 0 200p\n"
            + control(f"{name}.raw", "v(vint) v(vprop) v(vmid) v(up) v(dn)",
                      options=OPTIONS_SETTLE))
    data, _ = run_deck(folder, name, deck, t_stop)
    t = data["time"]
    vint, vprop, vmid = data["v(vint)"], data["v(vprop)"], data["v(vmid)"]
    level = vdd() / 2

    def at(values, time):
        return float(np.interp(time, t, values))

    # vint: step across each pulse against the quiet cycles' drift
    before = [at(vint, r - 1.5e-9) for r in ref_times] + [at(vint, t_stop - 1e-9)]
    steps = np.diff(before)
    quiet = [steps[k] for k, d in enumerate(offsets) if d == 0]
    drift = float(np.mean(quiet))
    late, early = max(offsets), min(offsets)
    k_late, k_early = offsets.index(late), offsets.index(early)
    dv_per_s = (steps[k_late] - steps[k_early]) / (late - early)
    i_unit_int = dv_per_s * c_i / (code_int + 1)

    # vprop: area over the pulse and the three quiet cycles after it, against the quiet cycle
    offset = vprop - vmid

    def area(t_from, t_to):
        sel = (t >= t_from) & (t <= t_to)
        return float(np.trapezoid(offset[sel], t[sel]))

    base = area(ref_times[0] - 2e-9, ref_times[1] - 2e-9)
    span = 4
    a_late = area(ref_times[k_late] - 2e-9, ref_times[k_late + span] - 2e-9) - span * base
    a_early = area(ref_times[k_early] - 2e-9, ref_times[k_early + span] - 2e-9) - span * base
    i_prop_r_p = (a_late - a_early) / (late - early)    # I_P * R_P, V
    i_unit_prop = i_prop_r_p / r_p / (code_prop + 1)

    # vprop decay after the late pulse: its time constant is R_P * C_P
    t_peak = ref_times[k_late] + 1.5e-9
    sel = (t > t_peak + 2e-9) & (t < ref_times[k_late + 1] - 2e-9)
    tail = offset[sel] - base / period
    if np.any(tail <= 0):
        raise BenchError("pump run: vprop does not decay towards vmid after the late pulse")
    slope, _ = np.polyfit(t[sel], np.log(tail), 1)
    tau_p = -1 / slope

    # PFD reset pulse, at a quiet cycle
    ups = measure.edge_times(t, data["v(up)"], level, "both")
    rises = ups[0][ups[1] > 0]
    falls = ups[0][ups[1] < 0]
    widths = [f - r for r in rises for f in falls[falls > r][:1] if abs(r - ref_times[0]) < 2e-9]
    if not widths:
        raise BenchError("pump run: no up pulse at the quiet reference edge")
    t_reset = float(widths[0])

    out = dict(i_unit_int_a=float(i_unit_int), i_unit_prop_a=float(i_unit_prop), c_i_f=c_i,
               r_p_ohm=r_p, c_p_f=float(tau_p / r_p), t_reset_s=t_reset,
               vint_drift_v_per_s=drift / period,
               vprop_offset_v=float(base / period))
    log(f"pumps: I_I {i_unit_int * (code_int + 1) * 1e6:.2f} uA at code {code_int} (into 10 pF), "
        f"I_P*R_P {i_prop_r_p:.4f} V at code {code_prop}, R_P*C_P {tau_p * 1e9:.2f} ns, "
        f"reset pulse {t_reset * 1e12:.0f} ps, vint drift {drift / period * 1e-3:.3f} mV/us, "
        f"vprop offset {base / period * 1e3:.2f} mV")
    return out


# ---------------------------------------------------------------- all of one corner

def loop_params(folder, behavioural=(), f_target_hz=NDIV * F_REF_HZ, ndiv=NDIV):
    """Every fit of this corner as vielo.model.Params fields (a dict; the supply sensitivity and
    the window flags are not measured here and are left out): the preset band chosen by band
    search's counts and measured on its own (band_refit), the vprop step and divider, and the
    pumps. Bands other than the preset one keep the model's design values: the loop and power
    benches run the model in that band alone. Returns (params, details)."""
    counts = {}

    def count(band):
        if band not in counts:
            counts[band] = band_count(folder, behavioural, band,
                                      f"count{int(f_target_hz / 1e6)}_{band}")
            log(f"band {band}: {counts[band][0] / 1e6:.2f} MHz at vmid")
        return counts[band][0]

    (band, f_mid), pumps = run_parallel([lambda: band_search(count, f_target_hz),
                                         lambda: pump_gains(folder, behavioural)], workers=2)
    vmid_count = counts[band][1]
    (fitted, residual, count_err), step = run_parallel(
        [lambda: band_refit(folder, behavioural, band, vmid_count, f_mid, f_target_hz),
         lambda: ring_step_divider(folder, behavioural, band, vmid_count, ndiv)],
        workers=2)
    if not step["count_ok"]:
        raise BenchError(f"divider does not divide by {ndiv}: counts {step['counts']}")
    design = model.Params()
    bands = dict(band_f0_hz=list(design.band_f0_hz), band_ki=list(design.band_ki),
                 band_kp=list(design.band_kp), band_kii=list(design.band_kii))
    for key, value in (("band_f0_hz", fitted["f0_hz"]), ("band_ki", fitted["ki"]),
                       ("band_kp", fitted["kp"]), ("band_kii", fitted["kii"])):
        bands[key][band] = value
    params = dict(vdd_v=vdd(), f_ref_hz=F_REF_HZ, vmid_v=fitted["vmid_v"], **bands,
                  tau_ctrl_s=step["tau_ctrl_s"], t_div_s=step["t_div_s"],
                  **{k: pumps[k] for k in ("i_unit_int_a", "i_unit_prop_a", "c_i_f", "r_p_ohm",
                                           "c_p_f", "t_reset_s")})
    details = dict(band=band, counts=counts, step=step, pumps=pumps, band_residual=residual,
                   count_err=count_err)
    return params, details
