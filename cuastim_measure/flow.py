"""Figures of the stock OpenROAD flow, read from its own reports."""

import json
import re

from . import MeasureError

RULE = re.compile(r"^=+$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.MULTILINE)
VIOLATION = re.compile(r"^violation type: \S.*$")
SOURCES = re.compile(r"^\tsrcs:( \S+)*$")
BOX = re.compile(r"^\tbbox = \(.*\) - \(.*\) on Layer \S+$")


def section(report, title):
    """Lines under the banner whose title line is exactly title."""
    lines = report.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == title]
    if len(starts) != 1:
        raise MeasureError(f"expected one section '{title}', found {len(starts)}")

    start = starts[0] + 1
    if start < len(lines) and set(lines[start].strip()) == {"-"}:
        start += 1
    end = start
    while end < len(lines) and not RULE.match(lines[end].strip()):
        end += 1
    return lines[start:end]


def path_slacks(lines):
    """(corner, slack) of each path in a report_checks listing."""
    paths = []
    for line in lines:
        if line.startswith("Startpoint:"):
            paths.append([None, None])
            continue
        if not (line.startswith("Corner:") or "slack" in line):
            continue
        if not paths:
            raise MeasureError(f"line before the first path: {line.strip()}")
        path = paths[-1]

        if line.startswith("Corner:"):
            if path[0] is not None:
                raise MeasureError("path names two corners")
            path[0] = line.split(":", 1)[1].strip()
            continue

        found = SLACK.match(line)
        if not found:
            raise MeasureError(f"unparsed slack line: {line.strip()}")
        if path[1] is not None:
            raise MeasureError("path has two slack lines")
        value, verdict = float(found.group(1)), found.group(2)

        # a miss that rounds to zero prints as -0.00, so the figure can't be trusted
        if (verdict == "VIOLATED") != (value < 0):
            raise MeasureError(f"slack {found.group(1)} is marked {verdict}")
        path[1] = value

    if not paths:
        raise MeasureError("no timing paths")
    if any(None in path for path in paths):
        raise MeasureError("a path lacks its corner or its slack")
    return [tuple(path) for path in paths]


def worst_slack(report, delay, stage="finish"):
    """Least slack in ns over the report's setup (max) or hold (min) paths."""
    if delay not in ("min", "max"):
        raise ValueError(f"delay is min or max, not {delay}")
    paths = path_slacks(section(report, f"{stage} report_checks -path_delay {delay}"))
    return min(slack for _, slack in paths)


def corners(report):
    """Corner names that the report mentions."""
    return set(CORNER.findall(report))


def drc_count(report):
    """Number of violations in a detailed router's DRC report."""
    count = 0
    expected = VIOLATION
    for line in report.splitlines():
        if not line.strip():
            continue
        if not expected.match(line):
            raise MeasureError(f"unparsed line in the DRC report: {line.strip()}")
        if expected is VIOLATION:
            count += 1
            expected = SOURCES
        elif expected is SOURCES:
            expected = BOX
        else:
            expected = VIOLATION
    if expected is not VIOLATION:
        raise MeasureError("DRC report ends inside a violation")
    return count


def metric(text, key):
    """One number from a flow's metrics json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"metrics are not json: {error}") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"no number under {key} in the metrics")
    return value


def route_violations(drc_report, route_metrics):
    """Violations left by the detailed router, agreed by its report and its metrics."""
    listed = drc_count(drc_report)
    counted = metric(route_metrics, "detailedroute__route__drc_errors")
    if counted != listed:
        raise MeasureError(f"DRC report lists {listed} violations, the metrics count {counted}")
    return listed
