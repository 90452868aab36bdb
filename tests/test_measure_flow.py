from pathlib import Path

import pytest

from cuastim_measure import MeasureError
from cuastim_measure.flow import corners, drc_count, metric, route_violations, worst_slack

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "flow"
FINISH = (FIXTURES / "6_finish.rpt").read_text()
DRC = (FIXTURES / "5_route_drc.rpt").read_text()
ROUTE = (FIXTURES / "5_2_route.json").read_text()
ROUTE_CLEAN = (FIXTURES / "5_2_route_clean.json").read_text()

SETUP_TITLE = "finish report_checks -path_delay max"
HOLD_TITLE = "finish report_checks -path_delay min"


def swap_paths(report, title):
    """The report with the two paths under title in the other order."""
    start = report.index(title)
    end = report.index("=" * 20, start)
    body = report[start:end]
    first = body.index("Startpoint:")
    second = body.index("Startpoint:", first + 1)
    swapped = body[:first] + body[second:].rstrip("\n") + "\n\n" + body[first:second]
    return report[:start] + swapped + report[end:]


def no_paths(report, title):
    start = report.index(title)
    end = report.index("=" * 20, start)
    return report[:start] + title + "\n" + "-" * 74 + "\nNo paths found.\n\n" + report[end:]


def replace_slack(report, title, old, new):
    start = report.index(title)
    end = report.index("=" * 20, start)
    body = report[start:end]
    assert body.count(old) == 1
    return report[:start] + body.replace(old, new) + report[end:]


# timing

def test_known_slacks():
    assert worst_slack(FINISH, "max") == pytest.approx(796.50)
    assert worst_slack(FINISH, "min") == pytest.approx(0.08)
    assert corners(FINISH) == {"slow", "fast"}


def test_worst_slack_in_either_order():
    for title, delay, worst in ((SETUP_TITLE, "max", 796.50), (HOLD_TITLE, "min", 0.08)):
        swapped = swap_paths(FINISH, title)
        assert swapped != FINISH
        assert worst_slack(swapped, delay) == pytest.approx(worst)


def test_violated_slack_is_worst():
    for order in (FINISH, swap_paths(FINISH, HOLD_TITLE)):
        violated = replace_slack(order, HOLD_TITLE, "198.69   slack (MET)", "-0.12   slack (VIOLATED)")
        assert worst_slack(violated, "min") == pytest.approx(-0.12)


def test_slack_rounded_to_zero_fails():
    report = replace_slack(FINISH, HOLD_TITLE, "0.08   slack (MET)", "-0.00   slack (VIOLATED)")
    with pytest.raises(MeasureError, match="marked VIOLATED"):
        worst_slack(report, "min")


def test_garbled_timing_fails():
    with pytest.raises(MeasureError, match="unparsed slack"):
        worst_slack(replace_slack(FINISH, SETUP_TITLE, "796.50   slack (MET)", "INF   slack (MET)"), "max")
    with pytest.raises(MeasureError, match="corner or its slack"):
        worst_slack(replace_slack(FINISH, SETUP_TITLE, "796.50   slack (MET)", ""), "max")
    with pytest.raises(MeasureError, match="expected one section"):
        worst_slack(FINISH.replace(HOLD_TITLE, "finish report_checks"), "min")
    with pytest.raises(MeasureError, match="no timing paths"):
        worst_slack(no_paths(FINISH, SETUP_TITLE), "max")
    with pytest.raises(MeasureError):
        worst_slack("", "max")


def test_truncated_report_fails():
    cut = FINISH[:FINISH.index("796.50   slack")]
    with pytest.raises(MeasureError):
        worst_slack(cut, "max")


# routing

def test_known_violations():
    assert drc_count(DRC) == 66
    assert route_violations(DRC, ROUTE) == 66


def test_clean_route():
    assert route_violations("", ROUTE_CLEAN) == 0


def test_report_and_metrics_must_agree():
    with pytest.raises(MeasureError, match="lists 0 violations, the metrics count 66"):
        route_violations("", ROUTE)
    with pytest.raises(MeasureError, match="lists 66 violations, the metrics count 0"):
        route_violations(DRC, ROUTE_CLEAN)


def test_garbled_drc_report_fails():
    with pytest.raises(MeasureError, match="unparsed line"):
        drc_count(DRC.replace("violation type: Short", "violation Short", 1))
    with pytest.raises(MeasureError, match="ends inside"):
        drc_count(DRC[:DRC.index("\tbbox")])


def test_missing_metric_fails():
    with pytest.raises(MeasureError, match="no number"):
        metric(ROUTE.replace('"detailedroute__route__drc_errors":', '"other":'),
               "detailedroute__route__drc_errors")
    with pytest.raises(MeasureError, match="not json"):
        metric(ROUTE[:40], "detailedroute__route__drc_errors")
    with pytest.raises(MeasureError, match="no number"):
        metric('{"detailedroute__route__drc_errors": "none"}', "detailedroute__route__drc_errors")
