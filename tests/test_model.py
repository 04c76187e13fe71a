"""Loop model tests"""

import json
import math

import numpy as np
import pytest

from vielo import fit, model, noise, pump_table
from vielo.spice import BenchError


def flat_params(**changes):
    """Every band at 800 MHz at vmid, K_P = 500 MHz/V, K_I = 230 MHz/V."""
    params = model.Params(band_f0_hz=[800e6] * model.BANDS)
    for name, value in changes.items():
        setattr(params, name, value)
    return params.check()


def test_bandwidth_of_proportional_loop_by_hand():
    # integral path and the poles made negligible: f_c = I_P*R_P*K_P/(2*pi*N)
    params = flat_params(i_unit_int_a=1e-12, c_p_f=1e-18, tau_ctrl_s=0.0, t_div_s=0.0)
    f_c = 10 * 5e-6 * 10e3 * 500e6 / (2 * math.pi * 16)
    assert model.bandwidth_hz(params, 5, 16, 3, 9) == pytest.approx(f_c, rel=0.01)
    # the PFD's half-period delay is the only phase lag: 90 deg - w_c*T_ref/2
    margin = 90.0 - math.degrees(2 * math.pi * f_c * 10e-9)
    assert model.phase_margin_deg(params, 5, 16, 3, 9) == pytest.approx(margin, abs=0.5)


def test_bandwidth_scales_with_proportional_current():
    params = flat_params()
    low = model.bandwidth_hz(params, 5, 16, 3, 4)
    high = model.bandwidth_hz(params, 5, 16, 3, 9)
    assert high / low == pytest.approx(2.0, rel=0.1)


@pytest.mark.parametrize("step_s", [500e-12, -500e-12])
def test_phase_step_decays_against_its_sign(step_s):
    params = flat_params()
    vint = model.lock_vint_v(params, 5, 16 * params.f_ref_hz)
    errors = model.phase_errors_s(params, 5, 16, 3, 9, vint, params.vmid_v, step_s, 80)
    assert errors[0] == pytest.approx(step_s, abs=1e-12)
    assert np.sign(errors[1] - errors[0]) == -np.sign(step_s)
    assert abs(errors[-1]) < 0.1 * abs(step_s)


def test_locked_loop_runs_at_n_times_reference():
    params = flat_params()
    loop = model.LoopModel(params)
    for _ in range(300):
        cycle = loop.step(True, False, 5, 16, 3, 9, 32)
    assert cycle.f_out_hz == pytest.approx(16 * params.f_ref_hz, rel=1e-5)
    assert len(cycle.fb_edges_s) == 1
    assert abs(cycle.phase_error_s) < 1e-12


def test_pre_holds_vint_at_vmid_and_counts_open_loop():
    params = flat_params()
    loop = model.LoopModel(params)
    loop.set_state(1.2, 1.0, 0.0)
    edges = 0
    for _ in range(64):
        cycle = loop.step(True, True, 5, 16, 3, 9, 32)
        edges += len(cycle.fb_edges_s)
        assert cycle.phase_error_s is None
    assert cycle.vint_v == pytest.approx(params.vmid_v, abs=1e-3)
    assert cycle.vprop_v == pytest.approx(params.vmid_v, abs=1e-3)
    # open loop at (vmid, vmid): 800 MHz / 16 = one fb edge a period
    assert edges in (63, 64, 65)


def test_window_flags_and_duty_detector():
    params = flat_params()
    loop = model.LoopModel(params, din=0.46)
    loop.set_state(1.29, params.vmid_v, 0.0)
    cycle = loop.step(False, False, 5, 16, 3, 9, 32)
    assert cycle.vhi and not cycle.vlo
    assert not cycle.dd
    assert loop.step(False, False, 5, 16, 3, 9, 50).dd


def test_missing_or_garbled_params_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.Params.from_json(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"vdd_v\": 1.8,")
    with pytest.raises(model.ModelError):
        model.Params.from_json(garbled)
    short = tmp_path / "short.json"
    data = json.loads(json.dumps(model.Params().__dict__))
    data["band_kp"] = data["band_kp"][:31]
    short.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.Params.from_json(short)
    whole = tmp_path / "whole.json"
    model.Params().to_json(whole)
    assert model.Params.from_json(whole) == model.Params()


