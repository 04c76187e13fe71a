#!/usr/bin/env python3
"""Duty after trim"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import measure  # noqa: E402
from vielo.spice import (LOAD_F, BenchError, control, header_lines, instance_nodes,  # noqa: E402
                         junctions, log, print_cpu, run_deck, run_ngspice, vdd, workdir)

# No device bypass: with OPTIONS_FAST (bypass, vntol 10 uV) the operating point of bias and
# detector converged to a false state at ff (vmid 1.11 V, comparator dead), and every read
# starts from an operating point.
OPTIONS = ".options method=trap klu"

CODE_BITS = 6
MID_CODE = 32
RIPPLE_PP_V = 10e-3
RIPPLE_HZ = 10e6
SOURCE_OHM = 500
SOURCE_EDGE_S = 50e-12
CK_RING_LOAD_F = "15f"        # divider input and wire on ck_ring
CODE_EDGE_S = 100e-12
# At T/50 (40 ps) the 0.5 GHz runs were numerically noisy: high times of ck moved by 4 ps and
# means of a period by 0.15% from one period to the next in a noiseless run; 20 ps agrees with
# 10 ps within 0.3 ps and 0.005%
STEP_S = 20e-12
SETTLE_S = 1.5e-9             # after a start or a code change, before ck is measured
READ_PERIODS = 3              # detector run from its preset state before dd is read
FINAL_WINDOW_S = 1 / RIPPLE_HZ
RESTORE_TOLERANCE_S = 2e-12   # first fall of ck in a read against the short run's
DIRECTION_TOLERANCE_PCT = 0.05  # resolution of the mean of ck over a period
LEAST_STEP_PCT = 0.05           # a quarter of the smallest mean step (ff, 0.5 GHz)
SWEEP_SETTLE_S = 3e-9         # after a code change
SWEEP_PERIODS = 4
FIXTURE_NETS = ["in", "mid", "ck_ring", "ck", "vmid", "ib_cpi", "ib_cpp", "ib_ring", "ib_dd"]
KEPT = ["duty_last", "vdd_star", "fall_lead", "fall_b", "dd", "diff", "duty_lower",
        "duty_upper", "final", "lower", "upper", "next", "keep", "read_end"]
DRIVER = (f"XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 {junctions(5)}\n"
          f"XN1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 {junctions(3.5)}\n"
          f"XP2 ck_ring mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 {junctions(4)}\n"
          f"XN2 ck_ring mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 {junctions(2)}\n"
          f"Cring ck_ring 0 {CK_RING_LOAD_F}\n")


def condition():
    """Clock frequency and input duty of this run, from the row's `at` values."""
    try:
        return float(os.environ["SIGNOFF_FCK"]), float(os.environ["SIGNOFF_DIN"])
    except (KeyError, ValueError) as exc:
        raise BenchError("SIGNOFF_FCK and SIGNOFF_DIN are not set: run the duty row's "
                         "conditions through signoff") from exc


def bit_expression(param, k):
    return f"{{vdd*(floor({param}/{2 ** k})-2*floor({param}/{2 ** (k + 1)}))}}"


