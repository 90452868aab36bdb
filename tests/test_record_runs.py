import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("record_runs", ROOT / "tools" / "record_runs.py")
record_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record_runs)


def test_log_copied_with_its_command(tmp_path):
    log = tmp_path / "x_ss_cold.load.log"
    log.write_text("$ signoff sim crossings/channel.toml load --corner x_ss_cold\n"
                   "load x_ss_cold: ierr_pct=-2.1..0.5\n\n"
                   "row current_error, met: -2.1 %\n")
    text = record_runs.record("Crossings", "crossings", [log])
    assert "## x_ss_cold.load" in text
    assert "$ signoff sim crossings/channel.toml load --corner x_ss_cold" in text
    body = text.split("```")[1].splitlines()
    assert body[1:] == ["$ signoff sim crossings/channel.toml load --corner x_ss_cold",
                        "load x_ss_cold: ierr_pct=-2.1..0.5", "row current_error, met: -2.1 %"]


def test_missing_and_empty_logs_are_recorded_as_such(tmp_path):
    empty = tmp_path / "empty.log"
    empty.write_text("$ signoff sim signoff/channel.toml mismatch --corner tt\n")
    text = record_runs.record("Sweep", "sweep", [tmp_path / "missing.log", empty])
    assert text.count("(no figure or row printed; see the log)") == 2
    assert "(no command line in the log)" in text
