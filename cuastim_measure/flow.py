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


# output ports of the routed netlist

# non-inverting buffers and hold delay cells
BUFFER = re.compile(r"^sky130_fd_sc_hd__(buf|bufbuf|clkbuf|clkdlybuf4s\d+|dlygate4sd\d|"
                    r"dlymetal6s\d+s|lpflow_clkbufkapwr)_\d+$")
# edge-triggered flip-flops, not latches
FLOP = re.compile(r"^sky130_fd_sc_hd__s?e?df[a-z]+_\d+$")
# output pins of the library
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "SUM", "COUT", "COUT_N", "GCLK", "HI", "LO"}

NAME = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(rf"^({NAME})\s*(\[\s*\d+\s*\])?$")
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?"
                         rf"({NAME}(?:\s*,\s*{NAME})*)$")
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$")
INSTANCE = re.compile(rf"^({NAME})\s+({NAME})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"^\.({NAME})\s*\(([^()]*)\)$")
CONSTANT = re.compile(r"^\d*'[bdhoBDHO][0-9a-fA-FxzXZ_]+$")
MODULE = re.compile(rf"\bmodule\s+({NAME})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)


def _name(text):
    """Net name without its escape or spaces, None for anything else."""
    found = NET.match(text.strip())
    if not found:
        return None
    name = found.group(1)
    if name.startswith("\\"):
        name = name[1:]
    return name + ("" if found.group(2) is None else re.sub(r"\s", "", found.group(2)))


def _statements(body):
    body = re.sub(r"/\*.*?\*/", " ", body, flags=re.S)
    body = re.sub(r"//[^\n]*", " ", body)
    return [" ".join(statement.split()) for statement in body.split(";") if statement.strip()]


def read_netlist(text, top):
    """Output port bits, net drivers and input port bits of module top.

    A driver is (cell, instance, pin, {pin: net}) for a cell output and
    ("assign", None, None, source) for an assign.
    """
    modules = {found.group(1).lstrip("\\"): found.group(3) for found in MODULE.finditer(text)}
    if top not in modules:
        raise MeasureError(f"the netlist has no module {top}")
    outputs, inputs, drivers = [], set(), {}

    def drive(net, driver):
        if net in drivers or net in inputs:
            raise MeasureError(f"net {net} has two drivers")
        drivers[net] = driver

    for statement in _statements(modules[top]):
        declared = DECLARATION.match(statement)
        if declared:
            kind, high, low = declared.group(1), declared.group(2), declared.group(3)
            for name in re.split(r"\s*,\s*", declared.group(4)):
                name = _name(name)
                bits = ([name] if high is None else
                        [f"{name}[{bit}]" for bit in range(min(int(high), int(low)),
                                                           max(int(high), int(low)) + 1)])
                if kind == "output":
                    outputs += bits
                elif kind in ("input", "inout"):
                    inputs.update(bits)
            continue
        assigned = ASSIGN.match(statement)
        if assigned:
            target = _name(assigned.group(1))
            if target is None:
                raise MeasureError(f"unparsed assign in the netlist: {statement[:80]}")
            drive(target, ("assign", None, None, _name(assigned.group(2))))
            continue
        instance = INSTANCE.match(statement)
        if not instance:
            raise MeasureError(f"unparsed statement in the netlist: {statement[:80]}")
        cell, name = instance.group(1), instance.group(2).lstrip("\\")
        pins = {}
        for connection in re.split(r",\s*(?=\.)", instance.group(3).strip()):
            if not connection:
                continue
            found = CONNECTION.match(connection.strip())
            if not found:
                raise MeasureError(f"unparsed connection of {name}: {connection.strip()[:80]}")
            pin, net = found.group(1), found.group(2).strip()
            if net and _name(net) is None and not CONSTANT.match(net):
                raise MeasureError(f"unparsed net on {name}.{pin}: {net[:80]}")
            pins[pin] = _name(net) if net else None
        for pin, net in pins.items():
            if pin in OUTPUT_PINS and net is not None:
                drive(net, (cell, name, pin, pins))
    if not outputs:
        raise MeasureError(f"module {top} has no output ports")
    return outputs, drivers, inputs


def unregistered_outputs(text, top):
    """Output bits of module top whose first cell behind buffers is not a flip-flop.

    Returns the number of output bits and a (port, driver) pair for each that fails.
    """
    outputs, drivers, inputs = read_netlist(text, top)
    failing = []
    for port in outputs:
        net, seen = port, set()
        while True:
            if net is None:
                failing.append((port, "a constant or an expression"))
                break
            if net in seen:
                raise MeasureError(f"output {port} is driven through a loop at {net}")
            seen.add(net)
            if net in inputs:
                failing.append((port, f"input port {net}"))
                break
            if net not in drivers:
                raise MeasureError(f"net {net} behind output {port} has no driver")
            cell, instance, pin, pins = drivers[net]
            if cell == "assign":
                net = pins
            elif BUFFER.match(cell) and pin == "X":
                if "A" not in pins:
                    raise MeasureError(f"buffer {instance} has no input A")
                net = pins["A"]
            else:
                if not (FLOP.match(cell) and pin in ("Q", "Q_N")):
                    failing.append((port, f"{cell} {instance}"))
                break
    return len(outputs), failing