def test_pump_table_file_parses_and_garbled_fails(tmp_path):
    entries = pump_table.read_svh()
    assert len(entries) == 44
    text = pump_table.SVH.read_text().replace("pump_reset = {4'd", "pump_reset = {4'x", 1)
    bad = tmp_path / "bad.svh"
    bad.write_text(text)
    with pytest.raises(ValueError):
        pump_table.read_svh(bad)


def test_kick_shifts_of_synthetic_edges():
    period = 1.25e-9
    kicks = noise.kick_times_s(period) + 0.3 * period
    shifts = np.linspace(-3e-12, 5e-12, noise.KICKS)
    edges = np.arange(0.0, kicks[-1] + 6 * period, period)
    for t, shift in zip(kicks, shifts):
        edges[edges > t] += shift
    found, phases, found_period = noise.kick_shifts(edges, kicks)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert found_period == pytest.approx(period, rel=1e-9)
    assert np.all((phases > 0) & (phases < 1))


def test_kick_on_an_edge_leaves_that_edge_out():
    # kick 14 lands at phase 0.3 + 14/20 = 1.0, on an edge that takes half its shift
    period = 1.25e-9
    kicks = noise.kick_times_s(period) + 0.3 * period
    shifts = np.linspace(-3e-12, 5e-12, noise.KICKS)
    edges = np.arange(0.0, kicks[-1] + 6 * period, period)
    hit = int(np.argmin(np.abs(edges - kicks[14])))
    assert abs(edges[hit] - kicks[14]) < 1e-15
    for m, (t, shift) in enumerate(zip(kicks, shifts)):
        later = np.arange(edges.size) > hit if m == 14 else edges > t
        edges[later] += shift
        if m == 14:
            edges[hit] += shift / 2
    found, _, _ = noise.kick_shifts(edges, kicks)
    assert found == pytest.approx(shifts, abs=1e-16)


def test_state_sources_hold_each_state_for_its_own_length():
    # states of 2, 3 and 4 ns after a 10 ns warm-up, each reached by a 1 ns ramp
    text = fit.pwl_after(["a", "a", "b", "c"], [2e-9, 3e-9, 4e-9], 10e-9)
    assert text == "PWL(0 a 1.1e-08 a 1.2e-08 b 1.4e-08 b 1.5e-08 c)"
    assert fit.pwl_after(["a", "a", "b"], 2e-9, 10e-9) == "PWL(0 a 1.1e-08 a 1.2e-08 b)"
    with pytest.raises(BenchError):
        fit.pwl_after(["a", "a", "b"], [2e-9], 10e-9)


def test_rms_jitter_of_flat_phase_noise():
    # S_phi = 1e-12 rad^2/Hz over 25 MHz at 800 MHz: sqrt(25e6*1e-12)/(2*pi*800e6) = 0.995 ps
    f_hz = np.linspace(0.0, 25e6, 1001)
    jitter = noise.rms_jitter_s(np.full_like(f_hz, 1e-12), f_hz, 800e6)
    assert jitter == pytest.approx(math.sqrt(25e6 * 1e-12) / (2 * math.pi * 800e6), rel=1e-6)


def test_device_noise_sums_elements_and_skips_parts():
    vectors = {"frequency": np.array([1e3, 1e4]),
               "onoise_spectrum": np.array([9.0, 9.0]),
               "onoise.m.xring.xmnd.msky130_fd_pr__nfet_01v8": np.array([3.0, 1.0]),
               "onoise.m.xring.xmnd.msky130_fd_pr__nfet_01v8.1overf": np.array([2.0, 0.5]),
               "onoise_r.xbias.xrs.rend1": np.array([1.0, 1.0]),
               "onoise_r.xbias.xrs.rend2": np.array([2.0, 2.0]),
               "onoise_r.xbias.xrs.rend1_thermal": np.array([1.0, 1.0])}
    devices = noise.device_noise(vectors)
    assert set(devices) == {"xring.xmnd", "xbias.xrs"}
    assert devices["xring.xmnd"] == pytest.approx([9.0, 1.0])
    assert devices["xbias.xrs"] == pytest.approx([5.0, 5.0])


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nValues:\n 0 1.0\n")
    with pytest.raises(BenchError):
        noise.read_ascii_raw(path)


