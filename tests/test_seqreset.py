import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "cuastim_sequencer.sv"

spec = importlib.util.spec_from_file_location("seqreset", ROOT / "benches" / "seqreset.py")
seqreset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seqreset)


def patched(directory, old, new):
    source = RTL.read_text()
    assert source.count(old) == 1, old
    copy = directory / "cuastim_sequencer.sv"
    copy.write_text(source.replace(old, new))
    return copy


def test_real_rtl_leaves_nothing_unknown(tmp_path):
    output = seqreset.simulate(RTL, tmp_path)
    assert seqreset.unknown_outputs(output) == 0
    for state in ("idle", "release", "lead", "cathodic", "gap", "anodic",
                  "trail", "dead", "shorting", "sense"):
        assert f"reset in {state} with" in output
    assert "reset in dead with short width 0" in output
    assert "reset in sense with short width 0" in output
    # each state of a correction, of both signs
    for state in ("release", "lead", "cathodic", "anodic", "trail", "dead", "shorting", "sense"):
        assert f"reset in fix_{state} with" in output
    assert "reset in fix_dead with short width 0" in output
    # with standby_en high, the lead after the fill
    for state in ("asleep", "wake", "wake_release", "fill"):
        assert f"reset in {state} with" in output
    assert output.count("reset in lead with") == 2
    assert output.index("reset in fill with") < output.rindex("reset in lead with")
    for case in ("power-up", "a reset in the cathodic phase", "a reset in idle"):
        assert f"trigger held through {case}" in output


@pytest.mark.parametrize("flop", ["trigger_meta", "trigger_sync", "trigger_last"])
def test_held_trigger_starting_a_pulse_fails(tmp_path, flop):
    # any synchroniser flop that resets to 0 lets a held trigger look like a rise
    copy = patched(tmp_path, f"{flop} <= 1'b1;", f"{flop} <= 1'b0;")
    output = seqreset.simulate(copy, tmp_path)
    assert "failed: a trigger held high through power-up started a pulse" in output
    with pytest.raises(seqreset.BenchError, match="held high through"):
        seqreset.unknown_outputs(output)


@pytest.mark.parametrize("line", ["dac       <= 5'd0;", "busy      <= 1'b0;",
                                  "sleep     <= 1'b0;", "sense     <= 1'b0;",
                                  "status_hi <= 1'b0;", "status_lo <= 1'b0;",
                                  "shortc    <= 1'b1;"])
def test_unreset_output_is_counted(tmp_path, line):
    # unknown from power-up, and left at its last level by every later reset
    copy = patched(tmp_path, line, "")
    output = seqreset.simulate(copy, tmp_path)
    assert int(seqreset.RESULT.findall(output)[0]) > 0
    with pytest.raises(seqreset.BenchError, match="not at their reset levels"):
        seqreset.unknown_outputs(output)


@pytest.mark.parametrize("old, new", [("status_lo <= 1'b0;", "status_lo <= 1'b1;"),
                                      ("shortc    <= 1'b1;", "shortc    <= 1'b0;")])
def test_wrong_reset_level_fails(tmp_path, old, new):
    copy = patched(tmp_path, old, new)
    output = seqreset.simulate(copy, tmp_path)
    assert "failed: outputs not at their reset levels under reset in fix_sense" in output
    with pytest.raises(seqreset.BenchError, match="not at their reset levels"):
        seqreset.unknown_outputs(output)


def test_synchronous_reset_fails(tmp_path):
    # the outputs hold their pulse levels until the next clock edge
    old = ("    // outputs are decoded from the next state so that every port is a flop\n"
           "    always_ff @(posedge clk or negedge rst_n) begin")
    copy = patched(tmp_path, old, "    always_ff @(posedge clk) begin")
    output = seqreset.simulate(copy, tmp_path)
    assert "failed: outputs not at their reset levels under reset in cathodic" in output
    with pytest.raises(seqreset.BenchError, match="not at their reset levels"):
        seqreset.unknown_outputs(output)


@pytest.mark.parametrize("old, new, state", [
    ("state_next = SHORTING;", "state_next = IDLE;", "shorting"),
    ("state_next  = RELEASE;", "state_next  = IDLE;", "fix_release"),
    ("end else if (status_hi) begin", "end else if (1'b0) begin", "fix_cathodic"),
    ("state_next = FILL;", "state_next = LEAD;", "fill"),
    ("if (start && sleep) begin", "if (1'b0) begin", "wake"),
])
def test_state_not_reached_fails(tmp_path, old, new, state):
    copy = patched(tmp_path, old, new)
    output = seqreset.simulate(copy, tmp_path)
    assert f"failed: state {state} not reached" in output
    with pytest.raises(seqreset.BenchError, match=f"{state} not reached"):
        seqreset.unknown_outputs(output)


def test_missing_count_fails():
    with pytest.raises(seqreset.BenchError, match="one count line"):
        seqreset.unknown_outputs("reset in idle with short width 3\n")
    with pytest.raises(seqreset.BenchError, match="one count line"):
        seqreset.unknown_outputs("unknown_outputs = 0\nunknown_outputs = 0\n")


def test_compile_error_fails(tmp_path):
    copy = patched(tmp_path, "endmodule", "")
    with pytest.raises(seqreset.BenchError, match="iverilog failed"):
        seqreset.simulate(copy, tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(seqreset.BenchError, match="not installed"):
        seqreset.simulate(RTL, tmp_path)
