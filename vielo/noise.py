"""Loop phase-noise estimate"""

import math
import os
import re
from pathlib import Path

import numpy as np

from vielo import measure, model
from vielo.ringsweep import ring_fixture
from vielo.spice import (F_REF_HZ, T_REF_S, BenchError, code_sources, control, header_lines, log,
                         run_deck, run_ngspice, run_parallel, vdd)

KICKS = 20                  # charge kicks, one every KICK_CYCLES ring periods, each 1/KICKS later
KICK_CYCLES = 3
KICK_Q_C = 4e-15            # ~3% of the stage node's swing charge: linear, well above numeric noise
KICK_WIDTH_S = 10e-12
KICK_GUARD = 0.02           # share of a period either side of a kick, where no edge is used
KICK_SETTLE_S = 15e-9       # the ring starts from its operating point and settles its amplitude
CYCLE_POINTS = 24           # .noise points of the ring's cycle (a multiple of the three stages)
STAGE_NODES = ("x1", "x2", "x3")
NOISE_SWEEP = "dec 4 1e3 1e10"
JITTER_BAND_HZ = (10e3, 25e6)
SOURCES = ("ring", "ctrl", "pump", "bias", "div_pfd")
EDGE_NOISE_BAND_HZ = 100e9  # static output node noise integrated to its own pole (kT/C)
GAIN_FREQ_HZ = 100e3        # the ring's gain from vint, well below the control path's poles
RING_GAIN_RATIO_RANGE = (0.5, 2.0)
FILTER_NETS = ("fd", "fg")  # the fixed leg's filter resistor, printed on its own

# reltol 1e-4 gives h within 0.03 ps/fC of reltol 1e-5 at tt, in half the time steps
_OPTIONS_KICK = ".options method=trap reltol=1e-4 chgtol=1e-16"
_SUBPART = re.compile(r"(^|[._])(1overf|thermal|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")


# ---------------------------------------------------------------- .noise output

def read_ascii_raw(path):
    """{vector: array} of the one real plot in an ngspice ascii raw file."""
    text = Path(path).read_text()
    try:
        head, values = text.split("\nValues:\n", 1)
        names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.split("\nVariables:\n", 1)[1], re.M)
        points = int(re.search(r"No\. Points:\s+(\d+)", head).group(1))
        if len(names) != int(re.search(r"No\. Variables:\s+(\d+)", head).group(1)):
            raise ValueError("variable count")
        numbers = np.array(values.split(), dtype=float).reshape(points, len(names) + 1)
    except (ValueError, AttributeError, IndexError) as exc:
        raise BenchError(f"{path}: not an ngspice ascii raw file") from exc
    return {name: numbers[:, k + 1] for k, name in enumerate(names)}


def device_noise(vectors, part=None):
    """Noise power density (unit^2/Hz) by device from a .noise plot, summed over the elements of
    a kit subcircuit (a resistor's two ends); device names as subcircuit paths (xring.xmnd).
    With part (1overf, thermal, id, ...), only that generator of each device."""
    out = {}
    for name, density in vectors.items():
        if not name.startswith("onoise") or name in ("onoise_spectrum", "onoise_total"):
            continue
        parts = re.split(r"[._]", name, maxsplit=1)[1].split(".")
        found = _SUBPART.search(parts[-1])
        if found:
            # a FET's generator is a name of its own (m....nfet_01v8.1overf), a resistor's a
            # suffix of its element (rend1_1overf)
            if part is None or found.group(2) != part:
                continue
            if found.start() == 0:
                parts = parts[:-1]
        elif part is not None:
            continue
        if len(parts) < 3:
            continue
        key = ".".join(parts[1:-1])
        out[key] = out.get(key, 0.0) + np.asarray(density) ** 2
    if not out and part is None:
        raise BenchError(".noise: no device contributions in the output")
    return out


def noise_commands(output, source, name, run, sweep=NOISE_SWEEP):
    """The run-th .noise of a deck (from 0): its spectrum and per-device densities (plot
    noise<2*run+1>, the integrated noise being the next plot) go to NAME.raw (ascii)."""
    return (f"noise {output} {source} {sweep} 1\n"
            f"setplot noise{2 * run + 1}\n"
            f"write {name}.raw all\n")


