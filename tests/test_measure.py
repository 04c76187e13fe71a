"""Measurement code tests"""

import json
from pathlib import Path

import numpy as np
import pytest

from vielo import measure
from vielo.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
F_OUT_HZ = 800e6
F_REF_HZ = 50e6


def load_edges(name):
    data = np.loadtxt(CASES / name, ndmin=2)
    return data[:, 0], data[:, 1].astype(int)


def load_json(name):
    return json.loads((CASES / name).read_text())


def clean_edges(count, f_hz=F_OUT_HZ, start_s=1e-9):
    return start_s + np.arange(count) / f_hz


def spur_of(beta_peak_s):
    """The specification's spur in dBc for a peak time deviation at the output."""
    return 20 * np.log10(2 * np.pi * F_OUT_HZ * beta_peak_s / 2)


def toned_edges(components, count=50 * 16 + 40):
    """800 MHz edges moved by (frequency, peak time deviation) tones."""
    ideal = clean_edges(count, start_s=0.0)
    return ideal + sum(peak * np.sin(2 * np.pi * f * ideal + 0.3) for f, peak in components)


def raw_bytes(t, columns):
    """An ngspice binary raw file of one real transient."""
    names = ["time"] + list(columns)
    head = ("Title: test\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {t.size}\nVariables:\n"
            + "".join(f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}\n"
                      for k, n in enumerate(names))
            + "Binary:\n").encode()
    body = np.column_stack([t] + list(columns.values())).astype("<f8").tobytes()
    return head, body


# ---- jitter

def test_white_jitter_over_the_band():
    edges = np.loadtxt(CASES / "jitter_white.txt")
    want = load_json("jitter_white.json")
    tol = want["tolerance_pct"] / 100
    got = measure.integrated_jitter_ps(edges, want["f_lo_hz"], want["f_hi_hz"])
    assert got == pytest.approx(want["integrated_ps"], rel=tol)


def test_white_jitter_half_band_reads_less():
    edges = np.loadtxt(CASES / "jitter_white.txt")
    want = load_json("jitter_white.json")
    f_mid = (want["f_lo_hz"] + want["f_hi_hz"]) / 2
    lower = measure.integrated_jitter_ps(edges, want["f_lo_hz"], f_mid)
    upper = measure.integrated_jitter_ps(edges, f_mid, want["f_hi_hz"])
    assert lower == pytest.approx(want["integrated_ps"] / np.sqrt(2), rel=0.05)
    assert np.hypot(lower, upper) == pytest.approx(want["integrated_ps"], rel=want["tolerance_pct"] / 100)


def test_white_jitter_total_and_period():
    edges = np.loadtxt(CASES / "jitter_white.txt")
    want = load_json("jitter_white.json")
    tol = want["tolerance_pct"] / 100
    total = measure.integrated_jitter_ps(edges, 0.1e6, 0.999 * F_OUT_HZ / 2)
    assert total == pytest.approx(want["total_ps"], rel=tol)
    assert measure.rms_period_jitter_ps(edges) == pytest.approx(want["period_rms_ps"], rel=tol)


def test_tone_inside_and_outside_the_band():
    edges = toned_edges([(1e6, 3e-12)], count=16384)
    inside = measure.integrated_jitter_ps(edges, 0.2e6, 25e6)
    assert inside == pytest.approx(3.0 / np.sqrt(2), rel=0.03)
    outside = measure.integrated_jitter_ps(edges, 5e6, 25e6)
    assert outside < 0.05 * inside


def test_jitter_band_limits():
    edges = np.loadtxt(CASES / "jitter_white.txt")
    with pytest.raises(MeasurementError, match="Nyquist"):
        measure.integrated_jitter_ps(edges, 0.2e6, 500e6)
    with pytest.raises(MeasurementError, match="too short"):
        measure.integrated_jitter_ps(edges[:1000], 0.2e6, 25e6)


# ---- full and truncated waveforms

def test_full_waveform_gives_jitter_and_duty():
    want = load_json("clock.json")
    t, (v,) = measure.read_waveform(CASES / "clock_full.txt", t_stop=want["t_stop_s"])
    rises = measure.edge_times(t, v, want["vdd_v"] / 2, "rise")
    jitter = measure.integrated_jitter_ps(rises, want["f_lo_hz"], want["f_hi_hz"])
    assert jitter == pytest.approx(want["integrated_ps"], rel=0.03)
    times, signs = measure.edge_times(t, v, want["vdd_v"] / 2, "both")
    assert measure.duty_pct(times, signs) == pytest.approx(want["duty_pct"], abs=0.1)
    f_hz = measure.mean_frequency_hz(rises, 0.0, want["t_stop_s"])
    assert f_hz == pytest.approx(want["frequency_hz"], rel=1e-4)


