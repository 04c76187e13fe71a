#!/usr/bin/env python3
"""Ring start-up after enable"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import measure  # noqa: E402
from vielo.fit import TABLE_WARM_S, table_window_s  # noqa: E402
from vielo.ringsweep import ring_fixture, state_frequency_hz  # noqa: E402
from vielo.spice import (BenchError, code_sources, control, header_lines, log,  # noqa: E402
                         point_name, print_cpu, run_deck, run_parallel, vdd,
                         workdir)

BAND = 12
T_EN_S = 10e-9
RUN_AFTER_EN_S = 12e-6      # band search's sixth count ends about 10.3 us after en
EARLY_S = 2e-6              # 20 ns windows up to here, while the bias starts; 100 ns after
EARLY_WINDOW_S = 20e-9
LATE_WINDOW_S = 100e-9
FIRST_COUNT_S = 1.16e-6     # the logic's first band count after en (bias wait, then a count)
SETTLED_S = 1e-6            # the cold run's last microsecond: the settled ring
# the ring from its operating point, read as the model's band table reads it: counted from
# TABLE_WARM_S + 1 ns over the band's table window
TABLE_FROM_S = TABLE_WARM_S + 1e-9
OP_RUN_S = TABLE_FROM_S + table_window_s(BAND) + 1e-9
PROBES = "v(ck_ring) v(xring.fg) v(xring.ntf) v(xring.vc) v(xring.vq) v(xring.ks)"


def cold_deck(folder):
    """Bias and ring from a cold start: en rises at T_EN_S for both, vint and vprop at the
    bias's vmid, band BAND."""
    t_stop = T_EN_S + RUN_AFTER_EN_S
    return (
        "VIELO ring start-up after enable\n" + header_lines(folder, [], core=False)
        + ring_fixture(code_sources("b", BAND, 5), "Eint vint 0 vmid 0 1\n",
                       cold_enable_s=T_EN_S)
        + f".save {PROBES}\n"       # only these: six 12 us runs side by side fit in memory
        + f".tran 10p {t_stop:.6g} 0 25p\n"
        + control("cold.raw", PROBES))


def table_deck(folder):
    """The same ring and bias from their operating point with en high, as the band table reads
    it."""
    return (
        "VIELO ring from its operating point\n" + header_lines(folder, [], core=False)
        + ring_fixture(code_sources("b", BAND, 5), "Eint vint 0 vmid 0 1\n", settled=True)
        + ".ic v(xring.x3)=0\n"
        + f".save {PROBES}\n"
        + f".tran 10p {OP_RUN_S:.6g} 0 25p\n"
        + control("table.raw", PROBES))


def windows():
    """(start, end) of each window, as time after en (after the start for the settled run)."""
    early = np.arange(0.0, EARLY_S, EARLY_WINDOW_S)
    late = np.arange(EARLY_S, RUN_AFTER_EN_S - LATE_WINDOW_S / 2, LATE_WINDOW_S)
    starts = np.concatenate([early, late])
    widths = np.where(starts < EARLY_S, EARLY_WINDOW_S, LATE_WINDOW_S)
    return starts, starts + widths


def window_frequencies_hz(rises, t0):
    """Each window's frequency: from its periods where it holds three edges, else from its
    count (none: stopped, 0)."""
    f = []
    for start, end in zip(*windows()):
        inside = rises[(rises >= t0 + start) & (rises <= t0 + end)]
        if inside.size >= 3:
            f.append((inside.size - 1) / (inside[-1] - inside[0]))
        else:
            f.append(inside.size / (end - start))
    return np.array(f)


def settled_from_s(t_rel, error, bound):
    """Time after en from which every window lies within bound; None if the last one does not."""
    outside = np.flatnonzero(np.abs(error) > bound)
    if outside.size == 0:
        return float(t_rel[0])
    if outside[-1] + 1 >= t_rel.size:
        return None
    return float(t_rel[outside[-1] + 1])


def main():
    folder = workdir()
    point = point_name()
    t_stop_cold = T_EN_S + RUN_AFTER_EN_S
    (cold, _), (table, _) = run_parallel([
        lambda: run_deck(folder, "cold", cold_deck(folder), t_stop_cold),
        lambda: run_deck(folder, "table", table_deck(folder), OP_RUN_S)])
    level = vdd() / 2
    rises_cold = measure.edge_times(cold["time"], cold["v(ck_ring)"], level, "rise")
    edges, signs = measure.edge_times(table["time"], table["v(ck_ring)"], level, "both")
    f_table = state_frequency_hz(edges, signs, TABLE_FROM_S, OP_RUN_S - 1e-9)
    f_settled = measure.mean_frequency_hz(rises_cold, t_stop_cold - SETTLED_S, t_stop_cold)

    # each window of the cold ring against the band table's reading: the model's ring runs at
    # its table's frequency times one plus this profile
    starts, ends = windows()
    t_rel = (starts + ends) / 2
    f_cold = window_frequencies_hz(rises_cold, T_EN_S)
    error = f_cold / f_table - 1
    np.savetxt(Path(folder) / "startup_profile.txt", np.column_stack([t_rel, error]),
               header=f"point {point}; band {BAND}; t_after_en_s f_over_table_reading_minus_1")

    first_ring_s = float(rises_cold[rises_cold > T_EN_S][0] - T_EN_S)
    counting = t_rel >= FIRST_COUNT_S
    to_settled = f_cold / f_settled - 1
    worst = int(np.argmax(np.abs(np.where(counting, to_settled, 0.0))))
    at_count = float(np.interp(FIRST_COUNT_S, t_rel, error))
    log(f"{point}, band {BAND}: {f_settled / 1e6:.2f} MHz settled (the cold run's last us), "
        f"{f_table / 1e6:.2f} MHz as the band table reads it from the operating point; first "
        f"ring edge {first_ring_s * 1e9:.1f} ns after en; {t_rel.size} windows in "
        "startup_profile.txt")
    print(f"f_settled_mhz = {f_settled / 1e6:.2f}")
    print(f"table_vs_settled_pct = {(f_table / f_settled - 1) * 100:.3f}")
    print(f"first_edge_ns = {first_ring_s * 1e9:.2f}")
    ks = cold["v(xring.ks)"]
    kick_end = np.flatnonzero((cold["time"] > T_EN_S) & (ks < level))
    if kick_end.size == 0:
        raise BenchError("the start-up kick did not end within the run")
    print(f"kick_end_us = {(cold['time'][kick_end[0]] - T_EN_S) * 1e6:.3f}")
    for name, bound in (("within_1pct_us", 0.01), ("within_03pct_us", 0.003)):
        t_in = settled_from_s(t_rel, to_settled, bound)
        if t_in is None:
            log(f"{name}: the ring is not within {bound * 100:g}% of its settled frequency by "
                f"the end of the run, {RUN_AFTER_EN_S * 1e6:g} us after en")
        else:
            print(f"{name} = {t_in * 1e6:.3f}")
    print(f"worst_vs_settled_pct = {to_settled[worst] * 100:.3f}")
    print(f"worst_vs_settled_us = {t_rel[worst] * 1e6:.3f}")
    print(f"table_error_at_first_count_pct = {at_count * 100:.3f}")
    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as exc:
        print(f"startup: {exc}", file=sys.stderr)
        sys.exit(1)
