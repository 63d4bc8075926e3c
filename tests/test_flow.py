# ---------------------------------------------------------------------------
# test_flow.py   known-answer tests of the calctl flow reports
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_flow  # noqa: E402
from logic_flow import FlowError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "logic_flow.py")
FIGURE = re.compile(r"^\s*\w+\s*=")


def case(name):
    return os.path.join(CASES, name)


# ---------------------------------------------------------------------------
# Corner slack
# ---------------------------------------------------------------------------

def test_met_corners_are_read_back():
    slack = logic_flow.read_corner_slack(case("flow_slack_met.rpt"))
    assert slack["slow"] == pytest.approx((471.7573, 0.8252))
    assert slack["fast"] == pytest.approx((477.8625, 0.1861))


def test_worst_is_taken_over_corners():
    slack = logic_flow.read_corner_slack(case("flow_slack_met.rpt"))
    assert logic_flow.worst_slack(slack) == pytest.approx((471.7573, 0.1861))


def test_negative_slack_wins_in_either_order():
    # fast comes first here, and each corner holds one of the two misses
    slack = logic_flow.read_corner_slack(case("flow_slack_missed.rpt"))
    assert logic_flow.worst_slack(slack) == pytest.approx((-3.21, -0.042))


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(FlowError):
        logic_flow.read_corner_slack(str(tmp_path / "6_corner_slack.rpt"))


def test_garbled_slack_line_fails():
    with pytest.raises(FlowError):
        logic_flow.read_corner_slack(case("flow_slack_garbled.rpt"))


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        logic_flow.read_corner_slack(case("flow_slack_one_corner.rpt"))


def test_untimed_design_fails():
    with pytest.raises(FlowError):
        logic_flow.read_corner_slack(case("flow_slack_untimed.rpt"))


def test_empty_slack_report_fails(tmp_path):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text("")
    with pytest.raises(FlowError):
        logic_flow.read_corner_slack(str(path))


# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------

def test_clean_route_gives_zero():
    assert logic_flow.read_route_violations(case("flow_route_clean.json")) == 0


def test_violations_are_read_back():
    assert logic_flow.read_route_violations(case("flow_route_violations.json")) == 3


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(FlowError):
        logic_flow.read_route_violations(str(tmp_path / "5_2_route.json"))


def test_garbled_route_count_fails():
    with pytest.raises(FlowError):
        logic_flow.read_route_violations(case("flow_route_garbled.json"))


def test_truncated_route_metrics_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{\n\t"detailedroute__route__drc_errors": 0,\n\t"detailedroute__ro')
    with pytest.raises(FlowError):
        logic_flow.read_route_violations(str(path))


# ---------------------------------------------------------------------------
# Absent tools
# ---------------------------------------------------------------------------

def test_absent_tools_fail_without_figures(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not [line for line in result.stdout.splitlines() if FIGURE.match(line)]
