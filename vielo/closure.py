"""Control logic closed around the loop model"""

import json
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES_DIR = ROOT / "tests" / "logic"
TOPLEVEL = "vielo_ctrl"
PHASE_WINDOW_S = 100e-12


class ClosureError(RuntimeError):
    """The logic's simulation failed or a case did not hold."""


def log(msg):
    print(f"# {msg}", file=sys.stderr, flush=True)


def _runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise ClosureError("cocotb is not installed (python3 -m pip install cocotb)") from exc
    return get_runner("icarus")


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise ClosureError(f"no SystemVerilog sources in {RTL}")
    return sources


def build_logic(build_dir):
    """Compile the logic for cocotb with Icarus into build_dir; return the runner."""
    runner = _runner()
    Path(build_dir).mkdir(parents=True, exist_ok=True)
    runner.build(sources=rtl_sources(), includes=[RTL], hdl_toplevel=TOPLEVEL,
                 build_dir=Path(build_dir), timescale=("1ns", "1ps"), always=True,
                 log_file=Path(build_dir) / "build.log")
    return runner


def run_cases(runner, module, params_json_path, work_dir, env=None, testcase=None):
    """Run one cocotb test module against the model with the given parameters.

    Returns {test name: passed}; a simulation that ends without a result raises."""
    params_json_path = Path(params_json_path).resolve()
    if not params_json_path.is_file():
        raise ClosureError(f"no parameter file {params_json_path}")
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    results_xml = work_dir / f"{module}.xml"
    if results_xml.exists():
        results_xml.unlink()
    for path in (str(CASES_DIR), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    extra_env = {"VIELO_PARAMS": str(params_json_path), "COCOTB_RANDOM_SEED": "1"}
    extra_env.update(env or {})
    try:
        runner.test(test_module=module, hdl_toplevel=TOPLEVEL, test_dir=work_dir,
                    extra_env=extra_env, results_xml=str(results_xml), testcase=testcase,
                    seed=1, log_file=work_dir / f"{module}.log")
    except SystemExit as exc:
        raise ClosureError(f"{module}: simulator exited ({exc})") from exc
    if not results_xml.is_file():
        raise ClosureError(f"{module}: no results file (see {work_dir / (module + '.log')})")
    return case_results(results_xml)


def case_results(results_xml):
    """{test name: passed} from a cocotb results file."""
    try:
        root = ET.parse(results_xml).getroot()
    except (OSError, ET.ParseError) as exc:
        raise ClosureError(f"{results_xml}: {exc}") from exc
    results = {}
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        results[case.get("name")] = not failed
    if not results:
        raise ClosureError(f"{results_xml}: no test results")
    return results


def settled_index(phase_errors_s, window_s=PHASE_WINDOW_S):
    """Index of the first compare after which every phase error lies within +-window_s, or
    None. A compare without a phase error (None) is outside the window."""
    index = None
    for k, error in enumerate(phase_errors_s):
        if error is None or not abs(error) <= window_s:
            index = None
        elif index is None:
            index = k
    return index


def last_rise_index(flags):
    """Index where the flag rose for the last time, or None; a flag high from the first entry
    rose there."""
    index = None
    previous = False
    for k, flag in enumerate(flags):
        if flag and not previous:
            index = k
        previous = bool(flag)
    return index


def lock_time_s(lock_flags, phase_errors_s, t_ref_s, window_s=PHASE_WINDOW_S):
    """From the first reference period: the later of the lock flag rising for the last time
    and the phase error entering +-window_s for good. Raises when the run ends unlocked or
    unsettled."""
    if len(lock_flags) == 0 or len(lock_flags) != len(phase_errors_s):
        raise ClosureError(f"lock time: {len(lock_flags)} lock flags against "
                           f"{len(phase_errors_s)} phase errors")
    lock_index = last_rise_index(lock_flags)
    phase_index = settled_index(phase_errors_s, window_s)
    if not lock_flags[-1] or lock_index is None:
        raise ClosureError("lock time: the run ends without lock")
    if phase_index is None:
        raise ClosureError(f"lock time: the phase error ends outside +-{window_s * 1e12:.0f} ps")
    return max(lock_index, phase_index) * t_ref_s


def lock_times_us(params_json_path, ndivs, work_dir, start_profile=None):
    """Cold-start lock time of each divide ratio: the logic from power-up and enable, 40 us
    against the model; the later of the last rise of lock and the phase error entering
    +-100 ps for good. Any N that does not lock raises. start_profile: (case file, point) of
    the ring's start-up after en, which the model then follows."""
    ndivs = [int(n) for n in ndivs]
    if not Path(params_json_path).is_file():
        raise ClosureError(f"no parameter file {params_json_path}")
    work_dir = Path(work_dir).resolve()
    runner = build_logic(work_dir / "sim_build")
    results_path = work_dir / "lock_times.json"
    if results_path.exists():
        results_path.unlink()
    log(f"lock time at N = {ndivs} with {params_json_path}")
    env = {"VIELO_NDIVS": ",".join(str(n) for n in ndivs), "VIELO_RESULTS": str(results_path)}
    if start_profile is not None:
        path, point = start_profile
        env["VIELO_START_PROFILE"] = f"{Path(path).resolve()}:{point}"
    passed = run_cases(runner, "lock_time", params_json_path, work_dir, env=env)
    if not results_path.is_file():
        raise ClosureError("lock time run wrote no results")
    times = {int(n): t for n, t in json.loads(results_path.read_text()).items()}
    missing = [n for n in ndivs if times.get(n) is None]
    if missing or not all(passed.values()):
        raise ClosureError(f"no lock within 40 us at N = {missing}")
    return {n: float(times[n]) for n in ndivs}


if __name__ == "__main__":
    import tempfile

    params = sys.argv[1] if len(sys.argv) > 1 else ROOT / "tests" / "cases" / "logic_params_tt.json"
    with tempfile.TemporaryDirectory() as folder:
        for ndiv, t_us in lock_times_us(params, range(10, 21), folder).items():
            print(f"N = {ndiv}: {t_us:.2f} us")
