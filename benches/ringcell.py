#!/usr/bin/env python3
"""Ring span, the ring alone"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import measure  # noqa: E402
from vielo.spice import (VINT_HI_V, VINT_LO_V, BenchError, control, cpu_seconds, header_lines,  # noqa: E402
                         log, print_cpu, run_deck, vdd, workdir)
from vielo.ringsweep import state_pwl  # noqa: E402

STATES = [(0, VINT_HI_V), (31, VINT_LO_V)]     # fastest band at the top of the window, slowest at the bottom

# The ring starts from its operating point (its feeds' filters settled) and is within 0.2% by
# 20 ns; the slow band settles within 8 ns of its step. Both counts hold at least five periods
# at every corner.
SEGMENTS_S = (35e-9, 40e-9)
SETTLES_S = (20e-9, 10e-9)
RAMP_S = 1e-9
LOAD_F = "30f"          # the output buffer's and the divider's inputs with their wire


def ringcell_deck(folder):
    """The ring alone: 10 uA from a PMOS mirror, vprop at vdd/2, band and vint stepped."""
    starts = [0.0, SEGMENTS_S[0]]
    band_lines = ""
    for k in range(5):
        values = [f"{{{(band >> k) & 1}*vdd}}" for band, _ in STATES]
        band_lines += f"Vb{k} b{k} 0 {state_pwl(values, starts, RAMP_S)}\n"
    t_stop = sum(SEGMENTS_S)
    deck = (
        "VIELO ring alone: span of the bands\n" + header_lines(folder, [], core=False)
        + "Vdd vdd 0 {vdd}\n"
        "Venr en 0 {vdd}\n"
        "* bias: 10 uA into a PMOS mirror like the bias block's outputs\n"
        "Iref pg 0 10u\n"
        "XMref pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1\n"
        "XMout ibias pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1\n"
        "* control inputs through a pump's output resistance\n"
        f"Vint vints 0 {state_pwl([str(v) for _, v in STATES], starts, RAMP_S)}\n"
        "Rint vints vint 1k\n"
        "Vprop vprops 0 {vdd/2}\n"
        "Rprop vprops vprop 10k\n"
        "Xring vint vprop ibias en b0 b1 b2 b3 b4 ck_ring vdd 0 ring\n"
        f"Cload ck_ring 0 {LOAD_F}\n"
        + band_lines
        + ".ic v(xring.x3)=0\n"
        + f".tran 10p {t_stop:.6g} 0 12p\n"
        + control("ringcell.raw", "v(ck_ring)"))
    return deck, t_stop


def main():
    folder = workdir()
    deck, t_stop = ringcell_deck(folder)
    data, _ = run_deck(folder, "ringcell", deck, t_stop)
    rises = measure.edge_times(data["time"], data["v(ck_ring)"], vdd() / 2, "rise")
    freqs = []
    start = 0.0
    for k, (band, vint_v) in enumerate(STATES):
        end = start + SEGMENTS_S[k] - (RAMP_S if k < len(STATES) - 1 else 0.2e-9)
        f = measure.mean_frequency_hz(rises, start + SETTLES_S[k], end)
        start += SEGMENTS_S[k]
        log(f"band {band} at vint {vint_v:.2f} V: {f / 1e9:.4f} GHz")
        freqs.append(f)
    print(f"f_fast_ghz = {freqs[0] / 1e9:.4f}")
    print(f"f_slow_ghz = {freqs[1] / 1e9:.4f}")
    print(f"span_ratio = {freqs[0] / freqs[1]:.4f}")
    print(f"cpu_s_per_ns = {cpu_seconds() / (t_stop * 1e9):.3f}")
    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as exc:
        print(f"ringcell: {exc}", file=sys.stderr)
        sys.exit(1)