# ---------------------------------------------------------------- ring: impulse sensitivity

def ring_body():
    """The ring's subcircuit as the benches simulate it (schematic or extraction)."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise BenchError("SIGNOFF_NETLIST is not set or missing: run through signoff")
    body = re.search(r"^\.subckt\s+ring\s.*?^\.ends", Path(path).read_text(), re.S | re.M | re.I)
    if not body:
        raise BenchError("no ring subcircuit in the netlist")
    return body.group(0)


def ring_netlist_check():
    """The noise decks probe the ring's stage nodes by name: fail if it has none."""
    body = ring_body()
    for node in STAGE_NODES:
        if not re.search(rf"\s{node}\s", body):
            raise BenchError(f"the ring has no stage node {node}: the noise bench probes x1...x3")


def kick_times_s(period_s):
    return np.array([KICK_SETTLE_S + m * (KICK_CYCLES + 1.0 / KICKS) * period_s
                     for m in range(KICKS)])


def stage_mid_v(t, v):
    """Middle of a stage node's swing after the ring has settled: the stages swing between
    ground and their own supply node, not vdd, so vdd/2 may lie near or above their top."""
    settled = v[t > KICK_SETTLE_S / 2]
    if settled.size == 0:
        raise BenchError("ring kicks: no stage node voltage after the ring has settled")
    return 0.5 * (float(np.min(settled)) + float(np.max(settled)))


def ring_kick_run(folder, band, vint_v, f_hz):
    """The ring with its bias at (band, vint, vprop = vmid), charge kicks into x1: the impulse
    sensitivity h(x) = shift of the later edges / kick charge (s/C) at the phase x of each kick
    after x1's rising edge, and the stage node voltages at CYCLE_POINTS points of a clean cycle."""
    period = 1.0 / f_hz
    kicks = kick_times_s(period)
    points = ["0 0"]
    for t in kicks:
        points += [f"{t - KICK_WIDTH_S / 2:.6e} 0", f"{t:.6e} {2 * KICK_Q_C / KICK_WIDTH_S:.6e}",
                   f"{t + KICK_WIDTH_S / 2:.6e} 0"]
    t_stop = kicks[-1] + (KICK_CYCLES + 1) * period
    step = period / 150
    probes = " ".join(f"v(xring.{n})" for n in STAGE_NODES)
    deck = (f"VIELO ring impulse sensitivity, band {band}\n"
            + header_lines(folder, (), core=False)
            + ring_fixture(code_sources("b", band, 5), f"Vint vint 0 {vint_v:.5f}\n",
                           settled=True)
            + "* kicks of charge into stage node x1\n"
            + f"Ikick 0 xring.x1 PWL({' '.join(points)})\n"
            + f".ic v(xring.x3)=0\n.tran {step:.4g} {t_stop:.6e} 0 {step:.4g}\n"
            + control("ring_kicks.raw", probes, options=_OPTIONS_KICK))
    data, seconds = run_deck(folder, "ring_kicks", deck, t_stop)
    log(f"ring kicks: {seconds / (t_stop * 1e9):.2f} s of ngspice a simulated ns")
    t = data["time"]
    edges = measure.edge_times(t, data["v(xring.x1)"], stage_mid_v(t, data["v(xring.x1)"]),
                               "rise")
    shifts, phases, period_run = kick_shifts(edges, kicks)
    order = np.argsort(phases)
    isf = dict(phase=phases[order], h_s_per_c=shifts[order] / KICK_Q_C, period_s=period_run)

    # stage node voltages over the last clean cycle before the first kick
    start = edges[edges < kicks[0] - period_run][-1]
    times = start + period_run * np.arange(CYCLE_POINTS) / CYCLE_POINTS
    isf["ops_v"] = np.column_stack([np.interp(times, t, data[f"v(xring.{n})"])
                                    for n in STAGE_NODES])
    log(f"ring kicks: {1e-6 / period_run:.1f} MHz, h from {isf['h_s_per_c'].min() * 1e-3:.2f} to "
        f"{isf['h_s_per_c'].max() * 1e-3:.2f} ps/fC")
    return isf


