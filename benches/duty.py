#!/usr/bin/env python3
"""Duty after trim"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import measure  # noqa: E402
from vielo.spice import (F_REF_HZ, LOAD_F, BenchError, control, header_lines, log,  # noqa: E402
                         print_cpu, run_deck, run_ngspice, vdd, workdir)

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
SETTLE_S = 1.5e-9             # after the clock's first edge: ck has made its first fall by then
SETTLE_MARGIN_S = 0.2e-9      # least lead of that fall, checked on the output run
MEAN_PERIODS = 1              # mean of ck over whole clock periods after that
FINAL_WINDOW_S = 1 / RIPPLE_HZ
READ_TOLERANCE_V = 1e-4       # detector input at a read against the mean (a code step is 3.6 mV)
DIRECTION_TOLERANCE_PCT = 0.05  # resolution of the mean of ck over a period
LEAST_STEP_PCT = 0.05           # a quarter of the smallest mean step (ff, 0.5 GHz)
SWEEP_SETTLE_S = 10e-9        # the legs' poly settles in a few ns after a code change
SWEEP_PERIODS = 8
DRIVER = ("XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15\n"
          "XN1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15\n"
          "XP2 ck_ring mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15\n"
          "XN2 ck_ring mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
          f"Cring ck_ring 0 {CK_RING_LOAD_F}\n")


def settle_s(f_hz):
    """Start of every mean: the clock source's first edge, then SETTLE_S."""
    return 0.25 / f_hz + SETTLE_S


def condition():
    """Clock frequency and input duty of this run, from the row's `at` values."""
    try:
        return float(os.environ["SIGNOFF_FCK"]), float(os.environ["SIGNOFF_DIN"])
    except (KeyError, ValueError) as exc:
        raise BenchError("SIGNOFF_FCK and SIGNOFF_DIN are not set: run the duty row's "
                         "conditions through signoff") from exc


def bit_expression(param, k):
    return f"{{vdd*(floor({param}/{2 ** k})-2*floor({param}/{2 ** (k + 1)}))}}"


def fixture(folder, f_hz, duty, code_lines):
    """Bias, clock source and driver, buffer into 0.5 pF and detector, on a rippled supply."""
    period = 1 / f_hz
    high = duty * period - SOURCE_EDGE_S
    filter_nodes = ["fa1", "fa2", "fa3", "fa4", "fa5", "fa6", "fa7", "inp"]
    return (
        header_lines(folder, (), core=False)
        + f".param clo={MID_CODE} chi={MID_CODE}\n"
        + "\n* supply with 10 mV peak-to-peak ripple at 10 MHz\n"
        + f"Vdd vdd 0 SIN({{vdd}} {RIPPLE_PP_V / 2:.4g} {RIPPLE_HZ:.4g})\n"
        + "\n* bias; its other outputs into diode loads like their blocks' mirror inputs\n"
        + "Ven en 0 {vdd}\n"
        + "Xbias en ib_cpi ib_cpp ib_ring ib_dd vmid vdd 0 bias\n"
        + "XD1 ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
        + "XD2 ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
        + "XD3 ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
        + "\n* clock: a source through 500 ohm into two inverters sized as the ring's output pair\n"
        + f"Vck src 0 PULSE(0 {{vdd}} {period / 4:.6g} {SOURCE_EDGE_S:.3g} {SOURCE_EDGE_S:.3g} "
          f"{high:.6g} {period:.6g})\n"
        + f"Rck src in {SOURCE_OHM}\n" + DRIVER
        + "\n* duty code\n"
        + code_lines
        + "\n* buffer into 0.5 pF, detector on its output\n"
        + "Xbuf ck_ring d0 d1 d2 d3 d4 d5 ck vdd 0 outbuf\n"
        + f"Cload ck 0 {LOAD_F}\n"
        + "\n* Vread is 0 V in every transient. A read sets it so that the detector's input, at\n"
        + "* its operating point, sits at the mean of ck that the last transient measured.\n"
        + "Vread ck_dd ck 0\n"
        + "Xdd ck_dd ib_dd dd vdd 0 duty_det\n"
        + ".ic " + " ".join(f"v(xdd.{n})={{vdd/2}}" for n in filter_nodes) + "\n"
        + OPTIONS + "\n"
    )


def pulse_times():
    """Delay, edges, width and period of the code sources: one reference cycle a code."""
    half = 1 / F_REF_HZ
    return (f"{half:.6g} {CODE_EDGE_S:.3g} {CODE_EDGE_S:.3g} {half - CODE_EDGE_S:.6g} "
            f"{2 * half:.6g}")


