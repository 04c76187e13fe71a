"""Duty bench tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from vielo import measure, spice
from vielo.measure import MeasurementError
from vielo.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
VDD_V = 1.8
F_HZ = 1e9


def bench():
    spec = importlib.util.spec_from_file_location("duty_bench", ROOT / "benches" / "duty.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def clock(t, duty, f_hz=F_HZ, edge_s=40e-12, supply=None):
    """A trapezoid clock whose 50% crossings are duty apart, high level at the supply."""
    phase = (t * f_hz) % 1.0
    ramp = edge_s * f_hz
    rise = np.clip((phase + ramp / 2) / ramp, 0, 1)
    fall = np.clip((duty + ramp / 2 - phase) / ramp, 0, 1)
    shape = np.where(phase < 0.5 + duty / 2, np.minimum(rise, fall), 0.0)
    shape = np.maximum(shape, np.clip((phase - 1 + ramp / 2) / ramp, 0, 1))
    return shape * (VDD_V if supply is None else supply)


def rippled(t):
    return VDD_V + 5e-3 * np.sin(2 * np.pi * 10e6 * t)


# ---- mean of a clock

def test_mean_duty_of_a_rippled_clock():
    t = np.arange(0.0, 120e-9, 7e-12)
    supply = rippled(t)
    ck = clock(t, 0.47, supply=supply)
    # a window of one ripple period whose ends fall between samples
    got = measure.mean_duty_pct(t, ck, supply, 3.0e-9 + 3e-12, 103.0e-9 + 3e-12)
    assert got == pytest.approx(47.0, abs=0.005)
    assert measure.mean_duty_pct(t, supply - ck, supply, 10e-9, 20e-9) == pytest.approx(53.0, abs=0.01)


def test_window_integral_interpolates_its_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.window_integral(t, v, 0.5, 2.5) == pytest.approx(3.0)


def test_mean_duty_needs_a_whole_waveform():
    t = np.arange(0.0, 20e-9, 7e-12)
    ck = clock(t, 0.5)
    with pytest.raises(MeasurementError, match="outside"):
        measure.mean_duty_pct(t, ck, np.full_like(t, VDD_V), 5e-9, 25e-9)
    ck[100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.mean_duty_pct(t, ck, np.full_like(t, VDD_V), 1e-9, 10e-9)


# ---- the nodes that a read restores

NETLIST = """* two levels
.subckt cell in out bias vdd vss
XMn out in mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMs mid bias vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=1
Cw mid vss 1f
.ends cell
.subckt top a y vdd vss
XC1 a n1 vb vdd vss cell
XC2 n1 y vb vdd 0 cell
Rb vdd vb 10k
.ends top
"""


def test_instance_nodes_of_a_nested_subckt():
    got = spice.instance_nodes(NETLIST, "top", "Xt")
    assert got == ["xt.xc1.mid", "xt.n1", "xt.vb", "xt.xc2.mid"]


def test_instance_nodes_of_an_unknown_element_or_subckt():
    with pytest.raises(BenchError, match="not in the netlist"):
        spice.instance_nodes(NETLIST, "outbuf", "xbuf")
    with pytest.raises(BenchError, match="not understood"):
        spice.instance_nodes(NETLIST.replace("Rb vdd", "Qb vdd"), "top", "xt")


# ---- the search record

# reads at 32, 16, 24, 20, 22, 23 with dd 1 0 1 0 0 1: the search ends at 22, and the compare
# of 22 and 23 (dd 0) picks 23
SEARCH = [(32, 0.548, 1.8), (16, 0.462, 0.0), (24, 0.505, 1.8), (20, 0.484, 0.0),
          (22, 0.494, 0.0), (23, 0.5001, 1.8)]


READ_S = 3e-9


def record(search=SEARCH, compare=(22, 23, 0.494, 0.5001, 0.0), final=23, miss_s=0.0,
           end_s=3.005e-9):
    lines = [f"dutystep {c} {d} {dd} {(d - 0.5) * 1.8:.5f} {2.5e-10 + miss_s:.6g} 2.5e-10 {end_s}"
             for c, d, dd in search]
    if compare:
        lines.append("dutycompare {} {} {} {} {} -0.004 2.5e-10 2.5e-10 3.01e-9".format(*compare))
    lines.append(f"dutyfinal {final}")
    return "noise before\n" + "\n".join(lines) + "\nnoise after\n"


def test_search_record_is_read_and_follows_the_logic():
    duty = bench()
    search, compare, final = duty.steps_of(record(), VDD_V, READ_S)
    assert [s[0] for s in search] == [32, 16, 24, 20, 22, 23]
    assert [s[2] for s in search] == [True, False, True, False, False, True]
    assert search[1][1] == pytest.approx(46.2)
    assert compare[:2] == (22, 23) and compare[2] == pytest.approx(49.705)
    assert final == 23
    duty.check_search(search, compare, final)


def test_search_record_that_ends_below_the_top_code():
    duty = bench()
    top = [(32, 0.31, 0.0), (48, 0.41, 0.0), (56, 0.45, 0.0), (60, 0.487, 0.0), (62, 0.499, 0.0),
           (63, 0.504, 1.8)]
    search, compare, final = duty.steps_of(record(top, (62, 63, 0.499, 0.504, 1.8), 62), VDD_V,
                                           READ_S)
    duty.check_search(search, compare, final)
    search, _, _ = duty.steps_of(record([(c, d, 0.0) for c, d, _ in top], None, 63), VDD_V,
                                 READ_S)
    duty.check_search(search, None, 63)


def test_search_record_with_a_swapped_decision_fails():
    duty = bench()
    swapped = [(c, d, 1.8 - dd) if c == 24 else (c, d, dd) for c, d, dd in SEARCH]
    search, compare, final = duty.steps_of(record(swapped), VDD_V, READ_S)
    with pytest.raises(BenchError, match="search was at code"):
        duty.check_search(search, compare, final)
    search, compare, _ = duty.steps_of(record(final=22), VDD_V, READ_S)
    with pytest.raises(BenchError, match="final code 22"):
        duty.check_search(search, compare, 22)


def test_search_record_garbled_short_or_not_carried_over_fails():
    duty = bench()
    with pytest.raises(BenchError, match="search incomplete"):
        duty.steps_of(record(SEARCH[:5]), VDD_V, READ_S)
    with pytest.raises(BenchError, match="not numeric"):
        duty.steps_of(record().replace("dutystep 20 0.484", "dutystep 20 nan0.484"), VDD_V, READ_S)
    with pytest.raises(BenchError, match="values, expected"):
        duty.steps_of(record().replace(" 3.005e-09\ndutystep 20", "\ndutystep 20"), VDD_V, READ_S)
    with pytest.raises(BenchError, match="not carried over"):
        duty.steps_of(record(miss_s=5e-12), VDD_V, READ_S)
    with pytest.raises(BenchError, match="not after"):
        duty.steps_of(record(end_s=3.2e-9), VDD_V, READ_S)
    with pytest.raises(BenchError, match="without a compare"):
        duty.steps_of(record(compare=None), VDD_V, READ_S)


# ---- the output over one ripple period

def output(duty_ck=0.47, duty_ring=0.53):
    duty = bench()
    t = np.arange(0.0, duty.output_start_s(F_HZ) + 103e-9, 5e-12)
    supply = rippled(t)
    return duty, {"time": t, "v(vdd)": supply, "v(ck)": clock(t, duty_ck, supply=supply),
                  "v(ck_ring)": clock(t - 0.3e-9, duty_ring, edge_s=60e-12)}


def test_output_duty_crossing_mean_and_input():
    duty, data = output()
    cross, mean_pct, ring = duty.output_duty(data, VDD_V, F_HZ)
    assert cross == pytest.approx(47.0, abs=0.01)
    assert mean_pct == pytest.approx(47.0, abs=0.01)
    assert ring == pytest.approx(53.0, abs=0.01)


def test_output_duty_with_swapped_edges_or_cut_short():
    duty, data = output()
    data["v(ck)"] = data["v(vdd)"] - data["v(ck)"]
    cross, mean_pct, _ = duty.output_duty(data, VDD_V, F_HZ)
    assert cross == pytest.approx(53.0, abs=0.01)
    assert mean_pct == pytest.approx(53.0, abs=0.01)
    _, short = output()
    keep = short["time"] < 60e-9
    with pytest.raises(BenchError, match="rising edges"):
        duty.output_duty({k: v[keep] for k, v in short.items()}, VDD_V, F_HZ)