def kick_shifts(edges, kicks):
    """Each kick's shift of the later edges: a line e_n = a + b*n through the edges of the
    intervals before and after the kick, plus the shift after it (least squares, the first edge
    after a kick left out while the stage recovers, and any edge within KICK_GUARD of a period
    of a kick). Returns the shifts, the kick phases after the previous rising edge (0...1) and
    the period."""
    period = float(np.median(np.diff(edges)))
    kicks = np.asarray(kicks, dtype=float)
    guard = KICK_GUARD * period
    bounds = np.concatenate([[kicks[0] - (KICK_CYCLES + 0.5) * period], kicks,
                             [kicks[-1] + (KICK_CYCLES + 0.5) * period]])
    if edges[0] > bounds[0] or edges[-1] < bounds[-1] - period:
        raise BenchError("ring kicks: the run does not cover the kicks with clean edges")
    shifts, phases, residuals = [], [], []
    for m in range(len(kicks)):
        before = edges[(edges > bounds[m]) & (edges <= bounds[m + 1])]
        after = edges[(edges > bounds[m + 1]) & (edges <= bounds[m + 2])]
        if m > 0:
            before = before[1:]
        after = after[1:]
        # an edge that a kick lands on takes only part of its charge: left out
        before, after = (x[np.min(np.abs(x[:, None] - kicks[None, :]), axis=1) > guard]
                         for x in (before, after))
        if before.size < 1 or after.size < 1 or before.size + after.size < 3:
            raise BenchError(f"ring kicks: too few clean edges around kick {m}")
        e = np.concatenate([before, after])
        n = np.round((e - e[0]) / period)
        basis = np.column_stack([np.ones_like(n), n, np.r_[np.zeros(before.size),
                                                          np.ones(after.size)]])
        coef, *_ = np.linalg.lstsq(basis, e, rcond=None)
        residuals.append(np.max(np.abs(basis @ coef - e)))
        shifts.append(coef[2])
        phases.append(((kicks[m] - before[-1]) / coef[1]) % 1.0)
    shifts = np.array(shifts)
    if max(residuals) > 0.05 * np.max(np.abs(shifts)):
        raise BenchError(f"ring kicks: edge fit residual {max(residuals) * 1e15:.0f} fs against "
                         f"shifts of {np.max(np.abs(shifts)) * 1e15:.0f} fs")
    return shifts, np.array(phases), period


# ---------------------------------------------------------------- ring: device noise in its cycle

def ring_noise_fixture(band, vint_v, vmid_v):
    """Ring and bias for .noise: enabled from the operating point, vint the AC input, and vprop
    on a quiet source at vmid. The pump run counts the vmid buffer through R_P, so vprop held on
    the bias's vmid here would count it twice."""
    fixture = ring_fixture(code_sources("b", band, 5), f"Vint vint 0 DC {vint_v:.5f} AC 1\n",
                           vprop_node="vprop_quiet")
    enable = "Venr enr 0 PWL(0 0 1n 0 1.05n {vdd})"
    if enable not in fixture:
        raise BenchError("ring fixture: its enable source is not the one the noise deck replaces")
    return (fixture.replace(enable, "Venr enr 0 {vdd}")
            + "* vprop on a quiet source at this corner's vmid\n"
            + f"Vprop vprop_quiet 0 DC {vmid_v:.5f}\n")


def vint_gain_a_per_v(vectors):
    """|transfer| from the AC source vint to the noise output, onoise/inoise at each frequency."""
    try:
        out, inp = vectors["onoise_spectrum"], vectors["inoise_spectrum"]
    except KeyError as exc:
        raise BenchError(".noise: no onoise or inoise spectrum in the output") from exc
    if not np.all(inp > 0):
        raise BenchError(".noise: input-referred noise not positive, no gain from vint")
    return np.abs(out / inp)


