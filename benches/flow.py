#!/usr/bin/env python3
"""Logic flow bench"""

import argparse
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import spice  # noqa: E402

# The bench measures the build that `make flow` left in build/flow while its stamp, written once
# that build completed, matches the sources; otherwise it builds first. This lets CI build the
# flow in the background. Both hold build/flow.lock.
FLOW_RUN = ROOT / "flow" / "run.sh"
FLOW_BUILD = ROOT / "build" / "flow"
FLOW_STAMP = ROOT / "build" / "flow.stamp"
FLOW_LOCK = ROOT / "build" / "flow.lock"
SDC = ROOT / "flow" / "constraint.sdc"
TOP = "vielo_ctrl"
F_CLOCK_HZ = spice.F_REF_HZ
THREADS = 2

# the build's inputs besides every file under rtl/ and flow/
STAMP_SOURCES = ("rtl", "flow")
FLOW_SETTINGS = {
    "flow_home": os.environ.get("FLOW_HOME", ""),
    "pdk_root": os.environ.get("PDK_ROOT", ""),
    "top": TOP,
    "build": "build/flow",
    "command": "flow/run.sh",
}
RESULT_FILES = ("6_final.odb", "6_final.gds", "6_final.spef", "6_final.v")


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


# ---------------------------------------------------------------- build, stamp and lock

