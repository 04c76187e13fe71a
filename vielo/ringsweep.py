"""Ring with its bias swept through band and control states, shared by the ring, kvdd, loop
and model benches: frequency and duty of every state, and the band preset as band search
makes it."""

import numpy as np

from vielo import measure
from vielo.spice import BenchError, control, header_lines, log, pwl, run_deck, vdd


def ring_fixture(band_lines, vint_line, vprop_node="vmid", load_f="30f"):
    """Ring and bias; band bits and vint from the given sources, vprop at vprop_node."""
    return (
        "Vdd vdd 0 {vdd}\n"
        "Ven en 0 {vdd}\n"
        "Venr enr 0 PWL(0 0 1n 0 1.05n {vdd})\n"
        "Xbias en ib_cpi ib_cpp ib_ring ib_dd vmid vdd 0 bias\n"
        "* the other bias outputs into diode loads like their blocks' mirror inputs\n"
        "XD1 ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
        "XD2 ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
        "XD3 ib_dd ib_dd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
        f"{vint_line}"
        f"Xring vint {vprop_node} ib_ring enr b0 b1 b2 b3 b4 ck_ring vdd 0 ring\n"
        "* ring output load: the output buffer's and the divider's inputs\n"
        f"Cload ck_ring 0 {load_f}\n"
        f"{band_lines}"
    )


def ring_sweep(folder, behavioural, states, seg_s, name, settle_s):
    """Run the ring through (band, vint or None for vmid) states; (frequency, duty) of each,
    and the mean vmid."""
    n = len(states)
    band_lines = ""
    for k in range(5):
        vals = [f"{{{(b >> k) & 1}*vdd}}" for b, _ in states]
        band_lines += f"Vb{k} b{k} 0 {pwl(vals, seg_s)}\n"
    if all(v is None for _, v in states):
        vint_line = "Vint vint vmid 0\n"
    else:
        if any(v is None for _, v in states):
            raise BenchError("ring_sweep: mix of vmid and fixed vint is not supported")
        vint_line = f"Vint vint 0 {pwl([f'{v}' for _, v in states], seg_s)}\n"
    t_stop = n * seg_s
    deck = (f"VIELO ring with bias: {name}\n" + header_lines(folder, behavioural, core=False)
            + ring_fixture(band_lines, vint_line)
            + ".tran 10p {:.6g} 0 12p\n".format(t_stop)   # <= T/50 up to 1.6 GHz
            + control(f"{name}.raw", "v(ck_ring) v(vmid)"))
    data, _ = run_deck(folder, name, deck, t_stop)
    t, v = data["time"], data["v(ck_ring)"]
    times, signs = measure.edge_times(t, v, vdd() / 2, "both")
    rises = times[signs > 0]
    out = []
    for k in range(n):
        t0, t1 = k * seg_s + settle_s, (k + 1) * seg_s - 0.2e-9
        out.append((measure.mean_frequency_hz(rises, t0, t1), measure.duty_pct(times, signs, t0, t1)))
    vmid = float(np.mean(data["v(vmid)"][t > settle_s]))
    return out, vmid


def band_at_vmid_hz(folder, behavioural, band, tag):
    res, _ = ring_sweep(folder, behavioural, [(band, None)], 60e-9, f"band{tag}_{band}", 30e-9)
    return res[0][0]


def preset_band(folder, behavioural, f_target_hz):
    """The band whose frequency at (vmid, vmid) is nearest the target, by a binary search over
    the 32 bands (band 0 fastest) and one more count of the neighbour, as the logic does."""
    seen = {}

    def f_of(b):
        if b not in seen:
            seen[b] = band_at_vmid_hz(folder, behavioural, b, f"{int(f_target_hz / 1e6)}")
            log(f"band {b}: {seen[b] / 1e6:.1f} MHz at vmid")
        return seen[b]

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