def ring_noise_run(folder, band, vint_v, vmid_v, ops_v):
    """.noise of the ring and its bias with the three stage nodes held at each point of the
    cycle: per device, the noise current into x1 and into x2 (A^2/Hz) at every point, and the
    gain from vint to the current into x1 (A/V) at every point."""
    fixture = ring_noise_fixture(band, vint_v, vmid_v)
    held = "".join(f"Vh{k} xring.{n} 0 {ops_v[0][k]:.5f}\n" for k, n in enumerate(STAGE_NODES))
    commands = ""
    for j, op in enumerate(ops_v):
        commands += "".join(f"alter vh{k} dc = {v:.5f}\n" for k, v in enumerate(op))
        for out in (1, 2):
            commands += noise_commands(f"v(n{out})", "vint", f"ring_noise_{j}_{out}",
                                       2 * j + out - 1)
    deck = (f"VIELO ring noise at points of its cycle, band {band}\n"
            + header_lines(folder, (), core=False) + fixture
            + "* stage nodes held; the current into x1 and x2 as voltages\n" + held
            + "Hn1 n1 0 Vh0 1\nHn2 n2 0 Vh1 1\n"
            + ".control\nset num_threads=1\nset filetype=ascii\n" + commands + ".endc\n.end\n")
    run_ngspice(folder, "ring_noise", deck)
    freqs, into, gains = None, {1: [], 2: []}, []
    for j in range(len(ops_v)):
        for out in (1, 2):
            vectors = read_ascii_raw(Path(folder) / f"ring_noise_{j}_{out}.raw")
            freqs = vectors["frequency"]
            into[out].append(device_noise(vectors))
            if out == 1:
                gains.append(vint_gain_a_per_v(vectors))
    return freqs, into, np.array(gains)


def log_interp(f_hz, freqs, density):
    """A density at f, interpolated on log scales."""
    return np.exp(np.interp(np.log(f_hz), np.log(freqs), np.log(np.asarray(density) + 1e-300)))


def cycle_products(h, rows, freqs, f_hz, common):
    """p = |h|*g at every point of the cycle and every f (CYCLE_POINTS x len(f)), g the square
    root of a device's density row at that point. For a source that reaches all three stage
    nodes, p is summed over them, each one third of a cycle later."""
    g = np.sqrt(np.array([log_interp(f_hz, freqs, row) for row in rows]))
    p = h[:, None] * g
    if common:
        third = CYCLE_POINTS // 3
        p = sum(np.roll(p, -r * third, axis=0) for r in range(3))
    return p


def impulse_sensitivity(isf):
    """|h| (s/C) at the CYCLE_POINTS points of the cycle."""
    phases = np.arange(CYCLE_POINTS) / CYCLE_POINTS
    return np.abs(np.interp(phases, isf["phase"], isf["h_s_per_c"], period=1.0))


def ring_device_rates(isf, freqs, into, f_eval_hz, f_carrier_hz):
    """Time-error rate noise of the free-running ring (1/Hz) at f_eval by (source, device).

    A device's noise current at node x1 is g(x)*n(t); the edge time moves as
    d(tau)/dt = sum over the stage nodes of h(x)*g(x)*n(t), whose low-frequency density is
    mean(p)^2*S_n(f) + (mean(p^2) - mean(p)^2)*S_n(f_carrier), p = |h|*g summed over the nodes
    a device reaches. |h| takes a device's noise to speed (or slow) both edges alike, as for the
    control current. A stage's own devices reach one node (three independent copies); the
    control path and the bias reach all three, each one third of a cycle later."""
    h = impulse_sensitivity(isf)
    devices = sorted(set().union(*(d.keys() for d in into[1])))
    rates = {}
    for device in devices:
        if not device.startswith(("xring.", "xbias.")):
            continue                                    # the fixture's own loads
        s1 = np.array([d.get(device, np.zeros_like(freqs)) for d in into[1]])
        s2 = np.array([d.get(device, np.zeros_like(freqs)) for d in into[2]])
        if not s1.any():
            continue
        common = device.startswith("xbias.") or s2.mean() > 0.05 * s1.mean()
        p_low = cycle_products(h, s1, freqs, f_eval_hz, common)
        p_high = cycle_products(h, s1, freqs, np.array([f_carrier_hz]), common)[:, 0]
        copies = 1 if common else 3
        rate = copies * (p_low.mean(axis=0) ** 2 + (np.mean(p_high ** 2) - p_high.mean() ** 2))
        source = "bias" if device.startswith("xbias.") else ("ctrl" if common else "ring")
        rates[(source, device)] = rate
    return rates


