# ----------------------------------------------------------------------------
# test_flow_reports.py    slack and violations read from flow reports
# ----------------------------------------------------------------------------

import pathlib

import pytest

from acacia.flow_reports import ReportError, antenna_violations, corner_slack, route_drc

CASES = pathlib.Path(__file__).parent / "cases"
SLACK = (CASES / "flow_corner_slack.rpt").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
LOG = (CASES / "flow_route.log").read_text()


def test_slack_by_corner():
    slack = corner_slack(SLACK)
    assert slack[("setup", "slow")] == pytest.approx(-0.125)
    assert slack[("hold", "slow")] == pytest.approx(0.2426)
    assert slack[("setup", "fast")] == pytest.approx(1.2345)
    assert slack[("hold", "fast")] == pytest.approx(0.0732)


def test_slack_order_does_not_matter():
    reversed_text = "\n".join(reversed(SLACK.splitlines()))
    assert corner_slack(reversed_text) == corner_slack(SLACK)


@pytest.mark.parametrize("old, new, message", [
    ("worst hold slack fast 0.0732\n", "", "no hold slack at the fast corner"),
    ("-0.1250", "-0.1250 ns", "unparsed"),
    ("-0.1250", "nan", "unparsed"),
    ("worst hold slack fast 0.0732", "worst hold slack slow 0.0732", "given twice"),
])
def test_garbled_slack_fails(old, new, message):
    with pytest.raises(ReportError, match=message):
        corner_slack(SLACK.replace(old, new))


def test_empty_slack_report_fails():
    with pytest.raises(ReportError):
        corner_slack("")


def test_drc_entries_and_last_count():
    assert route_drc(DRC, LOG) == 2


def test_drc_report_against_log():
    with pytest.raises(ReportError, match="lists 0 violations, the route log 2"):
        route_drc("", LOG)
    with pytest.raises(ReportError, match="no violation count"):
        route_drc(DRC, "")
    clean = LOG.replace("violations = 2.", "violations = 0.")
    assert route_drc("", clean) == 0


def test_antenna_takes_last_check():
    assert antenna_violations(LOG) == 1
    swapped = LOG.replace("Found 3 net", "Found 9 net").replace("Found 1 net", "Found 3 net")
    assert antenna_violations(swapped) == 3


def test_antenna_missing_fails():
    with pytest.raises(ReportError, match="no antenna check"):
        antenna_violations(LOG.replace("ANT-0002", "ANT-9999"))
