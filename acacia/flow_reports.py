# ----------------------------------------------------------------------------
# flow_reports.py    slack and violations from the OpenROAD flow
# ----------------------------------------------------------------------------

import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def corner_slack(text):
    """Worst slack in ns by (check, corner) from 6_corner_slack.rpt."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"worst (setup|hold) slack (\w+) (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise ReportError(f"unparsed slack line: {line!r}")
        key = (match.group(1), match.group(2))
        if key in slack:
            raise ReportError(f"{key[0]} slack at {key[1]} given twice")
        slack[key] = float(match.group(3))
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in slack:
                raise ReportError(f"no {check} slack at the {corner} corner")
    return slack


def route_drc(report, log):
    """Detailed-route DRC violations: the entries of the DRC report, which
    must agree with the router's last count in its log."""
    entries = len(re.findall(r"^\s*violation type:", report, flags=re.MULTILINE))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the route log gives no violation count")
    if int(counts[-1]) != entries:
        raise ReportError(f"the DRC report lists {entries} violations, the route log {counts[-1]}")
    return entries


def antenna_violations(log):
    """Net antenna violations from the last check_antennas in the route log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not nets:
        raise ReportError("the route log gives no antenna check")
    return int(nets[-1])