def ring_gain_hz_per_v(isf, freqs, gains, f_carrier_hz):
    """The ring's K_I as the noise estimate sees it: f*mean(p) at GAIN_FREQ_HZ, p = |h|*|dI/dvint|
    summed over the three stage nodes, from the kicks and the gain of the noise run."""
    h = impulse_sensitivity(isf)
    p = cycle_products(h, np.asarray(gains) ** 2, freqs, np.array([GAIN_FREQ_HZ]), True)
    return float(f_carrier_hz * p.mean())


def ring_gain_ratio(k_fit_hz_per_v, k_kick_hz_per_v):
    """K_I fitted over K_I from the kicks and .noise; fails outside RING_GAIN_RATIO_RANGE,
    where the impulse sensitivity or the noise run cannot be trusted."""
    ratio = k_fit_hz_per_v / k_kick_hz_per_v
    low, high = RING_GAIN_RATIO_RANGE
    if not (math.isfinite(ratio) and low <= ratio <= high):
        raise BenchError(f"ring gain: fitted K_I {k_fit_hz_per_v / 1e6:.1f} MHz/V against "
                         f"{k_kick_hz_per_v / 1e6:.1f} MHz/V from the kicks and .noise, ratio "
                         f"{ratio:.3f} outside {low}...{high}: the impulse sensitivity or the "
                         "noise run is wrong")
    return ratio


# ---------------------------------------------------------------- pumps and bias

def pump_noise_run(folder, vint_v, icp_i, icp_p):
    """.noise of both pumps and the bias, idle and with up and dn both on (the reset overlap):
    per device, the current into vint held at its lock value (A^2/Hz) and the voltage at vprop
    (V^2/Hz), each as (frequencies, whole density, flicker part)."""
    lines = ("Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVpre pre 0 0\n"
             "Xbias en ib_cpi ib_cpp ib_ring ib_dd vmid vdd 0 bias\n"
             "XDring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
             "XDdd ib_dd ib_dd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
             "Vup up 0 DC 0 AC 1\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
             "Xcpi up upb dn dnb ib_cpi pre vmid c0 c1 c2 c3 vint vhi vlo vdd 0 cp_int\n"
             "Xcpp up upb dn dnb ib_cpp pre vmid p0 p1 p2 p3 vprop vdd 0 cp_prop\n"
             "* the ring's control input on vprop\n"
             "XMp 0 vprop 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=4\n"
             + code_sources("c", icp_i, 4) + code_sources("p", icp_p, 4)
             + f"Vhold vint 0 {vint_v:.5f}\nHint nint 0 Vhold 1\n")
    level = vdd()
    commands = ""
    for k, (state, (up, dn)) in enumerate((("idle", (0, 0)), ("on", (1, 1)))):
        commands += (f"alter vup dc = {up * level}\nalter vupb dc = {(1 - up) * level}\n"
                     f"alter vdn dc = {dn * level}\nalter vdnb dc = {(1 - dn) * level}\n")
        commands += noise_commands("v(nint)", "vup", f"pump_noise_int_{state}", 2 * k)
        commands += noise_commands("v(vprop)", "vup", f"pump_noise_prop_{state}", 2 * k + 1)
    deck = ("VIELO pump and bias noise\n" + header_lines(folder, (), core=False) + lines
            + ".control\nset num_threads=1\nset filetype=ascii\n" + commands + ".endc\n.end\n")
    run_ngspice(folder, "pump_noise", deck)
    out = {}
    for node in ("int", "prop"):
        for state in ("idle", "on"):
            vectors = read_ascii_raw(Path(folder) / f"pump_noise_{node}_{state}.raw")
            out[(node, state)] = (vectors["frequency"], device_noise(vectors),
                                  device_noise(vectors, "1overf"))
    return out