def fet_and_resistor_vectors(freqs, white, flicker_at_1hz):
    """A .noise plot as ngspice names it: one FET and one kit resistor, each with a white
    generator of density white and a flicker generator of flicker_at_1hz/f (unit^2/Hz)."""
    fet = "onoise.m.xcpi.xfn2.msky130_fd_pr__nfet_01v8"
    res = "onoise_r.xcpi.xr1.rend1"
    white_v = np.sqrt(np.full_like(freqs, white))
    flicker_v = np.sqrt(flicker_at_1hz / freqs)
    return {"frequency": freqs, "onoise_spectrum": np.sqrt(2.0) * np.hypot(white_v, flicker_v),
            fet: np.hypot(white_v, flicker_v), fet + ".id": white_v, fet + ".1overf": flicker_v,
            res: np.hypot(white_v, flicker_v), res + "_thermal": white_v,
            res + "_1overf": flicker_v}


def test_flicker_part_by_device_from_its_own_generator():
    freqs = np.logspace(3, 10, 29)
    vectors = fet_and_resistor_vectors(freqs, 1e-22, 1e-16)
    whole = noise.device_noise(vectors)
    flicker = noise.device_noise(vectors, "1overf")
    assert set(whole) == set(flicker) == {"xcpi.xfn2", "xcpi.xr1"}
    for device in whole:
        assert whole[device] == pytest.approx(1e-22 + 1e-16 / freqs)
        assert flicker[device] == pytest.approx(1e-16 / freqs)


def test_switched_source_weighs_white_by_d_and_flicker_by_d_squared():
    # 1% on-time, flicker corner 1 MHz: D*white + D^2*flicker, not D*(white + flicker)
    freqs = np.logspace(3, 10, 29)
    vectors = fet_and_resistor_vectors(freqs, 1e-22, 1e-16)
    whole = noise.device_noise(vectors)["xcpi.xfn2"]
    flicker = noise.device_noise(vectors, "1overf")["xcpi.xfn2"]
    duty = 0.01
    weighted = noise.switched_density(whole, flicker, duty)
    assert weighted == pytest.approx(duty * 1e-22 + duty ** 2 * 1e-16 / freqs, rel=1e-9)
    assert weighted[0] < 0.02 * duty * whole[0]
    # all white: D; all flicker: D^2
    assert noise.switched_density(whole, 0.0, duty) == pytest.approx(duty * whole)
    assert noise.switched_density(whole, whole, duty) == pytest.approx(duty ** 2 * whole)


def test_ring_noise_deck_holds_vprop_on_a_quiet_source():
    text = noise.ring_noise_fixture(7, 0.884, 0.9003)
    ring = [ln.split() for ln in text.splitlines() if ln.startswith("Xring ")]
    assert len(ring) == 1
    assert ring[0][1:3] == ["vint", "vprop_quiet"]
    assert "Vprop vprop_quiet 0 DC 0.90030" in text.splitlines()
    elements = [ln.split() for ln in text.splitlines() if not ln.startswith("*")]
    assert [e[0] for e in elements if "vmid" in e] == ["Xbias"]
    assert "Vint vint 0 DC 0.88400 AC 1" in text
    assert "Venr enr 0 {vdd}" in text and "PWL" not in text


def test_ring_gain_of_flat_sensitivity_by_hand():
    # |h| 1 ps/fC and 0.1 mA/V into every stage node: K = f*3*h*g = 240 MHz/V at 800 MHz
    isf = dict(phase=np.linspace(0.0, 1.0, 20, endpoint=False),
               h_s_per_c=np.full(20, -1e3))
    freqs = np.logspace(3, 10, 29)
    gains = np.full((noise.CYCLE_POINTS, freqs.size), 1e-4)
    k = noise.ring_gain_hz_per_v(isf, freqs, gains, 800e6)
    assert k == pytest.approx(240e6, rel=1e-9)
    assert noise.ring_gain_hz_per_v(isf, freqs, 2 * gains, 800e6) == pytest.approx(2 * k)


@pytest.mark.parametrize("k_fit, k_kick", [(100e6, 250e6), (250e6, 100e6), (1e8, float("nan"))])
def test_ring_gain_ratio_outside_its_range_fails(k_fit, k_kick):
    with pytest.raises(BenchError):
        noise.ring_gain_ratio(k_fit, k_kick)


def test_ring_gain_ratio_inside_its_range_is_returned():
    assert noise.ring_gain_ratio(263e6, 303e6) == pytest.approx(263 / 303)
    assert noise.ring_gain_ratio(303e6, 263e6) == pytest.approx(303 / 263)


