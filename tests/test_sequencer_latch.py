import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "cuastim_sequencer.sv"
BENCH = ROOT / "tests" / "sequencer" / "tb_latch.sv"
RESULT = re.compile(r"^(PASS|FAIL) pulses (\d+) checks (\d+) errors (\d+)$", re.MULTILINE)

# the bench finishes in about a second and stops itself at 50 ms of simulated time
TIMEOUT_S = 30

def simulate(rtl, directory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed, so the sequencer can't be checked"
    image = directory / "tb_latch.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(BENCH), str(rtl)],
        check=True, capture_output=True, text=True, timeout=TIMEOUT_S)
    try:
        run = subprocess.run(
            ["vvp", "-n", str(image)], cwd=directory,
            capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"vvp did not finish within {TIMEOUT_S} s")
    found = RESULT.findall(run.stdout)
    assert len(found) == 1, f"no result line in the bench output:\n{run.stdout[-2000:]}"
    verdict, pulses, checks, errors = found[0]
    return verdict, int(pulses), int(checks), int(errors), run.stdout


def test_sequencer_passes(tmp_path):
    verdict, pulses, checks, errors, output = simulate(RTL, tmp_path)
    assert errors == 0, output[-2000:]
    assert verdict == "PASS"
    assert pulses > 0
    assert checks > 0


def test_anodic_width_from_pins_is_caught(tmp_path):
    source = RTL.read_text()
    latched = "count_next = anod_held - 8'd1;"
    assert source.count(latched) == 1
    faulty = tmp_path / "cuastim_sequencer.sv"
    faulty.write_text(source.replace(latched, "count_next = width_anod - 8'd1;"))

    verdict, _, checks, errors, _ = simulate(faulty, tmp_path)
    assert verdict == "FAIL"
    assert errors > 0
    assert checks > 0
