#!/usr/bin/env python3
"""Divider at the ring's top frequency"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import measure  # noqa: E402
from vielo.spice import (VINT_HI_V, BenchError, code_sources, control, header_lines, log,  # noqa: E402
                         print_cpu, run_deck, vdd, workdir)
from vielo.ringsweep import START_S, ring_fixture  # noqa: E402

RATIOS = (10, 11, 19, 20)
MARGIN = 1.2                # test clock over the ring's fastest frequency
SETTLE_PERIODS = 2          # feedback periods skipped after each change of N
COUNT_PERIODS = 6           # feedback periods counted at each N
RING_SETTLE_S = START_S + 15e-9
RING_STOP_S = START_S + 40e-9
LOAD_OTHER_F = "27f"        # buffer input and wire: the ring bench's 30 fF less the divider


def ring_output_pair(netlist_text):
    """The two inverters that drive ck_ring inside the ring, as (lines, input net, middle net).

    They are taken from the netlist under test, so that the test clock keeps the ring's own
    output edge whatever the ring's sizes are."""
    match = re.search(r"^\.subckt\s+ring\s.*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not match:
        raise BenchError("no .subckt ring in the netlist")
    body = re.sub(r"\n\+", " ", match.group(0))
    fets = []
    for line in body.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and "fet_" in words[5]:
            fets.append(words)

    def stage(drain):
        found = [w for w in fets if w[1] == drain]
        gates = {w[2] for w in found}
        kinds = sorted("p" if "pfet" in w[5] else "n" for w in found)
        if kinds != ["n", "p"] or len(gates) != 1:
            raise BenchError(f"ring: node {drain} is not driven by one CMOS inverter "
                             f"({len(found)} devices)")
        return found, gates.pop()

    last, middle = stage("ck_ring")
    first, source = stage(middle)
    caps = [ln.split() for ln in body.splitlines()
            if ln[:1] in "cC" and len(ln.split()) >= 4 and ln.split()[1] == middle]
    rename = {source: "in", middle: "mid", "ck_ring": "out"}
    lines = [" ".join([w[0]] + [rename.get(x, x) for x in w[1:5]] + w[5:])
             for w in first + last + caps]
    return lines, source, middle



def ring_top(folder, middle_net):
    """Band 0 with vint at the top of its window: frequency and the rise times of the output
    pair's middle node and of ck_ring (the pair's input is the ring's low-swing node).

    The ring starts from its operating point: after an enable its bias filter would hold the
    frequency low for microseconds."""
    deck = ("VIELO ring with bias: fastest band\n" + header_lines(folder, (), core=False)
            + ring_fixture(code_sources("b", 0, 5), f"Vint vint 0 {VINT_HI_V}\n", settled=True)
            + ".ic v(xring.x3)=0\n"
            + f".tran 10p {RING_STOP_S:.6g} 0 10p\n"
            + control("ring_top.raw", f"v(ck_ring) v(xring.{middle_net})"))
    data, _ = run_deck(folder, "ring_top", deck, RING_STOP_S)
    t = data["time"]
    rises = measure.edge_times(t, data["v(ck_ring)"], vdd() / 2, "rise")
    f_hz = measure.mean_frequency_hz(rises, RING_SETTLE_S, RING_STOP_S)
    # the middle node swings short of vdd at some corners (0.05...1.21 V at sf, -40 C, 1.71 V)
    middle_edge = measure.swing_rise_time_s(t, data[f"v(xring.{middle_net})"], RING_SETTLE_S)
    out_edge = measure.rise_time_s(t, data["v(ck_ring)"], vdd(), RING_SETTLE_S)
    return f_hz, middle_edge, out_edge


def ratio_sources(segments):
    """PWL sources n0...n4 that step through (N, start time) with 50 ps edges."""
    lines = ""
    for k in range(5):
        points = []
        for i, (ratio, t0) in enumerate(segments):
            level = f"{{{(ratio >> k) & 1}*vdd}}"
            if i == 0:
                points.append(f"0 {level}")
            else:
                points.append(f"{t0 - 50e-12:.6g} {prev}")
                points.append(f"{t0:.6g} {level}")
            prev = level
        lines += f"Vn{k} n{k} 0 PWL({' '.join(points)})\n"
    return lines


def divider_deck(folder, pair_lines, f_hz, edge_s, segments, t_stop):
    period = 1 / f_hz
    rise = min(edge_s / 0.6, 0.4 * period)           # 0...100% from the ring's 20...80% edge
    return (
        "VIELO divider at 1.2 times the ring's fastest frequency\n"
        + header_lines(folder, (), core=False)
        + "Vdd vdd 0 {vdd}\n"
        + "\n* test clock: a source with the edge of the pair's middle node through 500 ohm into the ring's own output pair\n"
        + f"Vck src 0 PULSE(0 {{vdd}} {period / 4:.6g} {rise:.6g} {rise:.6g} "
          f"{period / 2 - rise:.6g} {period:.6g})\n"
        + "Rck src in 500\n"
        + ".subckt ring_output in out vdd vss\n" + "\n".join(pair_lines) + "\n.ends ring_output\n"
        + "Xdrive in ck_ring vdd 0 ring_output\n"
        + f"Cother ck_ring 0 {LOAD_OTHER_F}\n"
        + "\n* divider under test\n"
        + ratio_sources(segments)
        + "Xdiv ck_ring n0 n1 n2 n3 n4 fb vdd 0 divider\n"
        + "Cfb fb 0 15f\n"                             # the PFD's input and wire (estimate)
        + f".tran 10p {t_stop:.6g} 0 {period / 50:.4g}\n"
        + control("divider.raw", "v(ck_ring) v(fb)")
    )


def counts_of(ck_rises, fb_rises, t0, t1):
    """Rising ck edges in each feedback period counted in [t0, t1), after the settling
    periods; a period that is missing from the window is returned as None."""
    fb = fb_rises[(fb_rises > t0) & (fb_rises < t1)]
    first = SETTLE_PERIODS
    counts = []
    for k in range(first, first + COUNT_PERIODS):
        if k + 1 < fb.size:
            counts.append(int(np.count_nonzero((ck_rises > fb[k]) & (ck_rises <= fb[k + 1]))))
        else:
            counts.append(None)
    return counts


def main():
    folder = workdir()
    vdd_v = vdd()
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if not netlist_path or not Path(netlist_path).is_file():
        raise BenchError("SIGNOFF_NETLIST is not set or missing: run through signoff")
    netlist = Path(netlist_path).read_text()
    pair_lines, source_net, middle_net = ring_output_pair(netlist)
    log(f"ring output pair: {source_net} -> {middle_net} -> ck_ring")

    # ring's fastest frequency
    f_ring, middle_edge, ring_edge = ring_top(folder, middle_net)
    f_test = MARGIN * f_ring
    log(f"band 0 at vint {VINT_HI_V} V: {f_ring / 1e9:.4f} GHz; test clock {f_test / 1e9:.4f} GHz")

    # one run through the four ratios
    period = 1 / f_test
    segments, t = [], 0.0
    for i, ratio in enumerate(RATIOS):
        segments.append((ratio, t))
        extra = SETTLE_PERIODS if i == 0 else 0      # power-up settling of the divider
        t += (SETTLE_PERIODS + COUNT_PERIODS + 1.5 + extra) * ratio * period
    t_stop = t
    deck = divider_deck(folder, pair_lines, f_test, middle_edge, segments, t_stop)
    data, elapsed_s = run_deck(folder, "divider", deck, t_stop)
    log(f"divider run: {t_stop * 1e9:.0f} ns simulated, {elapsed_s / (t_stop * 1e9):.2f} s a ns")
    t = data["time"]
    ck = measure.edge_times(t, data["v(ck_ring)"], vdd_v / 2, "rise")
    fb = measure.edge_times(t, data["v(fb)"], vdd_v / 2, "rise")
    drive_edge = measure.rise_time_s(t, data["v(ck_ring)"], vdd_v, 2e-9)
    if ck.size < 0.9 * t_stop * f_test:
        raise BenchError(f"ck_ring has {ck.size} rising edges, the clock gives "
                         f"{int(t_stop * f_test)}: the driver does not follow")

    # counts between feedback edges
    errors = 0
    bounds = [s[1] for s in segments] + [t_stop]
    for i, (ratio, t0) in enumerate(segments):
        counts = counts_of(ck, fb, t0, bounds[i + 1])
        bad = sum(1 for c in counts if c != ratio)
        errors += bad
        log(f"N = {ratio}: counts {counts}, {bad} wrong")

    print(f"f_ring_max_ghz = {f_ring / 1e9:.4f}")
    print(f"f_test_ghz = {f_test / 1e9:.4f}")
    print(f"ring_edge_ps = {ring_edge * 1e12:.1f}")
    print(f"drive_edge_ps = {drive_edge * 1e12:.1f}")
    print(f"periods = {len(RATIOS) * COUNT_PERIODS}")
    print(f"count_errors = {errors}")
    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as exc:
        print(f"divider: {exc}", file=sys.stderr)
        sys.exit(1)