def switched_density(density, flicker, duty):
    """Low-frequency density of a source that reaches the output for a share duty of each
    reference period: D*white + D^2*flicker.

    The source times a 0/1 gate of mean D: its white part, wide against f_ref, folds into the
    band with the gate's mean square D; its flicker, well below f_ref, passes with the gate's
    mean D, so with D^2 in power. The split is the simulator's own: flicker is each device's
    1/f generator (1overf), white the rest of its density."""
    flicker = np.minimum(np.asarray(flicker, dtype=float), density)
    return duty * (density - flicker) + duty ** 2 * flicker


def pump_frequency_noise(params, band, ndiv, runs, f_eval_hz):
    """Frequency noise of the ring (Hz^2/Hz) from the pumps and their bias by (source, device):
    S_f = K_I^2*S_i/(w*C_I)^2 + K_P^2*S_vprop, both behind the control-node pole. The idle state
    is weighted by 1 - D, the on state (both pumps on for the reset pulse, D = t_reset/T_ref)
    by switched_density. A device that reaches the output in both states (the bias) is counted
    as two sources; its flicker while on then weighs D^2 instead of D, a share of about D
    (1% at a 200 ps reset pulse) of its flicker that goes missing."""
    k_int, k_prop = model.loop_gains_hz_per_v(params, band, ndiv)
    duty = params.t_reset_s / params.t_ref_s()
    w = 2 * np.pi * f_eval_hz
    pole = 1.0 / (1.0 + (w * params.tau_ctrl_s) ** 2)
    out = {}
    for node, gain in (("int", k_int ** 2 / (w * params.c_i_f) ** 2), ("prop", k_prop ** 2)):
        for state in ("idle", "on"):
            freqs, devices, flickers = runs[(node, state)]
            for device, power in devices.items():
                if not device.startswith(("xcpi.", "xcpp.", "xbias.")):
                    continue
                if state == "on":
                    power = switched_density(power, flickers.get(device, 0.0), duty)
                else:
                    power = (1 - duty) * power
                key = ("bias" if device.startswith("xbias.") else "pump", device)
                out[key] = out.get(key, 0.0) + gain * pole * log_interp(f_eval_hz, freqs, power)
    return out


# ---------------------------------------------------------------- divider and PFD

