"""Tests of vielo/measure.py on inputs written by tests/cases/gen_cases.py."""

import json
from pathlib import Path

import numpy as np
import pytest

from vielo import measure
from vielo.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def load_edges(name):
    data = np.loadtxt(CASES / name, ndmin=2)
    return data[:, 0], data[:, 1].astype(int)


# ---- the three cases the specification names

def test_jitter_extractor_reads_known_jitter():
    edges = np.loadtxt(CASES / "jitter_edges.txt")
    want = json.loads((CASES / "jitter_expected.json").read_text())
    tol = want["tolerance_pct"] / 100
    got = measure.integrated_jitter_ps(edges, want["f_lo_hz"], want["f_hi_hz"])
    assert got == pytest.approx(want["integrated_ps"], rel=tol)
    got_p = measure.rms_period_jitter_ps(edges)
    assert got_p == pytest.approx(want["period_rms_ps"], rel=tol)


def test_duty_meter_catches_swapped_edge():
    times, signs = load_edges("duty_edges.txt")
    assert measure.duty_pct(times, signs) == pytest.approx(47.0, abs=0.01)
    times, signs = load_edges("duty_swapped.txt")
    with pytest.raises(MeasurementError, match="same direction"):
        measure.duty_pct(times, signs)


def test_both_fail_on_truncated_waveform():
    t_stop = 60e-9
    t, (v,) = measure.read_waveform(CASES / "clock_full.txt", t_stop=t_stop)
    times, signs = measure.edge_times(t, v, 0.9, "both")
    assert measure.duty_pct(times, signs) == pytest.approx(50.0, abs=0.2)
    with pytest.raises(MeasurementError, match="truncated"):
        measure.read_waveform(CASES / "clock_truncated.txt", t_stop=t_stop)
    # read without the stop time, the short record still cannot give jitter or duty
    t, (v,) = measure.read_waveform(CASES / "clock_truncated.txt")
    rises = measure.edge_times(t, v, 0.9, "rise")
    with pytest.raises(MeasurementError):
        measure.integrated_jitter_ps(rises, 0.2e6, 25e6)
    times, signs = measure.edge_times(t, v, 0.9, "both")
    with pytest.raises(MeasurementError):
        measure.duty_pct(times, signs, t_from=40e-9, t_to=60e-9)


# ---- the rest of the measurement code

def test_truncated_raw_file_raises(tmp_path):
    t = np.linspace(0, 1e-6, 101)
    names = ["time", "v(a)"]
    head = ("Title: t\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: 2\nNo. Points: {t.size}\nVariables:\n"
            "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n").encode()
    body = np.column_stack([t, np.sin(t * 1e7)]).astype("<f8").tobytes()
    full = tmp_path / "full.raw"
    full.write_bytes(head + body)
    data = measure.read_raw(full, t_stop=1e-6)
    assert list(data) == names and data["v(a)"].size == 101
    cut = tmp_path / "cut.raw"
    cut.write_bytes(head + body[: len(body) // 2])
    with pytest.raises(MeasurementError, match="truncated"):
        measure.read_raw(cut)
    with pytest.raises(MeasurementError, match="truncated"):
        measure.read_raw(full, t_stop=2e-6)


def test_non_finite_samples_raise():
    t = np.linspace(0, 1e-8, 100)
    v = np.sin(t * 1e9)
    v[50] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.edge_times(t, v, 0.0)


def test_edge_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.edge_times(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.edge_times(t, v, 0.25, "fall") == pytest.approx([2.75])


def test_frequency_and_phase():
    f0 = 800e6
    edges = np.arange(4000) / (f0 * (1 + 50e-6))
    assert measure.frequency_error_ppm(edges, 0, edges[-1], f0) == pytest.approx(50, rel=1e-3)
    ref = 1e-9 + np.arange(60) * 20e-9
    fb = ref + 5e-12 * np.sin(np.arange(60))
    assert measure.phase_wander_ps(ref, fb, 20) == pytest.approx(
        np.ptp(5 * np.sin(np.arange(40, 60))), rel=1e-6)
    with pytest.raises(MeasurementError, match="no feedback edge"):
        measure.phase_error_s(ref, np.delete(fb, 30) + np.r_[np.zeros(30), 12e-9 * np.ones(29)])


def test_spur_of_known_tone():
    f_out, f_ref = 800e6, 50e6
    k = np.arange(50 * 16 + 40)
    ideal = k / f_out
    dt = 2e-12                                   # 2 ps peak at 50 MHz
    edges = ideal + dt * np.sin(2 * np.pi * f_ref * ideal + 0.3)
    beta = 2 * np.pi * f_out * dt
    got = measure.spur_dbc(edges, f_out, f_ref, 0, edges[-1])
    assert got == pytest.approx(20 * np.log10(beta / 2), abs=0.05)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(edges[:300], f_out, f_ref, 0, edges[299])


def test_settling_time():
    ref = np.arange(200) * 20e-9
    err = 2e-9 * np.exp(-ref / 0.5e-6)
    t = measure.settling_time_s(ref, ref + err, 0.0, 20e-12)
    assert t == pytest.approx(0.5e-6 * np.log(100), abs=45e-9)   # one reference period and the final offset