def sources_hash():
    """sha256 over every file under rtl/ and flow/ (path and contents) and FLOW_SETTINGS."""
    digest = hashlib.sha256()
    for folder in STAMP_SOURCES:
        for path in sorted(p for p in (ROOT / folder).rglob("*") if p.is_file()):
            digest.update(str(path.relative_to(ROOT)).encode() + b"\0")
            digest.update(path.read_bytes() + b"\0")
    digest.update(json.dumps(FLOW_SETTINGS, sort_keys=True).encode())
    return digest.hexdigest()


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@contextmanager
def flow_lock():
    """Hold build/flow.lock: one build or measure of build/flow at a time, the others wait."""
    FLOW_LOCK.parent.mkdir(parents=True, exist_ok=True)
    with open(FLOW_LOCK, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            spice.log(f"waiting for {FLOW_LOCK.relative_to(ROOT)} (a build of the flow is running)")
            start_s = time.monotonic()
            fcntl.flock(handle, fcntl.LOCK_EX)
            spice.log(f"lock taken after {time.monotonic() - start_s:.0f} s")
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def flow_report_paths(work_dir):
    """The flow's final report, the router's antenna report and the logs of both stages."""
    folders = flow_variables(work_dir, ["REPORTS_DIR", "LOG_DIR"])
    reports, logs = Path(folders["REPORTS_DIR"][0]), Path(folders["LOG_DIR"][0])
    return {"final": reports / "6_finish.rpt", "antennas": reports / "drt_antennas.log",
            "route_log": logs / "5_2_route.log", "final_log": logs / "6_report.log"}


def stamped_files(work_dir):
    """{key: path} of every file that the bench reads from the build."""
    results = Path(flow_variables(work_dir, ["RESULTS_DIR"])["RESULTS_DIR"][0])
    files = {name: results / name for name in RESULT_FILES}
    files.update(flow_report_paths(work_dir))
    return files


def stamp_valid(work_dir):
    """The stamp of a completed build of the present sources, or None. A stamp of other
    sources, or of files that changed after it was written, is not valid."""
    if not FLOW_STAMP.is_file():
        spice.log("the flow has no stamp")
        return None
    try:
        stamp = json.loads(FLOW_STAMP.read_text())
        if stamp["sources"] != sources_hash():
            spice.log("the flow's stamp is of other sources")
            return None
        files = stamped_files(work_dir)
        if sorted(stamp["files"]) != sorted(files):
            spice.log("the flow's stamp names other files")
            return None
        for key, path in files.items():
            if stamp["files"][key] != [str(path), file_hash(path) if path.is_file() else None]:
                spice.log(f"{path.name} is not the file that the stamp names")
                return None
    except (OSError, ValueError, KeyError, TypeError) as exc:
        spice.log(f"the flow's stamp cannot be read: {exc}")
        return None
    return stamp


def build_flow(work_dir):
    """Run the flow from an empty build/flow and write its stamp once it has completed. The
    caller holds the lock."""
    FLOW_STAMP.unlink(missing_ok=True)
    if FLOW_BUILD.exists():
        shutil.rmtree(FLOW_BUILD)
    sources = sources_hash()
    start_s = time.monotonic()
    cpu_start_s = spice.cpu_seconds()
    run_tool([str(FLOW_RUN)], work_dir, "flow", progress=r"^Running \S+, stage ")
    wall_s, cpu_s = time.monotonic() - start_s, spice.cpu_seconds() - cpu_start_s
    files = stamped_files(work_dir)
    for path in files.values():
        if not path.is_file():
            raise spice.BenchError(f"the flow wrote no {path}")
    if sources_hash() != sources:
        raise spice.BenchError("rtl/ or flow/ changed while the flow ran")
    stamp = {"sources": sources, "wall_s": round(wall_s, 1), "cpu_s": round(cpu_s, 1),
             "files": {key: [str(path), file_hash(path)] for key, path in files.items()}}
    partial = FLOW_STAMP.with_suffix(".partial")
    partial.write_text(json.dumps(stamp, indent=1) + "\n")
    partial.replace(FLOW_STAMP)
    spice.log(f"flow built in {wall_s:.0f} s ({cpu_s:.0f} CPU-s), stamp {FLOW_STAMP.relative_to(ROOT)}")
    return stamp


def routed_design(work_dir):
    """The build that `make flow` left when its stamp matches the sources, else a build made
    here; the caller holds the lock. Returns ({key: path} of the files to read, stamp)."""
    stamp = stamp_valid(work_dir)
    if stamp is not None:
        spice.log(f"measuring the build in {FLOW_BUILD.relative_to(ROOT)}: its stamp matches "
                  f"rtl/, flow/ and the flow settings (built in {stamp['wall_s']:.0f} s)")
    else:
        spice.log("place and route (flow/run.sh, stock flow in $FLOW_HOME)")
        stamp = build_flow(work_dir)
    return {key: Path(path) for key, (path, _) in stamp["files"].items()}, stamp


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


# ---------------------------------------------------------------- routing checks

def single_count(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise spice.BenchError(f"{len(found)} counts of {what}, not one")
    return int(found[0])


def check_violators(final_report, final_log, corners):
    """Slew, capacitance and fanout violators in the flow's final report, which times the
    routed design with its extracted RC at every corner of the flow."""
    for path in (final_report, final_log):
        if not path.is_file():
            raise spice.BenchError(f"the flow left no {path}")
    loaded = set(re.findall(r"^read_liberty -corner (\S+) ", final_log.read_text(), re.M))
    if loaded != set(corners):
        raise spice.BenchError(f"the final report was made at corners {sorted(loaded)}, "
                               f"not {sorted(corners)}")
    text = final_report.read_text()
    if not re.search(r"report_check_types -max_slew -max_cap -max_fanout -violators", text):
        raise spice.BenchError(f"{final_report.name} holds no check of slew, capacitance and fanout")
    return {"slew": single_count(text, r"^max slew violation count (\d+)$", "slew violators"),
            "cap": single_count(text, r"^max cap violation count (\d+)$", "capacitance violators"),
            "fanout": single_count(text, r"^max fanout violation count (\d+)$", "fanout violators")}


def antenna_violations(route_log, report):
    """Nets that break the antenna rules in the router's own check after detailed routing: its
    last count in the route log, which the report file it wrote must bear out."""
    for path in (route_log, report):
        if not path.is_file():
            raise spice.BenchError(f"the router left no {path}")
    text = route_log.read_text()
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations", text, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations", text, re.M)
    if not nets or not pins:
        raise spice.BenchError(f"{route_log.name} holds no antenna count of the router")
    net_count, pin_count = int(nets[-1]), int(pins[-1])
    listed = report.read_text().strip()
    if (net_count == 0) != (not listed) or (net_count == 0) != (pin_count == 0):
        raise spice.BenchError(f"{report.name} does not bear out {net_count} net and {pin_count} "
                               f"pin violations")
    return net_count, pin_count


# ---------------------------------------------------------------- power

def power_mw(work_dir, results, liberty_files):
    """Power of the routed logic at the typical corner, both clocks at the reference frequency
    and every input but rst_n at an activity of 0.1; also the same with rst_n at 0.1 too (the
    stock setting), for the log. Returns (power, stock power) in mW."""
    period_ns = 1e9 / F_CLOCK_HZ
    # In lock fb runs at the reference frequency, not at the constraint's fastest. A running
    # logic is out of reset: at the stock activity rst_n would be low half the time, which
    # holds every clock gate open.
    script = design_lines(results, liberty_files) + f"""
create_clock -name fb -period {period_ns:.3f} [get_ports fb]
set_propagated_clock [get_clocks fb]
set_power_activity -input -activity 0.1
puts "power with rst_n toggling"
report_power -digits 6
set_power_activity -input_ports rst_n -activity 0 -duty 1
puts "power out of reset"
report_power -digits 6
"""
    text = openroad(work_dir, "power", script)
    totals = []
    for heading in ("power with rst_n toggling", "power out of reset"):
        part = text.split(heading + "\n", 1)
        found = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$",
                           part[1].split("power out of reset\n")[0] if len(part) == 2 else "", re.M)
        if len(found) != 1:
            raise spice.BenchError(f"no single total in the power report ({heading})")
        try:
            totals.append(float(found[0]) * 1e3)
        except ValueError as exc:
            raise spice.BenchError(f"power total is {found[0]}") from exc
    stock, running = totals
    return running, stock


