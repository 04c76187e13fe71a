#!/usr/bin/env python3
"""Ring start-up after enable"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import measure  # noqa: E402
from vielo.ringsweep import ring_fixture  # noqa: E402
from vielo.spice import (BenchError, code_sources, control, header_lines, log,  # noqa: E402
                         print_cpu, run_deck, vdd, workdir)

BAND = 12
T_EN_S = 10e-9
T_STOP_S = 3.2e-6
WINDOW_S = 20e-9
FINAL_S = 200e-9        # the last 200 ns give the settled frequency
FIRST_COUNT_S = 1.16e-6     # the logic's first band count after en (bias wait, then a count)


def startup_deck(folder):
    """Bias and ring from a cold start: en rises at T_EN_S for both, vint and vprop at the
    bias's vmid, band BAND."""
    return (
        "VIELO ring start-up after enable\n" + header_lines(folder, [], core=False)
        + ring_fixture(code_sources("b", BAND, 5), "Eint vint 0 vmid 0 1\n",
                       cold_enable_s=T_EN_S)
        + f".tran 10p {T_STOP_S:.6g} 0 25p\n"
        + control("startup.raw", "v(ck_ring) v(en) v(vmid)"))


def profile(rises):
    """Window centres after en and each window's frequency relative to the settled one: from
    its periods where it holds three edges, else from its count (none: stopped, -1)."""
    f_final = measure.mean_frequency_hz(rises, T_STOP_S - FINAL_S, T_STOP_S)
    starts = np.arange(T_EN_S, T_STOP_S - WINDOW_S, WINDOW_S)
    t_rel, error = [], []
    for start in starts:
        inside = rises[(rises >= start) & (rises <= start + WINDOW_S)]
        if inside.size >= 3:
            f = (inside.size - 1) / (inside[-1] - inside[0])
        else:
            f = inside.size / WINDOW_S
        t_rel.append(start + WINDOW_S / 2 - T_EN_S)
        error.append(f / f_final - 1)
    return f_final, np.array(t_rel), np.array(error)


def settled_from_s(t_rel, error, bound):
    """Time after en from which every window lies within bound."""
    outside = np.flatnonzero(np.abs(error) > bound)
    if outside.size == 0:
        return float(t_rel[0])
    if outside[-1] + 1 >= t_rel.size:
        raise BenchError(f"ring not within {bound * 100:.1f}% by the end of the run")
    return float(t_rel[outside[-1] + 1])


def main():
    folder = workdir()
    data, _ = run_deck(folder, "startup", startup_deck(folder), T_STOP_S)
    rises = measure.edge_times(data["time"], data["v(ck_ring)"], vdd() / 2, "rise")
    f_final, t_rel, error = profile(rises)
    np.savetxt(Path(folder) / "startup_profile.txt", np.column_stack([t_rel, error]),
               header="t_after_en_s f_over_settled_minus_1")
    first_ring_s = float(rises[rises > T_EN_S][0] - T_EN_S)
    at_count = float(np.interp(FIRST_COUNT_S, t_rel, error))
    log(f"band {BAND}: {f_final / 1e6:.1f} MHz settled; first ring edge {first_ring_s * 1e9:.1f} ns "
        f"after en; profile of {t_rel.size} windows in startup_profile.txt")
    print(f"f_settled_mhz = {f_final / 1e6:.2f}")
    print(f"first_edge_ns = {first_ring_s * 1e9:.2f}")
    print(f"within_1pct_us = {settled_from_s(t_rel, error, 0.01) * 1e6:.3f}")
    print(f"within_03pct_us = {settled_from_s(t_rel, error, 0.003) * 1e6:.3f}")
    print(f"error_at_first_count_pct = {at_count * 100:.3f}")
    print(f"worst_after_first_count_pct = "
          f"{np.max(np.abs(error[t_rel >= FIRST_COUNT_S])) * 100:.3f}")
    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as exc:
        print(f"startup: {exc}", file=sys.stderr)
        sys.exit(1)