def edge_noise_run(folder, ndiv):
    """Divider and PFD: the slew of the fb, up and dn edges from a short run at N*50 MHz, and the
    noise voltage of those nodes held at each logic state (.noise, integrated to 100 GHz). Returns
    the rms time jitter of one compare (s), from sum over the three edges of (v_n/slew)^2.

    A lower bound: each node's noise is taken at rest in a logic state, while during an edge
    the gates driving it are in their high-gain middle and the noise of every stage before
    it adds up along the chain."""
    period = 1.0 / (ndiv * F_REF_HZ)
    t_stop = 2.2 * T_REF_S          # two divider cycles: fb and dn rise at least once
    lines = ("Vdd vdd 0 {vdd}\nVpre pre 0 0\n"
             f"Vck cks 0 PULSE(0 {{vdd}} 0.2n 40p 40p {period / 2 - 40e-12:.5e} {period:.5e})\n"
             "Rck cks ck_ring 1k\nCck ck_ring 0 5f\n"
             "Xdiv ck_ring n0 n1 n2 n3 n4 fb vdd 0 divider\n"
             f"Vref refs 0 PULSE(0 {{vdd}} {0.5 * T_REF_S:.5e} 50p 50p {T_REF_S / 2:.5e} {T_REF_S:.5e})\n"
             "Rref refs ref 1k\nCwref ref 0 5f\n"
             "Xpfd ref fb pre up upb dn dnb vdd 0 pfd\n"
             "* pump switch loads\nCup up 0 20f\nCupb upb 0 20f\nCdn dn 0 20f\nCdnb dnb 0 20f\n"
             + code_sources("n", ndiv, 5))
    # pre clears the PFD for the first 2 ns: at ss its operating point has up high, which then
    # never rises in the run
    cleared = lines.replace("Vpre pre 0 0\n", "Vpre pre 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)\n")
    deck = ("VIELO divider and PFD edges\n" + header_lines(folder, (), core=False) + cleared
            + f".tran 10p {t_stop:.5e} 0 10p\n"
            + control("edges.raw", "v(fb) v(up) v(dn)"))
    data, _ = run_deck(folder, "edges", deck, t_stop)
    t = data["time"]
    level = vdd() / 2
    slews = {}
    for node in ("fb", "up", "dn"):
        edges = measure.edge_times(t, data[f"v({node})"], level, "rise")
        if edges.size == 0:
            raise BenchError(f"divider and PFD run: no rising edge on {node}")
        dv = np.gradient(data[f"v({node})"], t)
        slews[node] = float(np.interp(edges[0], t, dv))

    # static noise at each logic state
    commands = ""
    for state, (ck, ref) in enumerate(((0, 0), (1, 1))):
        commands += (f"alter vck dc = {ck * vdd()}\nalter vref dc = {ref * vdd()}\n")
        for k, node in enumerate(("fb", "up", "dn")):
            commands += noise_commands(f"v({node})", "vck", f"edge_noise_{node}_{state}",
                                       3 * state + k, f"dec 4 1e3 {EDGE_NOISE_BAND_HZ:.0e}")
    noise_deck = ("VIELO divider and PFD output noise\n" + header_lines(folder, (), core=False)
                  + lines.replace("Vck cks 0 PULSE", "Vck cks 0 DC 0 AC 1 PULSE")
                  + ".control\nset num_threads=1\nset filetype=ascii\n" + commands
                  + ".endc\n.end\n")
    run_ngspice(folder, "edge_noise", noise_deck)
    variance = 0.0
    for node in ("fb", "up", "dn"):
        v2 = []
        for state in (0, 1):
            vectors = read_ascii_raw(Path(folder) / f"edge_noise_{node}_{state}.raw")
            v2.append(np.trapezoid(vectors["onoise_spectrum"] ** 2, vectors["frequency"]))
        variance += np.mean(v2) / slews[node] ** 2
        log(f"edge noise: {node} {math.sqrt(np.mean(v2)) * 1e6:.0f} uV rms, slew "
            f"{slews[node] * 1e-9:.2f} V/ns")
    return math.sqrt(variance)


# ---------------------------------------------------------------- closed loop

def output_phase_noise(params, band, ndiv, icp_i, icp_p, ring, pumps, jitter_compare_s, f_hz):
    """Closed-loop output phase noise S_phi (rad^2/Hz, one-sided) by (source, device): the
    ring, its control path and bias, and the pumps as free-running noise times |1 - H|^2; the
    divider and PFD as white time noise 2*sigma^2/f_ref times |H|^2, one entry (div_pfd, None).
    The reference is noiseless."""
    f0 = ndiv * params.f_ref_hz
    high = model.error_transfer(params, band, ndiv, icp_i, icp_p, f_hz) ** 2
    low = model.closed_loop_gain(params, band, ndiv, icp_i, icp_p, f_hz) ** 2
    out = {}
    for key, rate in ring.items():
        out[key] = (2 * np.pi * f0) ** 2 * rate / (2 * np.pi * f_hz) ** 2 * high
    for key, s_f in pumps.items():
        out[key] = out.get(key, 0.0) + s_f / f_hz ** 2 * high
    out[("div_pfd", None)] = ((2 * np.pi * f0) ** 2 * 2 * jitter_compare_s ** 2
                              / params.f_ref_hz * low)
    return out


def source_phase_noise(s_phi):
    """S_phi by source, summed over its devices; a source without devices is an error."""
    out = {}
    for source in SOURCES:
        curves = [curve for (name, _), curve in s_phi.items() if name == source]
        if not curves:
            raise BenchError(f"noise estimate: no device of source {source} in the runs")
        out[source] = sum(curves)
    return out


def rms_jitter_s(s_phi, f_hz, f0_hz):
    """sqrt(integral of S_phi over the band)/(2*pi*f0): both sidebands, as S_phi is one-sided."""
    return math.sqrt(np.trapezoid(s_phi, f_hz)) / (2 * np.pi * f0_hz)