def restored_nodes():
    """Nodes whose state each read takes over from the short run of its code: every node of
    the buffer, the bias and the clock driver. The detector's are left to the operating
    point, which settles its comparator at the preset filter state, as the logic's wait does."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise BenchError("SIGNOFF_NETLIST is not set or missing: run through signoff")
    text = Path(path).read_text()
    return (instance_nodes(text, "outbuf", "xbuf") + instance_nodes(text, "bias", "xbias")
            + FIXTURE_NETS)


def fixture(folder, f_hz, duty, nodes):
    """Bias, clock source and driver, buffer into 0.5 pF and detector, on a rippled supply.
    The clock's delay, the ripple's phase, the code and the .ic values are parameters, so that
    a read can start where a short run left off."""
    period = 1 / f_hz
    high = duty * period - SOURCE_EDGE_S
    half = "{vdd/2}"
    state = "".join(f".param ic{k}={half}\n.ic v({node})={{ic{k}}}\n"
                    for k, node in enumerate(nodes))
    return (
        header_lines(folder, (), core=False)
        + f".param code={MID_CODE} ck_td={period / 4:.6g} ripple_deg=0\n"
        + "\n* supply with 10 mV peak-to-peak ripple at 10 MHz\n"
        + f"Vdd vdd 0 SIN({{vdd}} {RIPPLE_PP_V / 2:.4g} {RIPPLE_HZ:.4g} 0 0 {{ripple_deg}})\n"
        + "\n* bias; its other outputs into diode loads like their blocks' mirror inputs\n"
        + "Ven en 0 {vdd}\n"
        + "Xbias en ib_cpi ib_cpp ib_ring ib_dd vmid vdd 0 bias\n"
        + f"XD1 ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 {junctions(2)}\n"
        + f"XD2 ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 {junctions(2)}\n"
        + f"XD3 ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 {junctions(2)}\n"
        + "\n* clock: a source through 500 ohm into two inverters sized as the ring's output pair\n"
        + f"Vck src 0 PULSE(0 {{vdd}} {{ck_td}} {SOURCE_EDGE_S:.3g} {SOURCE_EDGE_S:.3g} "
          f"{high:.6g} {period:.6g})\n"
        + f"Rck src in {SOURCE_OHM}\n" + DRIVER
        + "\n* duty code\n"
        + "".join(f"Vd{k} d{k} 0 {bit_expression('code', k)}\n" for k in range(CODE_BITS))
        + "\n* buffer into 0.5 pF, detector on its output\n"
        + "Xbuf ck_ring d0 d1 d2 d3 d4 d5 ck vdd 0 outbuf\n"
        + f"Cload ck 0 {LOAD_F}\n"
        + "Xdd ck ib_dd dd vdd 0 duty_det\n"
        + "\n* start of every run: the detector's filter, and the state of buffer, bias and driver\n"
        + f".param ic_filter={half}\n"
        + ".ic v(xdd.fa4)={ic_filter} v(xdd.inp)={ic_filter}\n"
        + state
        + OPTIONS + "\n"
    )


def code_alter(vector):
    """Control lines that set the code sources to the value of `vector`."""
    return "".join(
        f"  let bit = const.vdd_v * (floor({vector}/{2 ** k}) - 2*floor({vector}/{2 ** (k + 1)}))\n"
        f"  alter vd{k} dc = $&bit\n" for k in range(CODE_BITS))


def search_control(f_hz, vdd_v, nodes):
    """The logic's trim in ngspice's control language: a binary search from the mid code,
    then a compare of the two bracketing codes, then the output at the chosen code.

    Each decision reads dd from the comparator at the end of a run of buffer and detector
    together, on the rippled supply. The logic waits at least eight filter time constants
    before a read, so its filter holds the mean of ck at that code. A read therefore starts
    with the filter at the mean that a short run of the code measured, and with buffer, bias
    and driver in the state that run reached at the middle of a high phase of ck (where the first
    section of the filter crosses its mean), the clock source and the ripple at the same phase;
    the comparator starts from its operating point at that filter state. The read runs for
    READ_PERIODS periods of ck and dd is taken at its end. The same run then goes on at the
    next code as that code's short run, which gives the next read its mean and its state.
    Each read needs new .ic values, which ngspice takes only when it parses the circuit
    (alterparam and reset); a reset also clears the stops, so each run sets its own."""
    period = 1 / f_hz
    step = STEP_S
    half = vdd_v / 2
    read_s = READ_PERIODS * period
    settled = read_s + SETTLE_S
    short_to = settled + 2.6 * period
    final_to = output_start_s(f_hz) + FINAL_WINDOW_S + 2 * period
    # mean of ck over one period between two middles of its low phase: ngspice's meas integ
    # does not interpolate its window's ends (0.06% off over a period at 1 GHz), so the
    # window ends on time points where ck sits at 0 V, and vdd's integral is scaled to T
    measure = f"""  meas tran fall_a when v(ck)={half:.4g} fall=1 from={settled:.6g}
  set at = $&fall_a
  meas tran rise_a when v(ck)={half:.4g} rise=1 from=$at
  set at = $&rise_a
  meas tran fall_c when v(ck)={half:.4g} fall=1 from=$at
  set at = $&fall_c
  meas tran rise_c when v(ck)={half:.4g} rise=1 from=$at
  let area_ck = integ(v(ck))
  let area_vdd = integ(v(vdd))
  let dist = abs(time - (fall_a + rise_a) / 2)
  let first = vecmax((dist le vecmin(dist)) * vector(length(dist)))
  let dist = abs(time - (fall_c + rise_c) / 2)
  let second = vecmax((dist le vecmin(dist)) * vector(length(dist)))
  let duty_a = (area_ck[second] - area_ck[first]) * (time[second] - time[first])
  let duty_a = duty_a / ((area_vdd[second] - area_vdd[first]) * {period:.6g})