def dithered_code_lines():
    """One source a bit: clo for a reference cycle, then chi, and so on (equal codes: steady)."""
    return "".join(
        f"Vd{k} d{k} 0 PULSE({bit_expression('clo', k)} {bit_expression('chi', k)} "
        f"{pulse_times()})\n"
        for k in range(CODE_BITS))


def code_control(low, high):
    """Control lines that set the code sources to the vectors `low` and `high`, by alter."""
    lines = ""
    for k in range(CODE_BITS):
        lines += (f"  let bit_low = vdd_v * (floor({low}/{2 ** k}) - 2*floor({low}/{2 ** (k + 1)}))\n"
                  f"  let bit_high = vdd_v * (floor({high}/{2 ** k}) - 2*floor({high}/{2 ** (k + 1)}))\n"
                  f"  alter @vd{k}[pulse] = [ $&bit_low $&bit_high {pulse_times()} ]\n")
    return lines


def search_control(f_hz, vdd_v):
    """The logic's trim in ngspice's control language: a binary search from the mid code,
    then a compare of the two bracketing codes, then the output at the chosen code.

    The logic waits at least eight filter time constants before each read, so the filter has
    settled at the mean of ck. Each read here measures that mean in a short transient at the
    code, then solves the operating point with the detector's input at it (a linear RC with no
    DC load settles exactly there): comparator, divider and gate currents as they are, without
    the cost of the wait. Codes and Vread change by alter, so the circuit is loaded once."""
    period = 1 / f_hz
    step = period / 50
    settle = settle_s(f_hz)
    mean_to = settle + MEAN_PERIODS * period
    dither_to = settle + 2 / F_REF_HZ
    final_to = settle + FINAL_WINDOW_S + 2 * period
    # integrals, not meas avg: avg ends its window at the first time point after `to`, which
    # moved a mean over a few periods by up to 0.4%
    mean = f"""  meas tran area_ck integ v(ck) from={settle:.4g} to={{to}}
  meas tran area_vdd integ v(vdd) from={settle:.4g} to={{to}}
  let preset = area_ck / area_vdd * {vdd_v}
  set presetvar = $&preset
  setplot const
  destroy all
  let preset = $presetvar
"""
    read = """  let shift = preset - ck_op
  alter vread dc = $&shift
  op
  let dd_v = v(dd)
  let input_v = v(ck_dd)
  set ddvar = $&dd_v
  set inputvar = $&input_v
  setplot const
  destroy all
  let dd_v = $ddvar
  let input_v = $inputvar
  alter vread dc = 0
"""
    # vectors made by let belong to the current plot, so every figure a run leaves is carried
    # over to the const plot in a variable before the run's plot is destroyed
    return f"""
.control
set num_threads=1
set filetype=binary
let vdd_v = {vdd_v}
let code = {MID_CODE}
let weight = {MID_CODE}

* buffer output at the operating point
op
let ck_op = v(ck)
set ckvar = $&ck_op
setplot const
destroy all
let ck_op = $ckvar

* binary search
while weight >= 1
{code_control("code", "code")}  tran {step:.4g} {mean_to:.4g} 0 {step:.4g}
{mean.format(to=f"{mean_to:.4g}")}{read}  echo dutystep $&code $&preset $&dd_v $&input_v
  if dd_v > vdd_v / 2
    let code = code - weight
  end
  let weight = weight / 2
  if weight >= 1
    let code = code + weight
  end
end

* compare of the bracketing codes: dd high means the pair's mean duty is above 50%, so the
* lower code is the nearer
let final = code
if code < {2 ** CODE_BITS - 1}
  let upper = code + 1
{code_control("code", "upper")}  tran {step:.4g} {dither_to:.4g} 0 {step:.4g}
{mean.format(to=f"{dither_to:.4g}")}{read}  echo dutycompare $&code $&upper $&preset $&dd_v $&input_v
  if dd_v < vdd_v / 2
    let final = upper
  end
end

* output at the chosen code
{code_control("final", "final")}tran {step:.4g} {final_to:.4g} 0 {step:.4g}
echo dutyfinal $&final
write final.raw v(ck) v(vdd) v(ck_ring)
.endc
.end
"""