def ring_resistor_paths(ends):
    """Paths (xring.x12) of the ring's resistors that join the nets ends through resistors alone:
    one device in the schematic, its segments in an extraction."""
    resistors = []
    for line in ring_body().splitlines():
        words = [w for w in line.split() if "=" not in w]
        if len(words) >= 4 and words[0][:1] in "Xx" and "__res_" in words[-1]:
            resistors.append((words[0].lower(), words[1].lower(), words[2].lower()))
    reached, found = {ends[0]}, set()
    grown = True
    while grown:
        grown = False
        for name, a, b in resistors:
            if name not in found and (a in reached or b in reached):
                found.add(name)
                reached |= {a, b}
                grown = True
    if ends[1] not in reached:
        raise BenchError(f"no resistor path between {ends[0]} and {ends[1]} in the ring")
    return sorted(f"xring.{name}" for name in found)


def device_jitter_s(jitter_by_device, devices):
    """rms jitter (s) of devices by their paths (xring.xrfix), over every source they reach and
    every element inside them (a kit resistor's own x0); their noises are independent."""
    found = [j for (_, name), j in jitter_by_device.items()
             if any(name == d or name.startswith(d + ".") for d in devices)]
    if not found:
        raise BenchError(f"noise estimate: none of {' '.join(devices)} in the noise runs")
    return math.sqrt(sum(j ** 2 for j in found))


def jitter_estimate(folder, params, band, ndiv, icp_i, icp_p):
    """The loop's rms jitter (s) over JITTER_BAND_HZ by source and by (source, device), the
    ratio of the fitted K_I to the ring's gain from its kicks and .noise, and the phase-noise
    curves by source.

    The ring's control path and bias reach it as currents into the stage nodes, turned into
    time error by h(x); their rates are scaled by (K_I fitted/K_I from h)^2, so that the
    estimate's gain is the fitted one."""
    ring_netlist_check()
    f0 = ndiv * params.f_ref_hz
    vint = model.lock_vint_v(params, band, f0)
    f_hz = np.logspace(np.log10(JITTER_BAND_HZ[0]), np.log10(JITTER_BAND_HZ[1]), 200)
    f_ring = float(model.ring_frequency_hz(params, band, vint, params.vmid_v))

    def ring_runs():
        isf = ring_kick_run(folder, band, vint, f_ring)
        return isf, ring_noise_run(folder, band, vint, params.vmid_v, isf["ops_v"])

    def other_runs():
        return pump_noise_run(folder, vint, icp_i, icp_p), edge_noise_run(folder, ndiv)

    # the ring's runs beside the pumps', divider's and PFD's
    (isf, (freqs, into, gains)), (pump_runs, compare) = run_parallel([ring_runs, other_runs],
                                                                     workers=2)

    # ring gain against the fit
    f_carrier = 1.0 / isf["period_s"]
    k_fit = model.loop_gains_hz_per_v(params, band, ndiv, vint)[0]
    k_kick = ring_gain_hz_per_v(isf, freqs, gains, f_carrier)
    log(f"ring gain: K_I fitted {k_fit / 1e6:.1f} MHz/V, from the kicks and .noise "
        f"{k_kick / 1e6:.1f} MHz/V at vint {vint:.3f} V")
    ratio = ring_gain_ratio(k_fit, k_kick)

    # free-running noise by device
    ring = ring_device_rates(isf, freqs, into, f_hz, f_carrier)
    ring = {key: rate * (ratio ** 2 if key[0] in ("ctrl", "bias") else 1.0)
            for key, rate in ring.items()}
    pumps = pump_frequency_noise(params, band, ndiv, pump_runs, f_hz)

    # closed loop
    s_phi_devices = output_phase_noise(params, band, ndiv, icp_i, icp_p, ring, pumps, compare,
                                       f_hz)
    s_phi = source_phase_noise(s_phi_devices)
    jitter = {s: rms_jitter_s(s_phi[s], f_hz, f0) for s in SOURCES}
    jitter["total"] = math.sqrt(sum(j ** 2 for j in jitter.values()))
    devices = {key: rms_jitter_s(curve, f_hz, f0) for key, curve in s_phi_devices.items()
               if key[1] is not None}
    return jitter, devices, ratio, f_hz, s_phi
