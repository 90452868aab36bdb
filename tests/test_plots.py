import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "plots.py"
STEP = 1e-6
LOGIC = 1.8
FULL_SCALE = 310e-6


def write(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    lines = ["".join(f" {name:<17}" for name in names)]
    for row in zip(*columns.values()):
        lines.append("".join(f" {value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def phases(time, intervals):
    control = np.zeros_like(time)
    for start, end in intervals:
        control[(time > start) & (time < end)] = LOGIC
    return control


def pulse_files(time, current, rail):
    cath = phases(time, [(10e-6, 60e-6)])
    anod = phases(time, [(70e-6, 120e-6)])
    ie = current * (cath - anod) / LOGIC
    vint = 2.3 + rail * (cath + anod) / LOGIC
    return ie, cath, anod, vint


def make_run(folder, corner="tt"):
    time = np.arange(0, 130e-6 + STEP / 2, STEP)

    # channel
    ie, cath, anod, vint = pulse_files(time, FULL_SCALE, 0.3)
    bench = folder / "channel" / corner
    write(bench / "channel.txt", {"time": time, "ie": ie, "cath": cath, "anod": anod})
    write(bench / "channel_drive.txt", {"time": time, "short": LOGIC - cath - anod,
                                        "d0": cath + anod, "d4": cath + anod, "vint": vint})

    # load
    for load in (0, 1000, 2000, 3500, 5000, 7000):
        ie, cath, anod, vint = pulse_files(time, FULL_SCALE * (1 - load * 1e-6), load * 1e-4)
        write(folder / "load" / corner / f"load_{load}.txt",
              {"time": time, "ie": ie, "vint": vint, "cath": cath, "anod": anod})

    # stability
    frequency = np.logspace(1, 9, 81)
    for load in (0, 7000):
        pole = 100.0 * (1 + load / 7000)
        gain = 1e3 / (1 + 1j * frequency / pole) / (1 + 1j * frequency / 1e7)
        write(folder / "stability" / corner / f"stability_{load}.txt",
              {"frequency": frequency, "lg_db": 20 * np.log10(np.abs(gain)),
               "lg_deg": np.degrees(np.angle(gain))})

    # linearity: the bench's joined per-code currents, each polarity in its own direction
    codes = np.arange(1, 32)
    currents = codes * 10e-6 * (1 + 0.01 * np.sin(codes))
    write(folder / "linearity" / corner / "linearity_codes.txt",
          {"code": codes.astype(float), "cath": currents, "anod": currents * 0.995})

    # standby: asleep, awake for a pulse, asleep again
    sleep = LOGIC - phases(time, [(20e-6, 100e-6)])
    supply = np.where(sleep > 0, 1e-10, 40e-6) + 310e-6 * (cath + anod) / LOGIC
    write(folder / "standby" / corner / "asleep_31" / "standby.txt",
          {"time": time, "isupply": supply, "vint": 2.1 * (1 - sleep / LOGIC), "sleep": sleep})


def plots(*args):
    return subprocess.run([sys.executable, str(SCRIPT)] + [str(arg) for arg in args],
                          capture_output=True, text=True, timeout=120)


def test_every_plot_is_made(tmp_path):
    run = tmp_path / "spec"
    make_run(run)
    out = tmp_path / "plots"
    result = plots(run, out)
    assert result.returncode == 0, result.stderr
    for name in ("channel.png", "load.png", "loop.png", "linearity.png", "standby.png"):
        image = out / name
        assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert image.stat().st_size < 100_000
        assert f"made {image}" in result.stdout


def test_absent_bench_is_skipped(tmp_path):
    run = tmp_path / "spec"
    make_run(run)
    for path in (run / "linearity" / "tt").iterdir():
        path.unlink()
    result = plots(run, tmp_path / "plots")
    assert result.returncode == 0, result.stderr
    assert "skipped linearity.png" in result.stdout
    assert not (tmp_path / "plots" / "linearity.png").exists()


def test_garbled_file_fails(tmp_path):
    run = tmp_path / "spec"
    make_run(run)
    path = run / "stability" / "tt" / "stability_7000.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = plots(run, tmp_path / "plots")
    assert result.returncode != 0
    assert "stability_7000.txt" in result.stderr
    assert "loop.png" in result.stderr


def test_nothing_to_plot_fails(tmp_path):
    run = tmp_path / "spec"
    run.mkdir()
    result = plots(run, tmp_path / "plots")
    assert result.returncode != 0
    assert "skipped channel.png" in result.stdout


def test_linearity_codes_short_fails(tmp_path):
    run = tmp_path / "spec"
    make_run(run)
    path = run / "linearity" / "tt" / "linearity_codes.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    result = plots(run, tmp_path / "plots")
    assert result.returncode != 0
    assert "linearity_codes.txt: codes are not 1 to 31 in order" in result.stderr
    assert "linearity.png" in result.stderr

