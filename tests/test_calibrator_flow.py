# ----------------------------------------------------------------------------
# test_calibrator_flow.py    Report readers of the calibrator flow
# ----------------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("calibrator_flow", ROOT / "flow" / "calibrator_flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def slack_report(tmp_path, rows):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text("".join(f"{corner:<6} {check:<6} {value:12.4f}\n" for corner, check, value in rows))
    return path


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def test_route_violations_read_the_final_count(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 78,
                                "detailedroute__route__drc_errors": 3}))
    assert flow.route_violations(path) == 3


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__drc_errors\": ", "[]",
                                  "{\"detailedroute__route__drc_errors__iter:0\": 0}",
                                  "{\"detailedroute__route__drc_errors\": \"0\"}",
                                  "{\"detailedroute__route__drc_errors\": -1}",
                                  "{\"detailedroute__route__drc_errors\": false}"])
def test_route_violations_refuse_a_garbled_report(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(flow.ReportError):
        flow.route_violations(path)


def test_route_violations_refuse_a_missing_report(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.route_violations(tmp_path / "5_2_route.json")


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slack_known_answer(tmp_path):
    path = slack_report(tmp_path, [("slow", "setup", 77.5665), ("slow", "hold", 0.6153),
                                   ("fast", "setup", 78.9983), ("fast", "hold", 0.1572)])
    assert flow.worst_slacks(flow.corner_slacks(path)) == {"setup": 77.5665, "hold": 0.1572}


@pytest.mark.parametrize("slow, fast", [(-1.25, 2.5), (2.5, -1.25)])
def test_slack_takes_the_worse_corner_either_way(tmp_path, slow, fast):
    path = slack_report(tmp_path, [("slow", "setup", slow), ("slow", "hold", fast),
                                   ("fast", "setup", fast), ("fast", "hold", slow)])
    assert flow.worst_slacks(flow.corner_slacks(path)) == {"setup": -1.25, "hold": -1.25}


def test_slack_refuses_a_missing_corner(tmp_path):
    path = slack_report(tmp_path, [("slow", "setup", 10.0), ("slow", "hold", 0.2),
                                   ("fast", "setup", 12.0)])
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(flow.corner_slacks(path))


def test_slack_refuses_an_untimed_corner(tmp_path):
    path = slack_report(tmp_path, [("slow", "setup", 10.0), ("slow", "hold", 0.2),
                                   ("fast", "setup", 1e30), ("fast", "hold", 0.1)])
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(flow.corner_slacks(path))


@pytest.mark.parametrize("text", ["slow   setup  77.5665\nslow   hold   n/a\n",
                                  "slow   setup  77.5665\nslow   setup  70.0\n",
                                  "worst slack max 77.57\n"])
def test_slack_refuses_a_garbled_report(tmp_path, text):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text(text)
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(path)


def test_slack_refuses_an_empty_or_missing_report(tmp_path):
    path = tmp_path / "6_corner_slack.rpt"
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(path)
    path.write_text("")
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(flow.corner_slacks(path))


# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

def test_derates_read_from_the_final_constraints():
    text = "create_clock -name clk -period 100.0000\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow.derates(text) == (0.95, 1.05)


@pytest.mark.parametrize("text", ["set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n",
                                  "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0250\n",
                                  "set_timing_derate -early 0.9500\n",
                                  ""])
def test_derates_refuse_a_weaker_or_missing_derate(text):
    with pytest.raises(flow.ReportError):
        flow.derates(text)
