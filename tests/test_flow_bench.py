"""The flow bench's reading of its reports and of the tspc bench's logs."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow_bench", ROOT / "benches" / "flow" / "flow.py")
tspc = load("tspc_delays", ROOT / "flow" / "tspc_delays.py")

SETUP = (CASES / "setup_slow.rpt").read_text()
HOLD = (CASES / "hold_fast.rpt").read_text()
VIOLATED = (CASES / "setup_violated.rpt").read_text()
DRC = (CASES / "route_drc.rpt").read_text()
ROUTE_LOG = (CASES / "route.log").read_text()
DESIGN = (CASES / "design.txt").read_text()
CHECK_SETUP = (CASES / "check_setup.rpt").read_text()
TSPC_SLOW = (CASES / "tspc_slow.log").read_text()
TSPC_FAST = (CASES / "tspc_fast.log").read_text()


def paths_of(text):
    """The report's path blocks and its closing worst-slack line."""
    body, worst = text.rsplit("worst slack", 1)
    blocks = ["Startpoint:" + block for block in body.split("Startpoint:")[1:]]
    return blocks, "worst slack" + worst


# Timing reports

def test_known_reports():
    assert flow.parse_checks(SETUP, "max") == pytest.approx(1.1420, abs=1e-9)
    assert flow.parse_checks(HOLD, "min") == pytest.approx(0.0907, abs=1e-9)


def test_violated_slack_is_negative():
    assert flow.parse_checks(VIOLATED, "max") == pytest.approx(-0.2480, abs=1e-9)


def test_worst_path_in_either_order():
    blocks, worst = paths_of(VIOLATED)
    assert flow.parse_checks("".join(reversed(blocks)) + worst, "max") == pytest.approx(-0.2480, abs=1e-9)
    blocks, worst = paths_of(HOLD)
    assert flow.parse_checks("".join(reversed(blocks)) + worst, "min") == pytest.approx(0.0907, abs=1e-9)


@pytest.mark.parametrize("text, side, reason", [
    (SETUP, "min", "type max in the min report"),
    (SETUP.replace("1.1420   slack (MET)", "-1.1420   slack (MET)"), "max", "marked MET"),
    (VIOLATED.replace("-0.2480   slack (VIOLATED)", "0.2480   slack (VIOLATED)"), "max", "marked VIOLATED"),
    (SETUP.replace("worst slack max 1.1420", "worst slack max 2.3197"), "max", "worst path slack"),
    (SETUP.replace("worst slack max 1.1420\n", ""), "max", "printed 0 times"),
    (SETUP + "worst slack max 1.1420\n", "max", "printed 2 times"),
    (SETUP.replace("Path Group: word_clk", "Path Group: clk250"), "max", "no path in group word_clk"),
    (SETUP.replace("1.1420   slack (MET)", "1.1420   slack (MET"), "max", "unreadable slack"),
    (SETUP.replace("2.3197   slack (MET)\n", ""), "max", "without a slack line|no slack line"),
    (SETUP.split("worst slack")[0].rsplit("-----", 1)[0], "max", "no slack line"),
    ("No paths found.\n", "max", "no path"),
    ("", "max", "no path"),
])
def test_garbled_report_fails(text, side, reason):
    with pytest.raises(flow.BenchError, match=reason):
        flow.parse_checks(text, side)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="missing"):
        flow.read(tmp_path / "setup.rpt")


# Constraint holes

def test_known_check_setup():
    assert flow.parse_check_setup(CHECK_SETUP) == {
        "input port missing set_input_delay": {"reset"},
        "output port missing set_output_delay": {"word_clk"},
        "unconstrained endpoint": {"word_clk"},
    }
    assert flow.parse_check_setup("") == {}


@pytest.mark.parametrize("text, reason", [
    (CHECK_SETUP.replace("There is 1 unconstrained endpoint.\n  word_clk",
                         "There are 2 unconstrained endpoints.\n  word_clk\n  word[3]"), "word\\[3\\]"),
    (CHECK_SETUP.replace("There is 1 input port", "There are 2 input ports"), "2 input port .* 1 listed"),
    (CHECK_SETUP + "Warning: There are 2 register/latch pins with no clock.\n  a/CLK\n  b/CLK\n", "no clock"),
    (CHECK_SETUP.replace("  reset", "reset"), "unreadable"),
    (CHECK_SETUP + CHECK_SETUP, "given twice"),
])
def test_unexpected_check_setup_fails(text, reason):
    with pytest.raises(flow.BenchError, match=reason):
        flow.parse_check_setup(text)


# Routing violations

def test_known_drc_report():
    assert flow.parse_drc_report(DRC) == 3
    assert flow.parse_drc_report("") == 0


def test_route_log_takes_the_last_iteration():
    assert flow.parse_route_log(ROUTE_LOG) == 0
    late = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 5.")
    assert flow.parse_route_log(late) == 5


