import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

from report import ReportError, figures, main, read_route_violations, read_slack  # noqa: E402

SLACK = (CASES / "flow_slack.log").read_text()
ROUTE = (CASES / "flow_route.json").read_text()


def table(corner, check, rows):
    lines = [f"== {corner} {check}", "Group  Slack", "-" * 20]
    lines += [f"{group}  {slack}" for group, slack in rows]
    return "\n".join(lines) + "\n\n"


def report(tables):
    return "== constraints\n" + "".join(tables) + "== end\n"


def test_known_answer():
    values = figures(SLACK, ROUTE)
    assert values["setup_slack_ns"] == pytest.approx(22.3623)
    assert values["hold_slack_ns"] == pytest.approx(0.0907)
    assert values["route_violations"] == 0


def test_worst_group_and_corner_in_both_orders():
    slow_worse = [
        table("slow", "max", [("clk32", -0.5), ("asynchronous", 3.0)]),
        table("slow", "min", [("asynchronous", 0.02), ("clk32", 0.4)]),
        table("fast", "max", [("clk32", 2.0), ("asynchronous", 9.0)]),
        table("fast", "min", [("clk32", 0.3), ("asynchronous", 1.0)]),
    ]
    fast_worse = [
        table("slow", "max", [("clk32", 2.0), ("asynchronous", 9.0)]),
        table("slow", "min", [("clk32", 0.3), ("asynchronous", 1.0)]),
        table("fast", "max", [("asynchronous", 3.0), ("clk32", -0.5)]),
        table("fast", "min", [("clk32", 0.4), ("asynchronous", 0.02)]),
    ]
    for tables in (slow_worse, fast_worse, slow_worse[::-1], fast_worse[::-1]):
        values = figures(report(tables), ROUTE)
        assert values["setup_slack_ns"] == pytest.approx(-0.5)
        assert values["hold_slack_ns"] == pytest.approx(0.02)


def test_setup_and_hold_not_swapped():
    worst = read_slack(SLACK)
    assert worst[("slow", "max")] == pytest.approx(22.3623)
    assert worst[("fast", "min")] == pytest.approx(0.0907)


def test_violations_counted():
    assert read_route_violations('{"detailedroute__route__drc_errors": 12}') == 12
    assert figures(SLACK, '{"detailedroute__route__drc_errors": 3}')["route_violations"] == 3


@pytest.mark.parametrize("slack", [
    SLACK.replace("clk32                                   0.0907", "clk32  nan ns"),
    SLACK.replace("== end\n", ""),
    SLACK.replace("== fast min", "== fast max"),
    "\n".join(line for line in SLACK.splitlines() if not line.startswith("== fast")) ,
    SLACK.replace("clk32                                  22.3623", "Error: STA-0562"),
    SLACK.replace("== constraints\n", ""),
    SLACK.replace("== constraints\n", "== constraints\nWarning: There is 1 unconstrained endpoint.\n  osc_sync[0]$_DFF_PN0_/D\n"),
    SLACK.replace("asynchronous                            4.9991\nclk32                                   0.8047\n", ""),
    "",
])
def test_garbled_slack_fails(slack):
    with pytest.raises(ReportError):
        figures(slack, ROUTE)


@pytest.mark.parametrize("route", [
    "",
    "{",
    '{"detailedroute__route__wirelength": 5712}',
    '{"detailedroute__route__drc_errors": "none"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
    "[0]",
])
def test_garbled_route_fails(route):
    with pytest.raises(ReportError):
        figures(SLACK, route)


def test_missing_report_exits_non_zero(tmp_path, capsys):
    assert main(["report.py", str(tmp_path / "slack.log"), str(CASES / "flow_route.json")]) == 1
    assert main(["report.py", str(CASES / "flow_slack.log"), str(CASES / "flow_route.json")]) == 0
    assert "setup_slack_ns = 22.3623" in capsys.readouterr().out
