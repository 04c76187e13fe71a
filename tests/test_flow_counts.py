"""Flow bench counts and stamp tests"""

import importlib.util
import json
from pathlib import Path

import pytest

from vielo.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)

CORNERS = ["slow", "fast"]
FINAL_LOG = ("read_liberty -corner slow /lib/ss.lib\n"
             "read_liberty -corner fast /lib/ff.lib\n")


def final_report(slew, fanout, cap):
    return ("finish report_check_types -max_slew -max_cap -max_fanout -violators\n"
            "----\n"
            f"max slew violation count {slew}\n"
            f"max fanout violation count {fanout}\n"
            f"max cap violation count {cap}\n")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_violators_read_each_count(tmp_path):
    report = write(tmp_path, "6_finish.rpt", final_report(3, 0, 12))
    log = write(tmp_path, "6_report.log", FINAL_LOG)
    assert flow.check_violators(report, log, CORNERS) == {"slew": 3, "cap": 12, "fanout": 0}
    report = write(tmp_path, "6_finish.rpt", final_report(0, 7, 1))
    assert flow.check_violators(report, log, CORNERS) == {"slew": 0, "cap": 1, "fanout": 7}


def test_violators_missing_doubled_or_one_corner_fail(tmp_path):
    log = write(tmp_path, "6_report.log", FINAL_LOG)
    text = final_report(0, 0, 0)
    for garbled in (text.replace("max cap violation count 0\n", ""),
                    text + "max slew violation count 2\n",
                    text.replace("count 0\nmax fanout", "count x\nmax fanout"),
                    text.replace("report_check_types", "report_checks")):
        report = write(tmp_path, "6_finish.rpt", garbled)
        with pytest.raises(BenchError):
            flow.check_violators(report, log, CORNERS)
    report = write(tmp_path, "6_finish.rpt", text)
    with pytest.raises(BenchError):
        flow.check_violators(report, write(tmp_path, "one.log", FINAL_LOG.splitlines()[0]), CORNERS)
    with pytest.raises(BenchError):
        flow.check_violators(tmp_path / "none.rpt", log, CORNERS)


def route_log(nets, pins):
    return ("[INFO ANT-0002] Found 9 net violations.\n[INFO ANT-0001] Found 9 pin violations.\n"
            "detailed_route -output_drc 5_route_drc.rpt\n"
            f"[INFO ANT-0002] Found {nets} net violations.\n"
            f"[INFO ANT-0001] Found {pins} pin violations.\n")


def test_antenna_takes_the_routers_last_count(tmp_path):
    report = write(tmp_path, "drt_antennas.log", "")
    assert flow.antenna_violations(write(tmp_path, "5_2_route.log", route_log(0, 0)), report) == (0, 0)
    report = write(tmp_path, "drt_antennas.log", "Net: a\n  Pin: b/A VIOLATED\n")
    assert flow.antenna_violations(write(tmp_path, "5_2_route.log", route_log(2, 3)), report) == (2, 3)


def test_antenna_missing_or_contradicted_fails(tmp_path):
    empty = write(tmp_path, "drt_antennas.log", "")
    listed = write(tmp_path, "listed.log", "Net: a\n")
    with pytest.raises(BenchError):
        flow.antenna_violations(write(tmp_path, "r1.log", "no antenna check here\n"), empty)
    with pytest.raises(BenchError):
        flow.antenna_violations(write(tmp_path, "r2.log", route_log(0, 0)), listed)
    with pytest.raises(BenchError):
        flow.antenna_violations(write(tmp_path, "r3.log", route_log(1, 1)), empty)
    with pytest.raises(BenchError):
        flow.antenna_violations(write(tmp_path, "r4.log", route_log(0, 0)), tmp_path / "none.log")


def test_stamp_follows_the_sources_and_the_build(tmp_path, monkeypatch):
    for folder in ("rtl", "flow"):
        (tmp_path / folder).mkdir()
    (tmp_path / "rtl" / "top.sv").write_text("module top; endmodule\n")
    (tmp_path / "flow" / "config.mk").write_text("export A = 1\n")
    result = write(tmp_path, "6_final.gds", "gds")
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "FLOW_STAMP", tmp_path / "flow.stamp")
    monkeypatch.setattr(flow, "stamped_files", lambda work_dir: {"gds": result})

    assert flow.stamp_valid(tmp_path) is None
    stamp = {"sources": flow.sources_hash(), "wall_s": 1.0, "cpu_s": 1.0,
             "files": {"gds": [str(result), flow.file_hash(result)]}}
    flow.FLOW_STAMP.write_text(json.dumps(stamp))
    assert flow.stamp_valid(tmp_path) == stamp

    # a changed result, a changed source, a garbled stamp
    result.write_text("gds of another run")
    assert flow.stamp_valid(tmp_path) is None
    result.write_text("gds")
    (tmp_path / "flow" / "config.mk").write_text("export A = 2\n")
    assert flow.stamp_valid(tmp_path) is None
    (tmp_path / "flow" / "config.mk").write_text("export A = 1\n")
    assert flow.stamp_valid(tmp_path) == stamp
    flow.FLOW_STAMP.write_text(json.dumps(stamp)[:-5])
    assert flow.stamp_valid(tmp_path) is None
