"""Violations and worst slack of the routed conversion control, read from the flow's reports."""

import re
import sys
from pathlib import Path

REPORTS = Path("reports/sky130hd/pestac_ctrl/base")
LOGS = Path("logs/sky130hd/pestac_ctrl/base")
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}

# Rounding of OpenSTA's four digits in required, actual and slack
SLACK_TOLERANCE_NS = 3e-4

SECTION = re.compile(r"^corner (\S+) (\S+)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT = re.compile(r"^(\S+) \(([\w]+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
TABLE_LINES = (re.compile(r"^Required\s+Actual$"), re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"), re.compile(r"^-+$"))


class ReportError(ValueError):
    pass


def worst_slack(text):
    """{(corner, check): worst slack in ns} from the per-corner report of flow/corner_slack.tcl."""
    worst = {}
    section = group = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"line {number}"
        if not line or any(pattern.match(line) for pattern in TABLE_LINES):
            continue

        if match := SECTION.match(line):
            section = match.groups()
            if section[0] not in CORNERS or section[1] not in CHECKS:
                raise ReportError(f"{where}: unknown section {line!r}")
            if section in worst:
                raise ReportError(f"{where}: section {line!r} repeats")
            worst[section] = None
            group = None
        elif match := GROUP.match(line):
            if section is None or match.group(1) != CHECKS[section[1]]:
                raise ReportError(f"{where}: {match.group(1)} paths out of place")
            group = match.group(2)
        elif match := ENDPOINT.match(line):
            if group is None:
                raise ReportError(f"{where}: endpoint outside a path group")
            required, actual, slack = (float(value) for value in match.group(3, 4, 5))
            expected = required - actual if section[1] == "setup" else actual - required
            if abs(slack - expected) > SLACK_TOLERANCE_NS:
                raise ReportError(f"{where}: slack {slack} disagrees with required {required} and actual {actual}")
            if (slack < 0) != (match.group(6) == "VIOLATED"):
                raise ReportError(f"{where}: slack {slack} marked {match.group(6)}")
            if worst[section] is None or slack < worst[section]:
                worst[section] = slack
        else:
            raise ReportError(f"{where}: cannot read {line!r}")

    for corner in CORNERS:
        for check in CHECKS:
            if worst.get((corner, check)) is None:
                raise ReportError(f"no {check} paths at the {corner} corner")
    return worst


def route_drc_count(text):
    """Violations listed by the detailed router, whose report is empty when it found none."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"^\s+(srcs|bbox|comment)\b", line):
            raise ReportError(f"route DRC report: cannot read {line!r}")
    return count


def one_count(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one count, found {len(found)}")
    return int(found[0])


def final_antenna_count(text):
    """Nets that break the antenna rule at the router's last check, after its repair."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.M)
    if not found:
        raise ReportError("route log: no antenna check")
    return int(found[-1])


def violations(run):
    """Routing, antenna, layout DRC and electrical violations of the final design."""
    reports = run / REPORTS
    finish = read(reports / "6_finish.rpt")
    return (route_drc_count(read(reports / "5_route_drc.rpt"))
            + final_antenna_count(read(run / LOGS / "5_2_route.log"))
            + one_count(read(reports / "6_drc_count.rpt"), r"^\s*(\d+)\s*\Z", "KLayout DRC count")
            + one_count(finish, r"^max slew violation count (\d+)$", "slew")
            + one_count(finish, r"^max fanout violation count (\d+)$", "fanout")
            + one_count(finish, r"^max cap violation count (\d+)$", "capacitance"))


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def figures(run):
    run = Path(run)
    log = read(run / "flow.log").splitlines()
    if not log or log[-1] != "exit status 0":
        raise ReportError(f"the flow in {run} did not finish cleanly")

    slack = worst_slack(read(run / REPORTS / "6_corner_slack.rpt"))
    return {
        "violations": violations(run),
        "setup_slack_ns": min(slack[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slack[corner, "hold"] for corner in CORNERS),
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m pestac.flow_report RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
