#!/usr/bin/env python3
"""Logic bench"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import closure, spice  # noqa: E402

RESET_TB = ROOT / "tests" / "logic" / "reset_tb.sv"
PARAMS = ROOT / "tests" / "cases" / "logic_params_tt.json"
CASES = "logic_cases"
BRINGUP_CASES = "bringup_cases"


def log(msg):
    print(f"# {msg}", file=sys.stderr, flush=True)


def unknown_outputs(work_dir):
    """Compile and run the Icarus reset test; the count of output bits unknown or floating."""
    vvp = Path(work_dir) / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(closure.RTL), "-s", "reset_tb",
                            "-o", str(vvp)] + [str(p) for p in closure.rtl_sources()] + [str(RESET_TB)],
                           capture_output=True, text=True)
    (Path(work_dir) / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise spice.BenchError(f"reset test does not compile: {build.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=work_dir)
    out = run.stdout + run.stderr
    (Path(work_dir) / "reset_run.log").write_text(out)
    for line in out.splitlines():
        log(f"reset test: {line}")
    match = re.search(r"^unknown_outputs = (\d+)$", out, re.M)
    if not match:
        raise spice.BenchError("reset test printed no count of unknown outputs")
    count = int(match.group(1))
    if (run.returncode != 0) != (count != 0):
        raise spice.BenchError(f"reset test exit {run.returncode} disagrees with its count {count}")
    return count


def bringup_library(work_dir):
    """Build the bring-up library into the run folder; its path."""
    folder = Path(work_dir) / "bringup"
    build = subprocess.run(["make", "-s", "-C", str(ROOT), "bringup", f"BRINGUP_BUILD={folder}"],
                           capture_output=True, text=True)
    (Path(work_dir) / "bringup_build.log").write_text(build.stdout + build.stderr)
    library = folder / "libvielo_bringup.so"
    if build.returncode != 0 or not library.is_file():
        raise spice.BenchError(f"bring-up library does not build: {build.stderr.strip()[:400]}")
    return library


def failed_cases(work_dir, library):
    """Run the cocotb cases around the model, the logic's own and the bring-up library's; the
    names of the cases that failed."""
    runner = closure.build_logic(Path(work_dir) / "sim_build")
    results = closure.run_cases(runner, CASES, PARAMS, work_dir)
    bringup = closure.run_cases(runner, BRINGUP_CASES, PARAMS, work_dir,
                                env={"VIELO_BRINGUP_LIB": str(library)})
    if results.keys() & bringup.keys():
        raise spice.BenchError(f"case names in both modules: {sorted(results.keys() & bringup.keys())}")
    results.update(bringup)
    for name, passed in results.items():
        log(f"case {name}: {'pass' if passed else 'FAIL'}")
    return [name for name, passed in results.items() if not passed]


def main():
    work_dir = Path(spice.workdir())

    log("reset test (Icarus)")
    unknown = unknown_outputs(work_dir)

    log("bring-up library (g++)")
    library = bringup_library(work_dir)

    log(f"cases around the model with {PARAMS.relative_to(ROOT)}")
    failed = failed_cases(work_dir, library)
    if failed:
        log(f"failed cases: {', '.join(failed)}")

    print(f"unknown_outputs = {unknown}")
    print(f"failures = {len(failed)}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, closure.ClosureError) as exc:
        print(f"logic bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