"""
    # the state at the time point nearest the middle of the high phase
    stage = f"""  let dist = abs(time - (rise_a + fall_c) / 2)
  let idx = vecmax((dist le vecmin(dist)) * vector(length(dist)))
  let tstar = time[idx]
  let vstar = v(vdd)[idx]
""" + "".join(f"  let ic = v({node})[idx]\n  alterparam ic{k} = $&ic\n"
              for k, node in enumerate(nodes)) + f"""  let td = const.ck_td - tstar
  let td = td - {period:.6g} * floor(td / {period:.6g}) - {period:.6g}
  let const.ck_td = td
  alterparam ck_td = $&td
  let phase = const.ripple_deg + {360 * RIPPLE_HZ:.6g} * tstar
  let phase = phase - 360 * floor(phase / 360)
  let const.ripple_deg = phase
  alterparam ripple_deg = $&phase
  let preset = duty_a * vstar
  alterparam ic_filter = $&preset
  let const.vdd_star = vstar
  let const.fall_lead = fall_c - tstar
"""
    # a stop on "time = t" was passed over now and then; "time > t" stops at the first time
    # point after t, which the read record carries, and is deleted before the run resumes
    run = f"""  stop when time > {read_s:.6g}
  tran {step:.4g} {short_to:.6g} 0 {step:.4g}
"""
    start = "  reset\n" + run
    read = f"""  let last = length(time) - 1
  let const.read_end = time[last]
  let const.dd = v(dd)[last]
  let const.diff = v(xdd.inp)[last] - v(xdd.inm)[last]
  meas tran fall_b when v(ck)={half:.4g} fall=1
  let const.fall_b = fall_b
"""
    from_op = "".join(f"  let ic = v({node})\n  alterparam ic{k} = $&ic\n"
                      for k, node in enumerate(nodes))
    done = "  setplot const\n  destroy all\n"
    kept = "".join(f"let {name} = 0\n" for name in KEPT)
    # vectors made by let belong to the current plot, so every figure that a run leaves is
    # kept in a vector of the const plot, made there first (let const.x from another plot
    # assigns only to an existing x), before the run's plot is destroyed
    return f"""
.control
set num_threads=1
set filetype=binary
setplot const
let vdd_v = {vdd_v}
let code = {MID_CODE}
let weight = {MID_CODE}
let ck_td = {period / 4:.6g}
let ripple_deg = 0
{kept}
* short run of the mid code from the circuit's operating point (the bias's start-up is not
* part of the trim)
op
{from_op}  reset
{run}  delete all
  resume
{measure}{stage}  let const.duty_last = duty_a
{done}
* binary search; after the last read the run goes on at the bracketing code not yet measured,
* or, when the search ends at the top code, it is the output run
while const.weight >= 1
  alterparam code = $&const.code
{start}{read}  echo dutystep $&const.code $&const.duty_last $&const.dd $&const.diff $&const.fall_b $&const.fall_lead $&const.read_end
  if const.dd > const.vdd_v / 2
    let const.code = const.code - const.weight
  end
  let const.weight = const.weight / 2
  let const.next = const.code
  let const.keep = 1
  if const.weight >= 1
    let const.next = const.code + const.weight
  else
    let const.lower = const.code
    let const.upper = const.code + 1
    let const.final = const.code
    if const.code < {2 ** CODE_BITS - 1}
      if const.dd > const.vdd_v / 2
        let const.duty_upper = const.duty_last
      else
        let const.duty_lower = const.duty_last
        let const.next = const.upper
        let const.keep = 0
      end
    else
      let const.keep = -1
    end
  end
  if const.keep >= 0
{code_alter("const.next")}    delete all
    resume
{measure}    if const.keep > 0
{stage}    end
    let const.duty_last = duty_a
    if const.weight < 1
      if const.keep > 0
        let const.duty_lower = duty_a
      else
        let const.duty_upper = duty_a
      end
    end
{done}  end
  let const.code = const.next