def test_vint_gain_is_output_over_input_noise_and_needs_both():
    vectors = {"frequency": np.array([1e3, 1e4]), "onoise_spectrum": np.array([2e-12, 4e-12]),
               "inoise_spectrum": np.array([1e-8, 1e-8])}
    assert noise.vint_gain_a_per_v(vectors) == pytest.approx([2e-4, 4e-4])
    del vectors["inoise_spectrum"]
    with pytest.raises(BenchError):
        noise.vint_gain_a_per_v(vectors)


def test_device_jitter_by_name_adds_its_sources_and_a_missing_name_fails():
    devices = {("ctrl", "xring.xrb"): 3e-12, ("bias", "xring.xrb"): 4e-12,
               ("bias", "xbias.xm1"): 2e-12, ("ctrl", "xring.x7.x0"): 12e-12,
               ("ctrl", "xring.x70"): 1e-12}
    assert noise.device_jitter_s(devices, ["xring.xrb"]) == pytest.approx(5e-12)
    assert noise.device_jitter_s(devices, ["xbias.xm1"]) == pytest.approx(2e-12)
    assert noise.device_jitter_s(devices, ["xring.xrb", "xring.x7"]) == pytest.approx(13e-12)
    with pytest.raises(BenchError):
        noise.device_jitter_s(devices, ["xring.xrfix"])


RING_SEGMENTS = """.subckt ring vint vprop fd vdd vss
X1 fd n1 vss sky130_fd_pr__res_high_po_0p35 l=50
X2 n2 n1 vss sky130_fd_pr__res_high_po_0p35 l=50
X3 n2 fg vss sky130_fd_pr__res_high_po_0p35 l=48
X4 vq vss vss sky130_fd_pr__res_high_po_0p35 l=50
X5 fg fg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends ring
"""


def test_filter_resistor_is_found_by_its_nets_in_segments(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING_SEGMENTS)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert noise.ring_resistor_paths(("fd", "fg")) == ["xring.x1", "xring.x2", "xring.x3"]
    with pytest.raises(BenchError):
        noise.ring_resistor_paths(("fd", "vq"))


def test_stage_mid_v_is_the_middle_of_the_settled_swing():
    t = np.linspace(0, 40e-9, 4001)
    v = 0.5 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    v[t < 5e-9] = 1.8                       # the start, before the ring settles, is left out
    assert abs(noise.stage_mid_v(t, v) - 0.5) < 1e-3


def test_stage_mid_v_fails_without_a_settled_part():
    t = np.linspace(0, 5e-9, 11)
    with pytest.raises(BenchError):
        noise.stage_mid_v(t, np.zeros_like(t))


def test_start_profile_slows_the_ring_after_en_and_then_lets_go():
    params = flat_params()
    profile = (np.array([0.0, 1e-6, 1.001e-6]), np.array([-0.25, -0.25, 0.0]))
    slow = model.LoopModel(params, start_profile=profile)
    plain = model.LoopModel(params)
    for loop in (slow, plain):
        loop.reset()
        loop.step(False, True, 5, 16, 3, 9, 32)
    # pre held, so both rings run open loop at vmid: 800 MHz, 25% slow for the first us
    slow_out = [slow.step(True, True, 5, 16, 3, 9, 32).f_out_hz for _ in range(100)]
    plain_out = [plain.step(True, True, 5, 16, 3, 9, 32).f_out_hz for _ in range(100)]
    assert np.mean(slow_out[2:48]) == pytest.approx(0.75 * np.mean(plain_out[2:48]), rel=1e-3)
    assert np.mean(slow_out[55:]) == pytest.approx(np.mean(plain_out[55:]), rel=1e-3)


def test_start_profile_file_needs_its_point(tmp_path):
    path = tmp_path / "startup.json"
    path.write_text(json.dumps({"points": {"tt 27 C 1.8 V": {"t_after_en_s": [0, 1e-6],
                                                             "error": [-0.1, 0.0]}}}))
    after, error = model.start_profile_of(path, "tt 27 C 1.8 V")
    assert list(error) == [-0.1, 0.0]
    with pytest.raises(model.ModelError):
        model.start_profile_of(path, "tt -40 C 1.8 V")
    path.write_text(json.dumps({"points": {"tt 27 C 1.8 V": {"t_after_en_s": [1e-6, 0],
                                                             "error": [-0.1, 0.0]}}}))
    with pytest.raises(model.ModelError):
        model.start_profile_of(path, "tt 27 C 1.8 V")
