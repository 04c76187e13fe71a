#!/usr/bin/env python3
"""Logic flow bench"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import spice  # noqa: E402

FLOW_RUN = ROOT / "flow" / "run.sh"
FLOW_BUILD = ROOT / "build" / "flow"
SDC = ROOT / "flow" / "constraint.sdc"
TOP = "vielo_ctrl"
F_CLOCK_HZ = spice.F_REF_HZ
THREADS = 2


def pdk_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.BenchError("PDK_ROOT is not set")
    path = Path(root, "sky130A", *parts)
    if not path.exists():
        raise spice.BenchError(f"{path} is missing")
    return path


def run_tool(args, work_dir, name, progress=None):
    """Run one tool with its log in work_dir/NAME.log; the log text, or BenchError on failure.

    Lines that match the pattern progress are echoed as the tool runs.
    """
    log_path = Path(work_dir) / f"{name}.log"
    start_s = time.monotonic()
    with open(log_path, "w") as out:
        tool = subprocess.Popen(args, cwd=work_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, text=True, errors="replace")
        for line in tool.stdout:
            out.write(line)
            if progress and re.search(progress, line):
                spice.log(f"{name}: {line.strip()} ({time.monotonic() - start_s:.0f} s)")
        returncode = tool.wait()
    text = log_path.read_text(errors="replace")
    if returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise spice.BenchError(f"{name} exited with {returncode} (log {log_path}):\n{tail}")
    return text


def flow_variables(work_dir, names):
    """The flow's own values of the named make variables."""
    text = run_tool([str(FLOW_RUN)] + [f"print-{name}" for name in names], work_dir, "flow_variables")
    values = {}
    for name in names:
        match = re.search(rf"^{name}: (.*)$", text, re.M)
        if not match or not match.group(1).strip():
            raise spice.BenchError(f"the flow has no value for {name}")
        values[name] = match.group(1).split()
    return values


# ---------------------------------------------------------------- place and route

def routed_design(work_dir):
    """Run the flow from an empty build/flow; the folder of its results."""
    if FLOW_BUILD.exists():
        shutil.rmtree(FLOW_BUILD)
    run_tool([str(FLOW_RUN)], work_dir, "flow", progress=r"^Running \S+, stage ")
    results = Path(flow_variables(work_dir, ["RESULTS_DIR"])["RESULTS_DIR"][0])
    for name in ("6_final.odb", "6_final.gds", "6_final.spef", "6_final.v"):
        if not (results / name).is_file():
            raise spice.BenchError(f"the flow wrote no {name}")
    return results


def openroad(work_dir, name, script):
    """Run an OpenROAD Tcl script; its log text."""
    path = Path(work_dir) / f"{name}.tcl"
    path.write_text(script)
    return run_tool(["openroad", "-no_splash", "-no_init", "-exit", "-threads", str(THREADS), str(path)],
                    work_dir, name)


def design_lines(results, liberty_files):
    lines = [f"read_liberty {lib}" for lib in liberty_files]
    lines += [f"read_db {results / '6_final.odb'}",
              f"read_sdc {SDC}",
              f"read_spef {results / '6_final.spef'}",
              "set_propagated_clock [all_clocks]"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- timing

def figure(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        raise spice.BenchError(f"no figure {name} in the log")
    try:
        value = float(match.group(1))
    except ValueError as exc:
        raise spice.BenchError(f"figure {name} is {match.group(1)}") from exc
    if value != value or abs(value) == float("inf"):
        raise spice.BenchError(f"figure {name} is {match.group(1)}")
    return value


def corner_slacks_ns(work_dir, results, corner, liberty_files):
    """Worst setup and hold slack at one corner, from the routed design and its extracted RC."""
    script = design_lines(results, liberty_files) + """
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
puts "setup_slack_s = [sta::worst_slack_cmd max]"
puts "hold_slack_s = [sta::worst_slack_cmd min]"
"""
    text = openroad(work_dir, f"timing_{corner}", script)
    setup_report = re.search(r"^check_setup begin$(.*?)^check_setup end$", text, re.M | re.S)
    if not setup_report:
        raise spice.BenchError(f"check_setup did not run at {corner}")
    if setup_report.group(1).strip():
        raise spice.BenchError(f"check_setup at {corner}: {setup_report.group(1).strip()[:400]}")
    setup_ns = figure(text, "setup_slack_s") * 1e9
    hold_ns = figure(text, "hold_slack_s") * 1e9
    spice.log(f"{corner}: setup slack {setup_ns:.3f} ns, hold slack {hold_ns:.3f} ns")
    return setup_ns, hold_ns


# ---------------------------------------------------------------- DRC and LVS

def magic(work_dir, name, script):
    path = Path(work_dir) / f"{name}.tcl"
    path.write_text(script)
    rc_file = pdk_path("libs.tech", "magic", "sky130A.magicrc")
    return run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), str(path)], work_dir, name)


def drc_errors(work_dir, results):
    """DRC errors of the final GDS in Magic's full rule set."""
    script = f"""gds read {results / '6_final.gds'}
load {TOP}
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set count 0
foreach {{rule boxes}} [drc listall why] {{
  puts "rule: $rule ([llength $boxes])"
  incr count [llength $boxes]
}}
puts "drc_errors = $count"
quit -noprompt
"""
    text = magic(work_dir, "drc", script)
    return int(figure(text, "drc_errors"))