def steps_of(text):
    """(code, mean of ck in V, dd in V) of every search read, the compare (lower and upper
    code, mean, dd) and the final code. A read whose detector input missed the mean raises."""
    steps, compares = [], []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["dutystep"] and len(words) == 5:
            steps.append([float(w) for w in words[1:]])
        elif words[:1] == ["dutycompare"] and len(words) == 6:
            compares.append([float(w) for w in words[1:]])
    final = re.search(r"^dutyfinal\s+(\S+)", text, re.M)
    if len(steps) != CODE_BITS or len(compares) > 1 or not final:
        raise BenchError(f"search incomplete: {len(steps)} reads of {CODE_BITS}, "
                         f"{len(compares)} compares, final code {'found' if final else 'missing'}")
    final_code = int(float(final.group(1)))
    if not compares and final_code != 2 ** CODE_BITS - 1:
        raise BenchError(f"final code {final_code} without a compare of the bracketing codes")
    for read in steps + compares:
        mean_v, input_v = read[-3], read[-1]
        if abs(input_v - mean_v) > READ_TOLERANCE_V:
            raise BenchError(f"detector input {input_v:.6f} V at a read of {mean_v:.6f} V")
    steps = [(int(code), mean_v, dd_v) for code, mean_v, dd_v, _ in steps]
    compare = None
    if compares:
        low, high, mean_v, dd_v, _ = compares[0]
        compare = (int(low), int(high), mean_v, dd_v)
    return steps, compare, final_code


def check_direction(steps, vdd_v):
    """A higher code must raise the duty at ck (review case R2-2); raise if it does not.

    A pair of visited codes may differ by less than the mean's resolution, so a fall counts
    only beyond DIRECTION_TOLERANCE_PCT; a code whose effect is lost in it shows in the code
    sweep (--sweep), which fails on any fall."""
    duty_by_code = {}
    for code, preset, _ in steps:
        duty_by_code[code] = 100 * preset / vdd_v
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


def output_duty(data, vdd_v, f_hz):
    """Crossing duty at vdd/2 and mean duty of ck, over one ripple period; duty at ck_ring."""
    t = data["time"]
    t_from = settle_s(f_hz)
    t_to = t_from + FINAL_WINDOW_S + 1.5 / f_hz
    times, signs = measure.edge_times(t, data["v(ck)"] - data["v(vdd)"] / 2, 0.0, "both")
    if times[0] > t_from - SETTLE_MARGIN_S:
        raise BenchError(f"ck's first edge comes at {times[0] * 1e9:.3f} ns, too late for the "
                         f"means that start at {t_from * 1e9:.3f} ns")
    keep = (times >= t_from) & (times <= t_to)
    times, signs = times[keep], signs[keep]
    if signs[0] < 0:
        times, signs = times[1:], signs[1:]
    rises = times[signs > 0]
    periods = int(round(FINAL_WINDOW_S * f_hz))
    if rises.size < periods + 1:
        raise BenchError(f"ck has {rises.size} rising edges in the window, need {periods + 1}")
    t0, t1 = rises[0], rises[periods]
    cross = measure.duty_pct(times, signs, t0, t1 + 1e-15)
    span = (t >= t0) & (t <= t1)
    mean_pct = 100 * (np.trapezoid(data["v(ck)"][span], t[span])
                      / np.trapezoid(data["v(vdd)"][span], t[span]))
    ring_times, ring_signs = measure.edge_times(t, data["v(ck_ring)"], vdd_v / 2, "both")
    ring = measure.duty_pct(ring_times, ring_signs, t0, t1)
    return cross, mean_pct, ring


def trim_bench(folder):
    f_hz, din = condition()
    vdd_v = vdd()
    log(f"fck {f_hz / 1e9:.3g} GHz, din {100 * din:.1f}%")
    deck = ("VIELO duty trim and output duty\n" + fixture(folder, f_hz, din, dithered_code_lines())
            + search_control(f_hz, vdd_v))
    out, _ = run_ngspice(folder, "duty", deck)

    # search record
    steps, compare, final = steps_of(out)
    for code, preset, dd in steps:
        log(f"code {code:2d}: ck mean {100 * preset / vdd_v:.3f}%, dd {int(dd > vdd_v / 2)}")
    if compare:
        low, high, mean_v, dd = compare
        log(f"compare {low}/{high}: mean {100 * mean_v / vdd_v:.3f}%, dd {int(dd > vdd_v / 2)}")
    log(f"final code {final}")
    check_direction(steps, vdd_v)

    # output at the chosen code
    settle = settle_s(f_hz)
    data = measure.read_raw(Path(folder) / "final.raw",
                            t_stop=settle + FINAL_WINDOW_S + 2 / f_hz)
    cross, mean_pct, ring = output_duty(data, vdd_v, f_hz)
    edge = measure.rise_time_s(data["time"], data["v(ck_ring)"], vdd_v, settle)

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
    """Duty at ck for every code, without ripple: largest step and the ends of the range."""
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
        + f".tran {period / 50:.4g} {t_stop:.6g} 0 {period / 50:.4g}\n"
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
        raise BenchError(f"duty at ck does not rise from code {worst} to {worst + 1} "
                         f"({duty[worst]:.3f}% to {duty[worst + 1]:.3f}%): a higher code must "
                         "raise it (R2-2)")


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
