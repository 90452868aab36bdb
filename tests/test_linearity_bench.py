import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cuastim_measure import figures
from cuastim_measure.wrdata import read

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("linearity", ROOT / "benches/linearity.py")
linearity = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(linearity)
FAKE = ROOT / "tests" / "cases" / "linearity" / "fake_ngspice.py"


def test_groups_cover_every_code_once_in_order():
    codes = [code for first, last in linearity.GROUPS for code in range(first, last + 1)]
    assert codes == list(range(1, 32))
    assert 1 <= linearity.JOBS <= 4


def test_groups_are_short():
    # no run longer than nine slots, the lead-in counted
    assert max(len(linearity.slot_codes(*group)) for group in linearity.GROUPS) <= 9


@pytest.mark.parametrize("group", [(1, 8), (9, 16), (25, 31)])
def test_deck_holds_lead_in_then_group(group):
    text = linearity.deck(*group, "header.spice", "cells.spice")
    codes = linearity.slot_codes(*group)
    assert codes == ([group[0] - 1] if group[0] > 1 else []) + list(range(group[0], group[1] + 1))
    assert f"* code bits, slot by slot: {' '.join(map(str, codes))}" in text
    assert f"tran {linearity.TSTEP} {len(codes) * 111 + 1}u" in text
    assert f"wrdata linearity_{group[0]:02d}_{group[1]:02d}.txt ie cath anod d0 d1 d2 d3 d4" in text
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert "set num_threads=1" in text

    # each bit is high from 3 us to 109 us of the slots whose code holds it
    for bit in range(5):
        source = re.search(rf"^vd{bit} .*?^\+ \)$", text, re.MULTILINE | re.DOTALL).group(0)
        rises = [float(value) for value in re.findall(r"(\d+)u 0 \d+\.005u \{vdd18\}", source)]
        expected = [slot * 111 + 3 for slot, code in enumerate(codes) if code >> bit & 1]
        assert rises == expected


def test_single_group_deck_is_the_one_long_run():
    # one group of every code: the slots of the one long run, ending at 3442 us
    text = linearity.deck(1, 31, "header.spice", "cells.spice")
    assert f"tran {linearity.TSTEP} 3442u" in text
    assert "lead-in" not in text.splitlines()[0]
    assert "pulse({vdd18} 0 2u {edge} {edge} {108u-edge} {period})" in text
    assert "pulse(0 {vdd18} 7u {edge} {edge} {wphase-edge} {period})" in text
    assert "pulse(0 {vdd18} 58u {edge} {edge} {wphase-edge} {period})" in text
    assert "+ 3333u 0 3333.005u {vdd18} 3439u {vdd18} 3439.005u 0" in text


def run_bench(tmp_path, fake="", sleep=0.0):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    ngspice = bin_dir / "ngspice"
    ngspice.write_text(f"#!{sys.executable}\n" + FAKE.read_text())
    ngspice.chmod(0o755)
    directory = tmp_path / "run"
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    env = dict(os.environ,
               PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}",
               SIGNOFF_DIR=str(directory),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               FAKE_NGSPICE=fake,
               FAKE_NGSPICE_SLEEP=str(sleep),
               FAKE_NGSPICE_TIMES=str(tmp_path / "times.txt"))
    result = subprocess.run([sys.executable, str(ROOT / "benches/linearity.py")], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=300)
    return result, directory


def figure_lines(out):
    return [(name, float(value)) for name, value in
            (line.split(" = ") for line in out.splitlines())]


def test_bench_joins_its_groups(tmp_path):
    result, directory = run_bench(tmp_path, sleep=1.0)
    assert result.returncode == 0, result.stderr
    codes = np.arange(1, 32)
    bowed = codes + 0.001 * (codes - 1) * (31 - codes)
    dnl, inl = figures.linearity(bowed)
    assert figure_lines(result.stdout) == [
        ("dnl_lsb", pytest.approx(dnl, abs=1e-4)), ("inl_lsb", pytest.approx(inl, abs=1e-4)),
        ("dnl_lsb", pytest.approx(dnl, abs=1e-4)), ("inl_lsb", pytest.approx(inl, abs=1e-4))]
    for first, last in linearity.GROUPS:
        name = f"linearity_{first:02d}_{last:02d}"
        assert f"linearity: {name} ran" in result.stderr
        assert (directory / f"{name}.sp").is_file()
    table = read(directory / "linearity_codes.txt", ["code", "cath", "anod"])
    assert table["cath"] / 10e-6 == pytest.approx(bowed, rel=1e-4)

    # the groups ran side by side, never more than JOBS at once
    running, most = 0, 0
    events = sorted((float(when), kind) for kind, when in
                    (line.split() for line in (tmp_path / "times.txt").read_text().splitlines()))
    for _, kind in events:
        running += 1 if kind == "start" else -1
        most = max(most, running)
    assert len(events) == 2 * len(linearity.GROUPS)
    assert 2 <= most <= linearity.JOBS


@pytest.mark.parametrize("fake, message", [
    ("fail=linearity_09_16", "ngspice on"),
    ("silent=linearity_25_31", "wrote no linearity_25_31.txt"),
    ("garbage=linearity_17_24", "linearity_17_24.txt"),
])
def test_bench_fails_with_a_broken_group(tmp_path, fake, message):
    result, directory = run_bench(tmp_path, fake=fake)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert not (directory / "linearity_codes.txt").exists()