def lvs_errors(work_dir, results):
    """Mismatches of the final GDS, extracted by Magic, against the routed netlist, in Netgen."""
    source = Path(work_dir) / "source.v"
    openroad(work_dir, "lvs_source", f"read_db {results / '6_final.odb'}\nwrite_verilog -include_pwr_gnd {source}\n")

    layout = Path(work_dir) / "layout.spice"
    extract_dir = Path(work_dir) / "extract"
    extract_dir.mkdir(exist_ok=True)
    magic(extract_dir, "extract", f"""gds read {results / '6_final.gds'}
load {TOP}
select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o {layout}
quit -noprompt
""")
    if not layout.is_file():
        raise spice.BenchError("Magic wrote no extracted netlist")

    cells = pdk_path("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    setup = pdk_path("libs.tech", "netgen", "sky130A_setup.tcl")
    report = Path(work_dir) / "lvs.rpt"
    script = Path(work_dir) / "lvs.tcl"
    script.write_text(f"""set layout [readnet spice {layout}]
set source [readnet spice {cells}]
readnet verilog {source} $source
lvs "$layout {TOP}" "$source {TOP}" {setup} {report} -json
""")
    run_tool(["netgen", "-batch", "source", str(script)], work_dir, "lvs")
    return lvs_mismatches(report)


def lvs_mismatches(report_path):
    """Devices, nets, pins and properties that Netgen's report gives as unmatched."""
    json_path = Path(report_path).with_suffix(".json")
    if not Path(report_path).is_file() or not json_path.is_file():
        raise spice.BenchError(f"Netgen wrote no {Path(report_path).name} or {json_path.name}")
    try:
        circuits = json.loads(json_path.read_text())
        count = 0
        for circuit in circuits:
            count += len(circuit.get("badnets", [])) + len(circuit.get("badelements", []))
            count += len(circuit.get("properties", []))
            layout_pins, source_pins = circuit.get("pins", [[], []])
            count += sum(1 for pin in layout_pins + source_pins if "no matching pin" in pin)
            layout_devices, source_devices = (dict(map(tuple, side))
                                              for side in circuit.get("devices", [[], []]))
            count += sum(abs(layout_devices.get(name, 0) - source_devices.get(name, 0))
                         for name in set(layout_devices) | set(source_devices))
            layout_nets, source_nets = circuit.get("nets", [0, 0])
            count += abs(layout_nets - source_nets)
    except (ValueError, KeyError, TypeError) as exc:
        raise spice.BenchError(f"{json_path.name} cannot be read: {exc}") from exc
    if not circuits:
        raise spice.BenchError(f"{json_path.name} holds no circuit")

    # a failed match that the counts above miss still counts once
    matched = re.search(r"^Final result:\s*Circuits match uniquely\.", Path(report_path).read_text(), re.M)
    if not matched:
        count = max(count, 1)
    return count


# ---------------------------------------------------------------- power

def power_mw(work_dir, results, liberty_files):
    """Power of the routed logic at the typical corner, both clocks at the reference frequency."""
    period_ns = 1e9 / F_CLOCK_HZ
    # in lock fb runs at the reference frequency, not at the constraint's fastest
    script = design_lines(results, liberty_files) + f"""
create_clock -name fb -period {period_ns:.3f} [get_ports fb]
set_propagated_clock [get_clocks fb]
set_power_activity -input -activity 0.1
report_power -digits 6
"""
    text = openroad(work_dir, "power", script)
    totals = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$", text, re.M)
    if len(totals) != 1:
        raise spice.BenchError("no single total in the power report")
    try:
        return float(totals[0]) * 1e3
    except ValueError as exc:
        raise spice.BenchError(f"power total is {totals[0]}") from exc


def main():
    work_dir = Path(spice.workdir())

    spice.log("place and route (flow/run.sh, stock flow in $FLOW_HOME)")
    results = routed_design(work_dir)
    variables = flow_variables(work_dir, ["CORNERS", "LIB_FILES"])
    corners = variables["CORNERS"]
    corner_libs = flow_variables(work_dir, [f"{c.upper()}_LIB_FILES" for c in corners])

    spice.log(f"timing at {', '.join(corners)} with extracted RC")
    setups, holds = [], []
    for corner in corners:
        setup_ns, hold_ns = corner_slacks_ns(work_dir, results, corner, corner_libs[f"{corner.upper()}_LIB_FILES"])
        setups.append(setup_ns)
        holds.append(hold_ns)

    spice.log("DRC of 6_final.gds (Magic, full rules)")
    drc = drc_errors(work_dir, results)
    spice.log(f"DRC errors: {drc}")

    spice.log("LVS of 6_final.gds against the routed netlist (Magic, Netgen)")
    lvs = lvs_errors(work_dir, results)
    spice.log(f"LVS mismatches: {lvs}")

    spice.log("power at the typical corner")
    power = power_mw(work_dir, results, variables["LIB_FILES"])

    print(f"setup_slack_ns = {min(setups):.3f}")
    print(f"hold_slack_ns = {min(holds):.3f}")
    print(f"drc_errors = {drc}")
    print(f"lvs_errors = {lvs}")
    print(f"power_mw = {power:.3f}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except spice.BenchError as exc:
        print(f"flow bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