def test_truncated_waveform_fails():
    want = load_json("clock.json")
    with pytest.raises(MeasurementError, match="truncated"):
        measure.read_waveform(CASES / "clock_truncated.txt", t_stop=want["t_stop_s"])


def test_full_and_truncated_raw_files(tmp_path):
    t = np.arange(0.0, 100e-9 + 1e-13, 10e-12)
    v = 0.9 + 0.9 * np.tanh(2 * np.sin(2 * np.pi * 1e9 * t - 0.4)) / np.tanh(2)
    head, body = raw_bytes(t, {"v(ck)": v})
    full = tmp_path / "full.raw"
    full.write_bytes(head + body)
    data = measure.read_raw(full, t_stop=100e-9)
    times, signs = measure.edge_times(data["time"], data["v(ck)"], 0.9, "both")
    assert measure.duty_pct(times, signs) == pytest.approx(50.0, abs=0.1)

    # a run that stopped early: fewer points than the header promises
    cut = tmp_path / "cut.raw"
    cut.write_bytes(head + body[: len(body) // 2])
    with pytest.raises(MeasurementError, match="truncated"):
        measure.read_raw(cut, t_stop=100e-9)

    # a run that stopped early but wrote a consistent file
    short = t <= 60e-9
    head_short, body_short = raw_bytes(t[short], {"v(ck)": v[short]})
    ended = tmp_path / "ended.raw"
    ended.write_bytes(head_short + body_short)
    with pytest.raises(MeasurementError, match="truncated"):
        measure.read_raw(ended, t_stop=100e-9)


# ---- duty

def test_duty_from_rising_and_falling_first_edge():
    for name in ("duty_rise_first.txt", "duty_fall_first.txt"):
        times, signs = load_edges(name)
        assert measure.duty_pct(times, signs) == pytest.approx(47.0, abs=0.01), name
    times, signs = load_edges("duty_fall_first.txt")
    assert signs[0] == -1


def test_duty_of_a_waveform_that_starts_high():
    t = np.arange(0.0, 40e-9, 5e-12)
    # high while the sine is above sin(0.03 pi): 47% of the period
    sine = np.sin(2 * np.pi * 1e9 * t + 1.0)
    v = 0.9 + 0.9 * np.tanh(2 * (sine - np.sin(0.03 * np.pi))) / np.tanh(2)
    times, signs = measure.edge_times(t, v, 0.9, "both")
    assert signs[0] == -1
    assert measure.duty_pct(times, signs) == pytest.approx(47.0, abs=0.02)
    assert measure.duty_pct(times, signs, 10e-9, 30e-9) == pytest.approx(47.0, abs=0.02)
    assert measure.duty_pct(times, -signs) == pytest.approx(53.0, abs=0.02)


def duty_step_edges(first, second, change_s, period_s=1e-9, count=60, start_s=2e-9):
    """Edges of a clock whose duty is `first` up to change_s and `second` after it."""
    rises = start_s + np.arange(count) * period_s
    falls = rises + np.where(rises < change_s, first, second) * period_s
    times = np.ravel(np.column_stack([rises, falls]))
    return times, np.tile([1, -1], count)


def test_duty_window_ends_at_its_end_time():
    # 47% up to 32 ns, 53% after: each window must see its own duty alone
    times, signs = duty_step_edges(0.47, 0.53, 32e-9)
    assert measure.duty_pct(times, signs, 2e-9, 31.9e-9) == pytest.approx(47.0, abs=0.01)
    assert measure.duty_pct(times, signs, 10e-9, 31.9e-9) == pytest.approx(47.0, abs=0.01)
    assert measure.duty_pct(times, signs, 32e-9, 61.9e-9) == pytest.approx(53.0, abs=0.01)
    assert measure.duty_pct(times, signs) == pytest.approx(50.0, abs=0.2)


def test_duty_catches_a_swapped_edge():
    times, signs = load_edges("duty_swapped.txt")
    with pytest.raises(MeasurementError, match="same direction"):
        measure.duty_pct(times, signs)


def test_duty_needs_edges():
    times, signs = load_edges("duty_rise_first.txt")
    with pytest.raises(MeasurementError, match="edges"):
        measure.duty_pct(times[:4], signs[:4])
    with pytest.raises(MeasurementError, match="not increasing"):
        measure.duty_pct(times[::-1], signs[::-1])


# ---- spur

def test_spur_at_50_mhz():
    edges = toned_edges([(F_REF_HZ, 2e-12)])
    got = measure.spur_dbc(edges, F_OUT_HZ, F_REF_HZ, 0, edges[-1])
    assert got == pytest.approx(spur_of(2e-12), abs=0.05)


def test_spur_at_100_mhz_alone():
    edges = toned_edges([(2 * F_REF_HZ, 2e-12)])
    got = measure.spur_dbc(edges, F_OUT_HZ, F_REF_HZ, 0, edges[-1])
    assert got == pytest.approx(spur_of(2e-12), abs=0.05)


@pytest.mark.parametrize("peaks", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_spur_takes_the_larger_component(peaks):
    edges = toned_edges([(F_REF_HZ, peaks[0]), (2 * F_REF_HZ, peaks[1])])
    got = measure.spur_dbc(edges, F_OUT_HZ, F_REF_HZ, 0, edges[-1])
    assert got == pytest.approx(spur_of(3e-12), abs=0.05)


def test_spur_needs_enough_cycles():
    edges = toned_edges([(F_REF_HZ, 2e-12)])
    with pytest.raises(MeasurementError):
        measure.spur_dbc(edges[:300], F_OUT_HZ, F_REF_HZ, 0, edges[299])


# ---- frequency and phase

def test_frequency_error():
    edges = np.arange(4000) / (F_OUT_HZ * (1 + 50e-6))
    assert measure.frequency_error_ppm(edges, 0, edges[-1], F_OUT_HZ) == pytest.approx(50, rel=1e-3)
    edges = np.arange(4000) / (F_OUT_HZ * (1 - 50e-6))
    assert measure.frequency_error_ppm(edges, 0, edges[-1], F_OUT_HZ) == pytest.approx(50, rel=1e-3)
    assert measure.mean_frequency_hz(edges, 0, edges[-1]) == pytest.approx(F_OUT_HZ * (1 - 50e-6), rel=1e-9)


@pytest.mark.parametrize("offset_s", [100e-12, -100e-12])
def test_phase_error_sign(offset_s):
    ref = clean_edges(30, F_REF_HZ)
    _, err = measure.phase_error_s(ref, ref + offset_s)
    assert err == pytest.approx(np.full(30, offset_s), abs=1e-15)


@pytest.mark.parametrize("offset_s", [3e-9, -3e-9, 9e-9, -9e-9])
def test_phase_error_pairs_the_nearer_edge(offset_s):
    ref = clean_edges(30, F_REF_HZ, start_s=20e-9)
    _, err = measure.phase_error_s(ref, ref + offset_s)
    assert err == pytest.approx(np.full(30, offset_s), abs=1e-15)


def test_phase_error_lost_and_extra_edges():
    ref = clean_edges(60, F_REF_HZ, start_s=20e-9)
    fb = ref + 5e-12 * np.sin(np.arange(60))
    with pytest.raises(MeasurementError, match="no feedback edge"):
        measure.phase_error_s(ref, np.delete(fb, 30) + np.r_[np.zeros(30), 12e-9 * np.ones(29)])
    with pytest.raises(MeasurementError):
        measure.phase_error_s(ref, np.delete(fb, 30))
    with pytest.raises(MeasurementError, match="feedback edges"):
        measure.phase_error_s(ref, np.sort(np.r_[fb, fb[30] + 8e-9]))


@pytest.mark.parametrize("direction", [1, -1])
def test_phase_wander_either_way(direction):
    ref = clean_edges(60, F_REF_HZ, start_s=20e-9)
    ramp = direction * np.linspace(0, 30e-12, 60)
    assert measure.phase_wander_ps(ref, ref + ramp, 20) == pytest.approx(
        30 * 19 / 59, rel=1e-6)


@pytest.mark.parametrize("direction", [1, -1])
def test_phase_wander_reads_the_last_window(direction):
    # 30 ps of ramp over the first 40 cycles, then flat with a 2 ps square wiggle: only the
    # last 20 cycles are measured
    ref = clean_edges(60, F_REF_HZ, start_s=20e-9)
    err = np.r_[np.linspace(0, 30e-12, 40), np.full(20, 30e-12)]
    err[40:] += np.tile([1e-12, -1e-12], 10)
    fb = ref + direction * err
    assert measure.phase_wander_ps(ref, fb, 20) == pytest.approx(2.0, abs=1e-6)
    assert measure.phase_wander_ps(ref, fb, 30) == pytest.approx(30 / 39 * 9 + 1, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_to_the_cycle(sign):
    # 300 ps off for 37 cycles, one excursion at cycle 50, then within +-1 ps: the phase error
    # stays in the 20 ps band from cycle 51 on, so it settles at that reference edge
    ref = 100e-9 + np.arange(200) * 20e-9
    err = sign * np.where(np.arange(200) < 37, 300e-12, 1e-12 * (-1.0) ** np.arange(200))
    t = measure.settling_time_s(ref, ref + err, 0.0, 20e-12)
    assert t == pytest.approx(ref[37], abs=1e-15)
    err[50] = sign * 25e-12
    t = measure.settling_time_s(ref, ref + err, 100e-9, 20e-12)
    assert t == pytest.approx(ref[51] - 100e-9, abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_from_either_side(sign):
    ref = np.arange(200) * 20e-9
    err = sign * 2e-9 * np.exp(-ref / 0.5e-6)
    t = measure.settling_time_s(ref, ref + err, 0.0, 20e-12)
    assert t == pytest.approx(0.5e-6 * np.log(100), abs=45e-9)


# ---- edges

def test_edge_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.edge_times(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.edge_times(t, v, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(ValueError):
        measure.edge_times(t, v, 0.25, "up")


# ---- missing and garbled inputs

def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_waveform(tmp_path / "none.txt")
    with pytest.raises(MeasurementError):
        measure.read_raw(tmp_path / "none.raw")


def test_garbled_waveform_fails(tmp_path):
    text = (CASES / "clock_full.txt").read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(text[:100] + ["1.0e-9 x.9"] + text[101:]) + "\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        measure.read_waveform(garbled)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("\n".join(text[:100] + [text[300]] + text[101:]) + "\n")
    with pytest.raises(MeasurementError, match="monotonic"):
        measure.read_waveform(backwards)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        measure.read_waveform(empty)


def test_garbled_raw_files_fail(tmp_path):
    t = np.linspace(0, 1e-6, 101)
    head, body = raw_bytes(t, {"v(a)": np.sin(t * 1e7)})
    bad_count = tmp_path / "bad_count.raw"
    bad_count.write_bytes(head.replace(b"No. Points: 101", b"No. Points: 1x1") + body)
    with pytest.raises(MeasurementError):
        measure.read_raw(bad_count)
    ascii_raw = tmp_path / "ascii.raw"
    ascii_raw.write_bytes(head.replace(b"Binary:", b"Values:") + b"0 0\n")
    with pytest.raises(MeasurementError, match="no binary"):
        measure.read_raw(ascii_raw)
    nan = tmp_path / "nan.raw"
    values = np.sin(t * 1e7)
    values[40] = np.nan
    nan.write_bytes(b"".join(raw_bytes(t, {"v(a)": values})))
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.read_raw(nan)


def test_garbled_edge_lists_fail():
    edges = np.loadtxt(CASES / "jitter_white.txt")
    shuffled = edges.copy()
    shuffled[[100, 101]] = shuffled[[101, 100]]
    with pytest.raises(MeasurementError, match="increasing"):
        measure.integrated_jitter_ps(shuffled, 0.2e6, 25e6)
    with pytest.raises(MeasurementError, match="increasing"):
        measure.rms_period_jitter_ps(shuffled)
    with pytest.raises(MeasurementError, match="increasing"):
        measure.mean_frequency_hz(shuffled, 0, 1)
    with pytest.raises(MeasurementError, match="increasing"):
        measure.phase_error_s(clean_edges(30, F_REF_HZ), shuffled[:30][::-1])
    holed = edges.copy()
    holed[500] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.integrated_jitter_ps(holed, 0.2e6, 25e6)
    with pytest.raises(MeasurementError):
        measure.phase_error_s([], [])
    with pytest.raises(MeasurementError):
        measure.edge_times([0.0, 1.0], [0.0, 1.0], 0.5)
    with pytest.raises(MeasurementError):
        measure.edge_times(np.arange(5.0), np.arange(4.0), 0.5)


def test_rise_time_of_a_known_ramp():
    t = np.linspace(0, 10e-9, 20001)
    square = 1.8 * (np.sin(2 * np.pi * 1e9 * t) > 0)
    width = int(round(100e-12 / (t[1] - t[0])))
    ramped = np.convolve(square, np.ones(width) / width, "same")
    assert measure.rise_time_s(t, ramped, 1.8, 1e-9) == pytest.approx(60e-12, rel=0.02)
    with pytest.raises(MeasurementError):
        measure.rise_time_s(t, ramped, 1.8, 8e-9)


def test_swing_rise_time_reads_a_node_short_of_the_rails():
    t = np.linspace(0, 10e-9, 20001)
    square = 0.05 + 1.15 * (np.sin(2 * np.pi * 1e9 * t) > 0)
    width = int(round(100e-12 / (t[1] - t[0])))
    ramped = np.convolve(square, np.ones(width) / width, "same")
    with pytest.raises(MeasurementError):
        measure.rise_time_s(t, ramped, 1.8, 1e-9)
    inner = slice(0, -width)                   # the convolution's last samples fall to zero
    assert measure.swing_rise_time_s(t[inner], ramped[inner], 1e-9) == pytest.approx(60e-12, rel=0.02)
