#!/usr/bin/env python3
"""Measurement test cases"""

import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SEED = 20261220

# white jitter
F_EDGE_HZ = 800e6
WHITE_EDGES = 16384
WHITE_SIGMA_S = 2.0e-12
WHITE_BAND_HZ = (0.2e6, 25e6)

# clock waveform with a phase tone
F_CLOCK_HZ = 1e9
CLOCK_STOP_S = 200e-9
CLOCK_TRUNCATED_S = 120e-9
CLOCK_STEP_S = 20e-12
TONE_HZ = 50e6
TONE_PEAK_S = 3e-12
TONE_BAND_HZ = (20e6, 200e6)
VDD_V = 1.8

# duty
DUTY = 0.47
DUTY_PERIOD_S = 1e-9


def flat_white_s(count, sigma_s, rng):
    """A time-error sequence with equal power in every frequency bin and random phases.

    Its band power is then exact, not a draw: sigma^2 times the band's share of the bins."""
    bins = count // 2 + 1
    spectrum = np.exp(2j * np.pi * rng.random(bins))
    spectrum[0] = 0.0
    spectrum[-1] = 0.0
    x = np.fft.irfft(spectrum, count)
    return x * sigma_s / np.std(x)


def white_case():
    rng = np.random.default_rng(SEED)
    ideal = 5e-9 + np.arange(WHITE_EDGES) / F_EDGE_HZ
    edges = ideal + flat_white_s(WHITE_EDGES, WHITE_SIGMA_S, rng)
    np.savetxt(HERE / "jitter_white.txt", edges, fmt="%.15e",
               header=f"rising-edge times (s), 800 MHz, white time jitter 2.0 ps rms, seed {SEED}")
    f_lo, f_hi = WHITE_BAND_HZ
    expected = {
        "f_lo_hz": f_lo,
        "f_hi_hz": f_hi,
        "integrated_ps": WHITE_SIGMA_S * np.sqrt((f_hi - f_lo) / (F_EDGE_HZ / 2)) * 1e12,
        "total_ps": WHITE_SIGMA_S * 1e12,
        "period_rms_ps": WHITE_SIGMA_S * np.sqrt(2) * 1e12,
        "tolerance_pct": 3.0,
    }
    (HERE / "jitter_white.json").write_text(json.dumps(expected, indent=1) + "\n")


def clock_case():
    # edges where t - tau(t) crosses a half period, so every edge is moved by the tone
    t = np.arange(0.0, CLOCK_STOP_S + CLOCK_STEP_S / 2, CLOCK_STEP_S)
    tau = TONE_PEAK_S * np.sin(2 * np.pi * TONE_HZ * t)
    phase = np.sin(2 * np.pi * F_CLOCK_HZ * (t - tau) - 0.4)
    v = VDD_V / 2 * (1 + np.tanh(2 * phase) / np.tanh(2))
    rows = np.column_stack([t, v])
    np.savetxt(HERE / "clock_full.txt", rows, fmt="%.8e %.7f")
    np.savetxt(HERE / "clock_truncated.txt", rows[t <= CLOCK_TRUNCATED_S], fmt="%.8e %.7f")
    f_lo, f_hi = TONE_BAND_HZ
    expected = {
        "t_stop_s": CLOCK_STOP_S,
        "vdd_v": VDD_V,
        "f_lo_hz": f_lo,
        "f_hi_hz": f_hi,
        "integrated_ps": TONE_PEAK_S / np.sqrt(2) * 1e12,
        "duty_pct": 50.0,
        "frequency_hz": F_CLOCK_HZ,
    }
    (HERE / "clock.json").write_text(json.dumps(expected, indent=1) + "\n")


def duty_case():
    rises = 2e-9 + np.arange(40) * DUTY_PERIOD_S
    falls = rises + DUTY * DUTY_PERIOD_S
    times = np.ravel(np.column_stack([rises, falls]))
    signs = np.tile([1, -1], rises.size)
    header = "time (s), direction (+1 rise, -1 fall)"
    np.savetxt(HERE / "duty_rise_first.txt", np.column_stack([times, signs]),
               fmt="%.15e %d", header=f"{header}; duty 47.0%")

    # the same clock seen from a falling edge: drop the first rise
    np.savetxt(HERE / "duty_fall_first.txt", np.column_stack([times[1:], signs[1:]]),
               fmt="%.15e %d", header=f"{header}; duty 47.0%, first edge falling")

    # a fall and the next rise listed in the wrong order
    swapped = signs.copy()
    swapped[21], swapped[22] = swapped[22], swapped[21]
    np.savetxt(HERE / "duty_swapped.txt", np.column_stack([times, swapped]),
               fmt="%.15e %d", header=f"{header}; edges 21 and 22 swapped")


if __name__ == "__main__":
    print("writing jitter_white.txt, jitter_white.json", flush=True)
    white_case()
    print("writing clock_full.txt, clock_truncated.txt, clock.json", flush=True)
    clock_case()
    print("writing duty_rise_first.txt, duty_fall_first.txt, duty_swapped.txt", flush=True)
    duty_case()