def measure(work_dir):
    """Every figure of the routed logic, under the lock."""
    files, stamp = routed_design(work_dir)
    results = files["6_final.odb"].parent
    variables = flow_variables(work_dir, ["CORNERS", "LIB_FILES"])
    corners = variables["CORNERS"]
    corner_libs = flow_variables(work_dir, [f"{c.upper()}_LIB_FILES" for c in corners])

    spice.log(f"timing at {', '.join(corners)} with extracted RC")
    setups, holds = [], []
    for corner in corners:
        setup_ns, hold_ns = corner_slacks_ns(work_dir, results, corner, corner_libs[f"{corner.upper()}_LIB_FILES"])
        setups.append(setup_ns)
        holds.append(hold_ns)

    spice.log("slew, capacitance and fanout violators (final report) and antenna violations "
              "(router)")
    violators = check_violators(files["final"], files["final_log"], corners)
    antennas, antenna_pins = antenna_violations(files["route_log"], files["antennas"])
    spice.log(f"violators: slew {violators['slew']}, capacitance {violators['cap']}, fanout "
              f"{violators['fanout']}; antenna: {antennas} nets, {antenna_pins} pins")

    spice.log("DRC of 6_final.gds (Magic, full rules)")
    drc = drc_errors(work_dir, results)
    spice.log(f"DRC errors: {drc}")

    spice.log("LVS of 6_final.gds against the routed netlist (Magic, Netgen)")
    lvs = lvs_errors(work_dir, results)
    spice.log(f"LVS mismatches: {lvs}")

    spice.log("power at the typical corner")
    power, power_stock = power_mw(work_dir, results, variables["LIB_FILES"])
    spice.log(f"power {power:.3f} mW out of reset; {power_stock:.3f} mW with rst_n at the "
              f"stock input activity")

    # the files read must still be those of the stamp
    for key, (path, digest) in stamp["files"].items():
        if not Path(path).is_file() or file_hash(path) != digest:
            raise spice.BenchError(f"{Path(path).name} changed while it was measured")

    print(f"setup_slack_ns = {min(setups):.3f}")
    print(f"hold_slack_ns = {min(holds):.3f}")
    print(f"slew_violators = {violators['slew']}")
    print(f"cap_violators = {violators['cap']}")
    print(f"fanout_violators = {violators['fanout']}")
    print(f"antenna_violations = {antennas}")
    print(f"drc_errors = {drc}")
    print(f"lvs_errors = {lvs}")
    print(f"power_mw = {power:.3f}")
    print(f"flow_wall_s = {stamp['wall_s']:.0f}")


def build_only(work_dir):
    """make flow: build unless the stamp already matches the sources."""
    if stamp_valid(work_dir) is not None:
        spice.log("the flow's build matches its stamp: nothing to do")
        return
    build_flow(work_dir)


def main():
    parser = argparse.ArgumentParser(description="the logic's flow: build (--build) or measure")
    parser.add_argument("--build", action="store_true",
                        help="build into build/flow and write the stamp, as make flow does")
    args = parser.parse_args()

    if args.build:
        work_dir = FLOW_BUILD.parent / "flow_make"
        work_dir.mkdir(parents=True, exist_ok=True)
        with flow_lock():
            build_only(work_dir)
        return

    work_dir = Path(spice.workdir())
    with flow_lock():
        measure(work_dir)
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except spice.BenchError as exc:
        print(f"flow bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
