#!/usr/bin/env python3
"""Band search on transistors from a cold enable"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import measure  # noqa: E402
from vielo.ringsweep import ring_fixture, state_pwl  # noqa: E402
from vielo.spice import (F_REF_HZ, BenchError, control, cpu_seconds, header_lines, log,  # noqa: E402
                         point_name, print_cpu, run_deck, vdd, workdir)

# the point of the range rows where the fastest band is slowest, so that N = 20 needs band 0
POINT = "ss -40 C 1.71 V"
NDIV = 20
COUNT_CYCLES = 64               # band_search.sv: fb edges counted in 64 reference cycles
TARGET = 64
T_EN_S = 10e-9
# band search at N = 20 where every band counts slow: the band and the time after en at which
# the logic sets it (band 16 from reset), as the lock-time case logs it from the logic closed
# around the model at this point; each count starts 8 reference cycles after its band is set
# (the first waits out the bias's 50 cycles), and each step is 8 + 64 cycles and the count's
# hand-over from the fb domain
SEQUENCE = ((16, 0.0), (8, 2.66e-6), (4, 4.22e-6), (2, 5.76e-6), (1, 7.30e-6), (0, 8.84e-6))
FIRST_COUNT_S = 1.16e-6
SETTLE_S = 8 / F_REF_HZ
COUNT_S = COUNT_CYCLES / F_REF_HZ
EDGE_S = 0.2e-9                 # a band bit's edge, as a flip-flop drives it
STEP_S = 25e-12                 # T/44 of band 0 at ss, -40 C: its count within 0.06% of 12 ps
PROBES = "v(ck_ring) v(xring.vc) v(xring.vrs)"


def count_windows_s():
    """(band, start, end) of each count, as time after en."""
    out = []
    for k, (band, t_set) in enumerate(SEQUENCE):
        start = FIRST_COUNT_S if k == 0 else t_set + SETTLE_S
        out.append((band, start, start + COUNT_S))
    return out


def band_lines():
    """The five band bits stepped as band search steps them, from T_EN_S on."""
    starts = [0.0] + [T_EN_S + t for _, t in SEQUENCE[1:]]
    lines = ""
    for bit in range(5):
        values = [f"{{{(band >> bit) & 1}*vdd}}" for band, _ in SEQUENCE]
        lines += f"Vb{bit} b{bit} 0 {state_pwl(values, starts, EDGE_S)}\n"
    return lines


def deck(folder, t_stop):
    """Bias and ring enabled together at T_EN_S, vint and vprop at the bias's vmid, ck_ring into
    the fixture's 30 fF (the output buffer into 0.5 pF and the divider's input stage in its place
    moved band 0's count by 0.05% at ss, -40 C, 1.71 V, at 2.1 times the CPU)."""
    return (
        "VIELO band search from a cold enable\n" + header_lines(folder, [], core=False)
        + ring_fixture(band_lines(), "Eint vint 0 vmid 0 1\n", cold_enable_s=T_EN_S)
        + f".save {PROBES}\n"
        + f".tran 10p {t_stop:.6g} 0 {STEP_S:.4g}\n"
        + control("search.raw", PROBES))


def band_search_counts(folder):
    """Run band search's six counts; (band, frequency, count) of each, and the simulated time.
    A band that counts TARGET or more raises: band search would not step as this run does."""
    windows = count_windows_s()
    t_stop = T_EN_S + windows[-1][2] + 1e-9
    data, _ = run_deck(folder, "search", deck(folder, t_stop), t_stop)
    rises = measure.edge_times(data["time"], data["v(ck_ring)"], vdd() / 2, "rise")
    counts = []
    for band, start, end in windows:
        inside = rises[(rises >= T_EN_S + start) & (rises <= T_EN_S + end)]
        if inside.size < 3:
            raise BenchError(f"band {band}: {inside.size} ring edges in its count")
        f = (inside.size - 1) / (inside[-1] - inside[0])
        count = f * COUNT_S / NDIV
        vc = np.interp(T_EN_S + end, data["time"], data["v(xring.vc)"])
        log(f"band {band}: {f / 1e9:.4f} GHz, {count:.2f} counts, {start * 1e6:.2f}...{end * 1e6:.2f}"
            f" us after en; vc {vc:.4f} V at its end")
        counts.append((band, f, count))
    slow = [b for b, _, c in counts if c >= TARGET]
    if slow:
        raise BenchError(f"band {slow[0]} counts {TARGET} or more: band search at N = {NDIV} "
                         "would not step as this bench steps it")
    log(f"{point_name()}: band 0 counts {counts[-1][2]:.2f} for N = {NDIV}")
    return counts, t_stop


def print_band0(counts):
    _, f0, count0 = counts[-1]
    print(f"band0_ghz = {f0 / 1e9:.4f}")
    print(f"band0_count = {count0:.3f}")


def main():
    counts, t_stop = band_search_counts(workdir())
    print_band0(counts)
    print(f"cpu_s_per_ns = {cpu_seconds() / (t_stop * 1e9):.3f}")
    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as exc:
        print(f"search: {exc}", file=sys.stderr)
        sys.exit(1)
