"""Worst slack over the flow's corners and the router's violations, as figures."""

import json
import math
import re
import sys

CORNERS = ("slow", "fast")
HEADING = re.compile(r"^== (\S+) (max|min)$")
CONSTRAINTS = "== constraints"
ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")
ROUTE_KEY = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_slack(text):
    """Worst slack of each (corner, check) table in the STA output."""
    tables = {}
    current = None
    ended = False
    problems = None
    for line in text.splitlines():
        line = line.strip()
        if line == CONSTRAINTS:
            if problems is not None:
                raise ReportError("constraint check printed twice")
            problems = []
            current = CONSTRAINTS
            continue
        if current == CONSTRAINTS and not line.startswith("== "):
            if line:
                problems.append(line)
            continue
        if line == "== end":
            ended = True
            current = None
            continue
        heading = HEADING.match(line)
        if heading:
            current = (heading[1], heading[2])
            if current in tables:
                raise ReportError(f"table {current} printed twice")
            tables[current] = []
            continue
        if current is None or not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        row = ROW.match(line)
        if not row:
            raise ReportError(f"unparsed line in {current}: {line!r}")
        tables[current].append(float(row[2]))

    if not ended:
        raise ReportError("slack report ends early")
    if problems is None:
        raise ReportError("no constraint check in the slack report")
    if problems:
        raise ReportError("constraint check: " + " ".join(problems))
    worst = {}
    for key, slacks in tables.items():
        if not slacks:
            raise ReportError(f"no path group in {key}")
        worst[key] = min(slacks)
    return worst


def read_route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    count = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"no violation count {ROUTE_KEY} in the route metrics")
    return count


def figures(slack_text, route_text, corners=CORNERS):
    worst = read_slack(slack_text)
    missing = [(corner, check) for corner in corners for check in ("max", "min") if (corner, check) not in worst]
    if missing:
        raise ReportError(f"no slack for {missing}")
    setup = min(worst[(corner, "max")] for corner in corners)
    hold = min(worst[(corner, "min")] for corner in corners)
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise ReportError("slack is not a number")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": read_route_violations(route_text),
    }


def main(argv):
    if len(argv) != 3:
        print("usage: report.py SLACK_LOG ROUTE_JSON", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as slack, open(argv[2]) as route:
            values = figures(slack.read(), route.read())
    except (OSError, ReportError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