end

* compare of the bracketing codes, as the logic alternates them: dd high means their mean
* duty is above 50%, so the lower code is the nearer. The logic holds the lower code in the
* last reference cycle before its read; the read starts in that code's state.
if const.lower < {2 ** CODE_BITS - 1}
  let preset = (const.duty_lower + const.duty_upper) / 2 * const.vdd_star
  alterparam ic_filter = $&preset
  alterparam code = $&const.lower
{start}{read}  echo dutycompare $&const.lower $&const.upper $&const.duty_lower $&const.duty_upper $&const.dd $&const.diff $&const.fall_b $&const.fall_lead $&const.read_end
  if const.dd < const.vdd_v / 2
    let const.final = const.upper
  end
end

* output at the chosen code, from the state in which the last read started
delete all
{code_alter("const.final")}tran {step:.4g} {final_to:.6g} 0 {step:.4g}
echo dutyfinal $&const.final
write final.raw v(ck) v(vdd) v(ck_ring)
.endc
.end
"""


def read_record(words, count):
    """Numbers of one echoed record; a short or garbled record raises."""
    if len(words) != count + 1:
        raise BenchError(f"{words[0]} record with {len(words) - 1} values, expected {count}")
    try:
        return [float(w) for w in words[1:]]
    except ValueError as exc:
        raise BenchError(f"{words[0]} record not numeric: {' '.join(words[1:])}") from exc


def steps_of(text, vdd_v, read_s):
    """The search as the deck echoed it: [(code, mean duty of ck in %, dd high)], the compare
    (lower code, upper code, their mean duty in %, dd high) or None, and the final code.

    A record of the wrong length, a search of the wrong length, or a read whose ck did not
    continue the short run's (first fall more than RESTORE_TOLERANCE_S away), or a read that
    did not end just after read_s, raises."""
    steps, compares, finals = [], [], []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["dutystep"]:
            steps.append(read_record(words, 7))
        elif words[:1] == ["dutycompare"]:
            compares.append(read_record(words, 9))
        elif words[:1] == ["dutyfinal"]:
            finals.append(read_record(words, 1))
    if len(steps) != CODE_BITS or len(compares) > 1 or len(finals) != 1:
        raise BenchError(f"search incomplete: {len(steps)} reads of {CODE_BITS}, "
                         f"{len(compares)} compares, {len(finals)} final codes")
    final = int(finals[0][0])
    if not compares and final != 2 ** CODE_BITS - 1:
        raise BenchError(f"final code {final} without a compare of the bracketing codes")
    for record in steps + compares:
        fall_b, fall_lead, read_end = record[-3:]
        if abs(fall_b - fall_lead) > RESTORE_TOLERANCE_S:
            raise BenchError(f"a read's first fall of ck at {fall_b * 1e12:.2f} ps, the short "
                             f"run's at {fall_lead * 1e12:.2f} ps: the state was not carried over")
        if not read_s <= read_end <= read_s + 2 * STEP_S:
            raise BenchError(f"a read ended at {read_end * 1e12:.1f} ps, not after "
                             f"{read_s * 1e12:.1f} ps")
    search = [(int(code), 100 * duty, dd > vdd_v / 2, diff)
              for code, duty, dd, diff, _, _, _ in steps]
    compare = None
    if compares:
        lower, upper, duty_lower, duty_upper, dd, diff, _, _, _ = compares[0]
        compare = (int(lower), int(upper), 50 * (duty_lower + duty_upper), dd > vdd_v / 2, diff)
    return search, compare, final


def check_search(search, compare, final):
    """The codes must follow the logic's search from the reads' dd: binary from the mid code,
    then the nearer of the two bracketing codes (rtl/duty_trim.sv)."""
    code, weight = MID_CODE, MID_CODE
    for read_code, _, high, _ in search:
        if read_code != code:
            raise BenchError(f"read at code {read_code}, the search was at code {code}")
        if high:
            code -= weight
        weight //= 2
        code += weight
    if code == 2 ** CODE_BITS - 1:
        want = code
    elif compare is None or compare[:2] != (code, code + 1):
        raise BenchError(f"compare of {compare[:2] if compare else None}, expected "
                         f"({code}, {code + 1})")
    else:
        want = code if compare[3] else code + 1
    if final != want:
        raise BenchError(f"final code {final}, the search gives {want}")


def check_direction(search):
    """A higher code must raise the duty at ck (review case R2-2); raise if it does not.

    A pair of visited codes may differ by less than the mean's resolution, so a fall counts
    only beyond DIRECTION_TOLERANCE_PCT; a code whose effect is lost in it shows in the code
    sweep (--sweep), which fails on any fall."""
    duty_by_code = {code: duty for code, duty, _, _ in search}
    codes = sorted(duty_by_code)
    for low, high in zip(codes, codes[1:]):
        if duty_by_code[high] < duty_by_code[low] - DIRECTION_TOLERANCE_PCT:
            raise BenchError(f"duty at ck falls from {duty_by_code[low]:.3f}% at code {low} to "
                             f"{duty_by_code[high]:.3f}% at code {high}: a higher code must "
                             "raise it (R2-2)")
    if duty_by_code[codes[-1]] - duty_by_code[codes[0]] < LEAST_STEP_PCT * (codes[-1] - codes[0]):
        raise BenchError(f"duty at ck moves only from {duty_by_code[codes[0]]:.3f}% at code "
                         f"{codes[0]} to {duty_by_code[codes[-1]]:.3f}% at code {codes[-1]}: "
                         "the code does not trim the duty (R2-2)")
    return duty_by_code


def output_start_s(f_hz):
    """Start of the output window: SETTLE_S after the change to the chosen code."""
    return SETTLE_S


def output_duty(data, vdd_v, f_hz):
    """Crossing duty at vdd/2 and mean duty of ck over one ripple period from the first rise
    after output_start_s; duty at ck_ring over the same periods."""
    t = data["time"]
    t_from = output_start_s(f_hz)
    t_to = t_from + FINAL_WINDOW_S + 1.5 / f_hz
    times, signs = measure.edge_times(t, data["v(ck)"] - data["v(vdd)"] / 2, 0.0, "both")
    keep = (times >= t_from) & (times <= t_to)
    times, signs = times[keep], signs[keep]
    if times.size and signs[0] < 0:
        times, signs = times[1:], signs[1:]
    rises = times[signs > 0]
    periods = int(round(FINAL_WINDOW_S * f_hz))
    if rises.size < periods + 1:
        raise BenchError(f"ck has {rises.size} rising edges in the window, need {periods + 1}")
    t0, t1 = rises[0], rises[periods]
    cross = measure.duty_pct(times, signs, t0, t1 + 1e-15)
    mean_pct = measure.mean_duty_pct(t, data["v(ck)"], data["v(vdd)"], t0, t1)
    ring_times, ring_signs = measure.edge_times(t, data["v(ck_ring)"], vdd_v / 2, "both")
    ring = measure.duty_pct(ring_times, ring_signs, t0, t1)
    return cross, mean_pct, ring


def trim_bench(folder):
    f_hz, din = condition()
    vdd_v = vdd()
    log(f"fck {f_hz / 1e9:.3g} GHz, din {100 * din:.1f}%")
    nodes = restored_nodes()
    deck = ("VIELO duty trim and output duty\n" + fixture(folder, f_hz, din, nodes)
            + search_control(f_hz, vdd_v, nodes))
    out, _ = run_ngspice(folder, "duty", deck)

    # search record
    search, compare, final = steps_of(out, vdd_v, READ_PERIODS / f_hz)
    for code, duty, high, diff in search:
        log(f"code {code:2d}: ck mean {duty:.3f}%, detector input {diff * 1e3:+.3f} mV, "
            f"dd {int(high)}")
    if compare:
        lower, upper, duty, high, diff = compare
        log(f"compare {lower}/{upper}: mean {duty:.3f}%, detector input {diff * 1e3:+.3f} mV, "
            f"dd {int(high)}")
    log(f"final code {final}")
    check_search(search, compare, final)
    check_direction(search)

    # output at the chosen code
    data = measure.read_raw(Path(folder) / "final.raw",
                            t_stop=output_start_s(f_hz) + FINAL_WINDOW_S + 2 / f_hz)
    cross, mean_pct, ring = output_duty(data, vdd_v, f_hz)
    edge = measure.rise_time_s(data["time"], data["v(ck_ring)"], vdd_v, output_start_s(f_hz))

    print(f"duty_pct = {cross:.3f}")
    print(f"avg_vs_cross_pct = {mean_pct - cross:.3f}")
    print(f"trim_code = {final}")
    print(f"din_ck_ring_pct = {ring:.3f}")
    print(f"ck_ring_edge_ps = {edge * 1e12:.1f}")


def code_sweep_lines(seg_s):
    """Sources d0...d5 that step through every code, 0 to 63, one segment each."""
    codes = range(2 ** CODE_BITS)
    lines = ""
    for k in range(CODE_BITS):
        points = ["0 0"]
        for code in codes[1:]:
            t = code * seg_s
            points.append(f"{t - CODE_EDGE_S:.6g} {{{((code - 1) >> k) & 1}*vdd}}")
            points.append(f"{t:.6g} {{{(code >> k) & 1}*vdd}}")
        lines += f"Vd{k} d{k} 0 PWL({' '.join(points)})\n"
    return lines


def sweep_bench(folder):
    """Duty at ck for every code, without ripple: the ends of the range, the largest step and
    the least (which must be above zero: a higher code raises the duty)."""
    f_hz, din = condition()
    vdd_v = vdd()
    period = 1 / f_hz
    seg = SWEEP_SETTLE_S + SWEEP_PERIODS * period
    t_stop = 2 ** CODE_BITS * seg
    high = din * period - SOURCE_EDGE_S
    log(f"code sweep at fck {f_hz / 1e9:.3g} GHz, din {100 * din:.1f}%")
    deck = (
        "VIELO duty code sweep\n" + header_lines(folder, (), core=False)
        + "Vdd vdd 0 {vdd}\n"
        + f"Vck src 0 PULSE(0 {{vdd}} {period / 4:.6g} {SOURCE_EDGE_S:.3g} {SOURCE_EDGE_S:.3g} "
          f"{high:.6g} {period:.6g})\n"
        + f"Rck src in {SOURCE_OHM}\n" + DRIVER
        + code_sweep_lines(seg)
        + "Xbuf ck_ring d0 d1 d2 d3 d4 d5 ck vdd 0 outbuf\n"
        + f"Cload ck 0 {LOAD_F}\n"
        + f".tran {STEP_S:.4g} {t_stop:.6g} 0 {STEP_S:.4g}\n"
        + control("sweep.raw", "v(ck)", OPTIONS))
    data, _ = run_deck(folder, "sweep", deck, t_stop)
    times, signs = measure.edge_times(data["time"], data["v(ck)"], vdd_v / 2, "both")
    duty = np.array([measure.duty_pct(times, signs, code * seg + SWEEP_SETTLE_S, (code + 1) * seg)
                     for code in range(2 ** CODE_BITS)])
    steps = np.diff(duty)
    for code in range(0, 2 ** CODE_BITS, 8):
        log("codes %2d-%2d: " % (code, code + 7) + " ".join(f"{d:6.2f}" for d in duty[code:code + 8]))
    print(f"range_lo_pct = {duty[0]:.3f}")
    print(f"range_hi_pct = {duty[-1]:.3f}")
    print(f"step_max_pct = {steps.max():.3f}")
    print(f"step_min_pct = {steps.min():.3f}")
    if steps.min() <= 0:
        worst = int(np.argmin(steps))
        log(f"duty at ck does not rise from code {worst} to {worst + 1} ({duty[worst]:.3f}% to "
            f"{duty[worst + 1]:.3f}%)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true",
                        help="duty at every code (largest step, ends of the range) instead of the trim")
    args = parser.parse_args()
    if args.sweep:
        sweep_bench(workdir())
    else:
        trim_bench(workdir())
    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as exc:
        print(f"duty: {exc}", file=sys.stderr)
        sys.exit(1)
