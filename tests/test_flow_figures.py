import json
import subprocess
import sys
from pathlib import Path

import pytest

import flow_figures

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "flow_figures.py"
CASES = Path(__file__).resolve().parent / "cases"

# tests/cases/derate_check_slow_first.log and _fast_first.log: the same figures, worst over
# the path groups asynchronous and clk
KNOWN_DERATE = {
    "setup_slack_slow_ns": 175.25, "setup_slack_fast_ns": 178.5,
    "hold_slack_slow_ns": 0.375, "hold_slack_fast_ns": 0.125,
    "setup_slack_slow_no_derate_ns": 175.5, "setup_slack_fast_no_derate_ns": 178.5625,
    "hold_slack_slow_no_derate_ns": 0.5, "hold_slack_fast_no_derate_ns": 0.15625,
    "derate_setup_shift_slow_ns": 0.25, "derate_setup_shift_fast_ns": 0.0625,
    "derate_hold_shift_slow_ns": 0.125, "derate_hold_shift_fast_ns": 0.03125,
    "unrouted_nets": 0, "unannotated_drivers": 0,
}


def make_work(folder, setup=12.5, hold=-0.25, violations=3, skip=None, garble=None,
              derate_case="derate_check_slow_first.log"):
    logs = folder / "logs" / "sky130hd" / "ondra_seq" / "base"
    reports = folder / "reports" / "sky130hd" / "ondra_seq" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name in ("6_finish.rpt", "5_route_drc.rpt"):
        if name != skip:
            (reports / name).write_text("report\n")
    finish = {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}
    route = {"detailedroute__route__drc_errors": violations}
    if garble:
        finish[garble] = "nan"
    if skip != "6_report.json":
        (logs / "6_report.json").write_text(json.dumps(finish))
    (logs / "5_2_route.json").write_text(json.dumps(route))
    if derate_case:
        (reports / "derate_check.log").write_text((CASES / derate_case).read_text())
    return folder


def test_known_values_are_kept_apart(tmp_path):
    figures = flow_figures.read_figures(make_work(tmp_path, setup=12.5, hold=-0.25, violations=3))
    assert figures == {"setup_slack_ns": 12.5, "hold_slack_ns": -0.25, "route_violations": 3}


def test_printed_lines(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(make_work(tmp_path, setup=0.75, hold=2.0))],
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[:3] == ["setup_slack_ns = 0.75", "hold_slack_ns = 2", "route_violations = 3"]
    assert lines[3:] == [f"{name} = {value:g}" for name, value in KNOWN_DERATE.items()]
    assert "setup_slack_slow_ns = 175.25" in lines and "derate_hold_shift_fast_ns = 0.03125" in lines


@pytest.mark.parametrize("missing", ["6_finish.rpt", "5_route_drc.rpt", "6_report.json"])
def test_missing_file_fails(tmp_path, missing):
    make_work(tmp_path, skip=missing)
    with pytest.raises(ValueError):
        flow_figures.read_figures(tmp_path)


def test_garbled_value_fails(tmp_path):
    make_work(tmp_path, garble="finish__timing__hold__ws")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_key_fails(tmp_path):
    make_work(tmp_path)
    path = tmp_path / "logs" / "sky130hd" / "ondra_seq" / "base" / "5_2_route.json"
    path.write_text("{}")
    with pytest.raises(ValueError):
        flow_figures.read_figures(tmp_path)


def derate_case(name):
    return flow_figures.derate_figures(flow_figures.parse_derate_report((CASES / name).read_text()))


@pytest.mark.parametrize("case", ["derate_check_slow_first.log", "derate_check_fast_first.log"])
def test_derate_known_values_either_order(case):
    # corners and path groups in either order give each corner its own worst
    assert derate_case(case) == KNOWN_DERATE


def test_derate_openroad_log():
    # the log of flow/derate_check.tcl on a routed sequencer, as openroad 26Q2 wrote it
    figures = derate_case("derate_check_openroad.log")
    assert figures["setup_slack_slow_ns"] == 175.841644
    assert figures["hold_slack_slow_ns"] == 0.359079  # the asynchronous group is the worst here
    assert figures["hold_slack_fast_ns"] == 0.162037
    assert figures["setup_slack_fast_no_derate_ns"] == 178.747726
    assert figures["derate_setup_shift_slow_ns"] == pytest.approx(0.210816)
    assert figures["derate_hold_shift_fast_ns"] == pytest.approx(0.025618)


@pytest.mark.parametrize("case, says", [
    ("derate_check_no_fast.log", "corner fast"),
    ("derate_check_garbled.log", "cannot parse slack row"),
    ("derate_check_no_shift.log", "does not lower the hold slack at corner fast"),
])
def test_derate_bad_report_fails(case, says):
    with pytest.raises(ValueError, match=says):
        derate_case(case)


def test_derate_bad_report_fails_the_script(tmp_path):
    make_work(tmp_path, derate_case="derate_check_no_shift.log")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not lower the hold slack at corner fast" in result.stderr


def test_derate_missing_report_fails(tmp_path):
    make_work(tmp_path, derate_case=None)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "derate_check.log" in result.stderr


def test_derate_truncated_report_fails():
    text = (CASES / "derate_check_slow_first.log").read_text()
    with pytest.raises(ValueError, match="end line"):
        flow_figures.parse_derate_report(text[:text.index("ondra_flow_check slacks corner fast derate off")])


@pytest.mark.parametrize("old, new, says", [
    ("check hold\nGroup", "check hold\nGroup Slack Extra", "no slack table"),
    ("routed nets 73 unrouted 0", "routed nets 73 unrouted 2", "have no wire"),
    ("unannotated_drivers 0", "unannotated_drivers 1", "no parasitics"),
    ("ondra_flow_check routed nets 73 unrouted 0\n", "", "no routed_nets line"),
    ("ondra_flow_check library fast", "ondra_flow_check library typical", "no library read for corner fast"),
    ("ondra_flow_check sdc", "ondra_flow_check sdcs", "cannot parse"),
])
def test_derate_damaged_report_fails(old, new, says):
    text = (CASES / "derate_check_slow_first.log").read_text()
    assert old in text
    with pytest.raises(ValueError, match=says):
        flow_figures.derate_figures(flow_figures.parse_derate_report(text.replace(old, new, 1)))


def test_derate_table_given_twice_fails():
    text = (CASES / "derate_check_slow_first.log").read_text()
    start = text.index("ondra_flow_check slacks corner slow derate on check setup")
    end = text.index("ondra_flow_check slacks corner slow derate on check hold")
    with pytest.raises(ValueError, match="second table"):
        flow_figures.parse_derate_report(text[:end] + text[start:])
