import importlib.util
from pathlib import Path

import pytest

from cuastim_measure import MeasureError
from cuastim_measure.flow import (corners, drc_count, metric, route_violations,
                                  unregistered_outputs, worst_slack)

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "flow"
# good, gated, inverted, direct and bus[1:0]
PORTS = (ROOT / "tests" / "cases" / "flow" / "ports.v").read_text()
# the sequencer's routed netlist from a run of the flow bench
FINAL = (FIXTURES / "6_final.v").read_text()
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


# output ports of the routed netlist

def test_ports_walked_through_buffers():
    ports, failing = unregistered_outputs(PORTS, "ports")
    assert ports == 6
    assert failing == [("gated", "sky130_fd_sc_hd__and2_1 _100_"),
                       ("inverted", "sky130_fd_sc_hd__inv_1 _101_"),
                       ("direct", "input port b")]


def test_flop_behind_two_buffers_passes():
    failing = dict(unregistered_outputs(PORTS, "ports")[1])
    assert "good" not in failing
    assert "bus[0]" not in failing and "bus[1]" not in failing


def test_buffer_fed_by_a_gate_counts():
    # good's first buffer fed from the and-gate instead of the flop
    rewired = PORTS.replace("rebuffer1 (.A(\\state[0] ),", "rebuffer1 (.A(_000_),")
    assert rewired != PORTS
    failing = dict(unregistered_outputs(rewired, "ports")[1])
    assert failing["good"] == "sky130_fd_sc_hd__and2_1 _100_"


def test_assign_is_followed():
    assigned = PORTS.replace(" sky130_fd_sc_hd__clkbuf_1 output1 (.A(net1),\n    .X(good));",
                             " assign good = net1;")
    assert assigned != PORTS
    assert "good" not in dict(unregistered_outputs(assigned, "ports")[1])
    constant = PORTS.replace(" sky130_fd_sc_hd__clkbuf_1 output1 (.A(net1),\n    .X(good));",
                             " assign good = 1'b0;")
    assert dict(unregistered_outputs(constant, "ports")[1])["good"] == "a constant or an expression"


def test_latch_is_not_a_flop():
    latched = PORTS.replace("sky130_fd_sc_hd__dfrtp_1 \\state[0]$_DFF_PN0_  (.D(a),\n"
                            "    .Q(\\state[0] ),\n    .RESET_B(rst_n),\n    .CLK(clk));",
                            "sky130_fd_sc_hd__dlxtp_1 \\state[0]$_DLATCH_  (.D(a),\n"
                            "    .Q(\\state[0] ),\n    .GATE(clk));")
    assert latched != PORTS
    assert "good" in dict(unregistered_outputs(latched, "ports")[1])


def test_routed_sequencer():
    ports, failing = unregistered_outputs(FINAL, "cuastim_sequencer")
    assert (ports, failing) == (10, [])


@pytest.mark.parametrize("port, buffer", [("short", "output49"), ("sleep", "output50")])
def test_routed_sequencer_with_a_gate_on_a_port(port, buffer):
    # the port's output buffer fed from a gate's net instead of its flop
    net = buffer.replace("output", "net")
    source = f" sky130_fd_sc_hd__clkdlybuf4s15_1 {buffer} (.A({net}),\n    .X({port}));"
    assert FINAL.count(source) == 1
    rewired = FINAL.replace(source, source.replace(f"(.A({net})", "(.A(_000_)"))
    ports, failing = unregistered_outputs(rewired, "cuastim_sequencer")
    assert ports == 10 and [name for name, _ in failing] == [port]
    assert not failing[0][1].startswith(("sky130_fd_sc_hd__df", "sky130_fd_sc_hd__buf"))


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "no module ports"),
    (lambda text: text.replace("endmodule", ""), "no module ports"),
    (lambda text: text.replace("module ports", "module other"), "no module ports"),
    (lambda text: text.replace(".X(net1));", ".X(net1)"), "unparsed"),
    (lambda text: text.replace(" (.A(net1),\n    .X(good));", " (.A(net1) .X(good));"),
     "unparsed connection"),
    (lambda text: text.replace(".X(net1));", ".X(net9));"), "no driver"),
    (lambda text: text.replace(".X(_000_));", ".X(net1));"), "two drivers"),
    (lambda text: text.replace(".X(good));", ".X(net7));"), "net good .* no driver"),
])
def test_garbled_netlist_fails(change, message):
    garbled = change(PORTS)
    assert garbled != PORTS
    with pytest.raises(MeasureError, match=message):
        unregistered_outputs(garbled, "ports")


def test_netlist_without_outputs_fails():
    with pytest.raises(MeasureError, match="no output ports"):
        unregistered_outputs("module ports (a);\n input a;\nendmodule\n", "ports")


def test_missing_netlist_fails_the_bench(tmp_path, capsys):
    spec = importlib.util.spec_from_file_location("flowbench", ROOT / "benches" / "flow.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    with pytest.raises(SystemExit):
        bench.read(tmp_path / "6_final.v")
    assert "missing" in capsys.readouterr().err