@pytest.mark.parametrize("text, reason", [
    ("violation type: Short\nSegmentation fault\n", "unreadable"),
    ("Violation Type: Short\n", "unreadable"),
])
def test_garbled_drc_report_fails(text, reason):
    with pytest.raises(flow.BenchError, match=reason):
        flow.parse_drc_report(text)


@pytest.mark.parametrize("text, reason", [
    (ROUTE_LOG.replace("Complete detail routing", "Start detail routing"), "did not complete"),
    ("\n".join(line for line in ROUTE_LOG.splitlines() if "Number of violations" not in line), "no violation count"),
    ("", "no violation count"),
])
def test_garbled_route_log_fails(text, reason):
    with pytest.raises(flow.BenchError, match=reason):
        flow.parse_route_log(text)


def flow_folder(folder, drc, log):
    (folder / "reports" / flow.STAGES).mkdir(parents=True)
    (folder / "logs" / flow.STAGES).mkdir(parents=True)
    if drc is not None:
        (folder / "reports" / flow.STAGES / "5_route_drc.rpt").write_text(drc)
    if log is not None:
        (folder / "logs" / flow.STAGES / "5_2_route.log").write_text(log)
    return folder


def test_route_violations_from_report_and_log(tmp_path):
    assert flow.route_violations(flow_folder(tmp_path, "", ROUTE_LOG)) == 0


@pytest.mark.parametrize("drc, log, reason", [
    (DRC, ROUTE_LOG, "lists 3 violations but the router's log 0"),
    ("", ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 3."), "lists 0 violations"),
    (None, ROUTE_LOG, "5_route_drc.rpt is missing"),
    ("", None, "5_2_route.log is missing"),
])
def test_route_violations_disagree_or_missing(tmp_path, drc, log, reason):
    with pytest.raises(flow.BenchError, match=reason):
        flow.route_violations(flow_folder(tmp_path, drc, log))


def test_bench_without_reports_exits_without_figures(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path), FLOW_HOME=str(tmp_path))
    env.pop("SIGNOFF_DIR", None)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow" / "flow.py"),
                           "--flow", str(tmp_path / "flow"), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True, env=env)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "missing" in done.stderr


# Design summary

def test_known_design_summary():
    figures = flow.parse_design(DESIGN)
    assert figures["cells"] == 4517
    assert figures["cell_area_um2"] == pytest.approx(81200.4)
    assert figures["core_area_um2"] == pytest.approx(174245.0)


@pytest.mark.parametrize("text, reason", [
    (DESIGN.replace("cells = 4517\n", ""), "no cells"),
    (DESIGN + "cells = 4517\n", "twice"),
    (DESIGN.replace("cells = 4517", "cells = many"), "unreadable"),
    (DESIGN.replace("core_area_um2 = 174245.0", "core_area_um2 = 8120.0"), "between 0 and the core area"),
    ("", "no cells"),
])
def test_garbled_design_summary_fails(text, reason):
    with pytest.raises(flow.BenchError, match=reason):
        flow.parse_design(text)


# TSPC delays

def test_known_tspc_delays():
    delays = tspc.corner_delays(TSPC_SLOW, TSPC_FAST)
    assert delays == pytest.approx({
        ("slow", "min"): 0.18137, ("slow", "max"): 0.27367,
        ("fast", "min"): 0.09359, ("fast", "max"): 0.14174,
    })
    text = tspc.tcl_text(delays, ["slow.log", "fast.log"])
    assert text.startswith("# Generated by flow/tspc_delays.py")
    assert "set tspc_delay_ns(slow,max) 0.27367\n" in text
    assert "set tspc_delay_ns(fast,min) 0.09359\n" in text


@pytest.mark.parametrize("slow, fast, reason", [
    (TSPC_FAST, TSPC_SLOW, "swapped"),
    (TSPC_SLOW.replace("q_delay_max_ps", "q_delay_worst_ps"), TSPC_FAST, "q_delay_max_ps 0 times"),
    (TSPC_SLOW + "q_delay_min_ps = 1.9e+02\n", TSPC_FAST, "q_delay_min_ps 2 times"),
    (TSPC_SLOW, TSPC_FAST.replace("9.3590000000e+01", "nan"), "not a number"),
    (TSPC_SLOW.replace("1.8137000000e+02", "2.8e+02"), TSPC_FAST, "not a delay"),
    (TSPC_SLOW, TSPC_FAST.replace("9.3590000000e+01", "-9.359e+01"), "not a delay"),
    (TSPC_SLOW.replace("2.7367000000e+02", "2.7367e-10"), TSPC_FAST, "not a delay"),
    ("tspc checks: no output changed in the compared words, so q_delay is not measured\n", TSPC_FAST, "0 times"),
])
def test_garbled_tspc_logs_fail(slow, fast, reason):
    with pytest.raises(tspc.DelayError, match=reason):
        tspc.corner_delays(slow, fast)
