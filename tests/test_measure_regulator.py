import numpy as np
import pytest

from cuastim_measure import MeasureError, regulator
from cuastim_measure.__main__ import main

STEP = 20e-9
RAMP = (1e-6, 11e-6)


def run(rest=2.1, vref=1.2, tau=1e-6, end=40e-6, vdd=5.0):
    """VDDH ramps from 1 to 11 us; V_INT rises from 0 towards rest with time constant tau."""
    time = np.arange(0.0, end + STEP / 2, STEP)
    vddh = vdd * np.clip((time - RAMP[0]) / (RAMP[1] - RAMP[0]), 0.0, 1.0)
    vint = np.where(time > RAMP[1], rest * (1.0 - np.exp(-(time - RAMP[1]) / tau)), 0.0)
    return {"time": time, "vint": vint, "vref": np.full_like(time, vref), "vddh": vddh}


def write(path, data):
    names = ["time", "vint", "vref", "vddh"]
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in zip(*(data[n] for n in names))]
    path.write_text("\n".join(lines) + "\n")


def test_high_rest_reads_positive():
    error, settle = regulator.rest(run(rest=2.1 * 1.01))
    assert error == pytest.approx(1.0, abs=1e-3)
    # 0.5 % of the rest value is reached 1 us x ln(200) after the ramp
    assert settle == pytest.approx(1e-6 * np.log(200), abs=2 * STEP)


def test_low_rest_reads_negative():
    error, _ = regulator.rest(run(rest=2.1 * 0.985))
    assert error == pytest.approx(-1.5, abs=1e-3)


def test_reference_comes_from_the_run():
    error, _ = regulator.rest(run(rest=1.1 * 1.75, vref=1.1))
    assert error == pytest.approx(0.0, abs=1e-3)


def test_slow_settling_fails():
    with pytest.raises(MeasureError, match="has not settled"):
        regulator.rest(run(tau=20e-6))


def test_run_without_ramp_fails():
    data = run()
    data["vddh"] = np.full_like(data["time"], 5.0)
    with pytest.raises(MeasureError, match="no supply ramp"):
        regulator.rest(data)


def test_command_prints_the_error(tmp_path, capsys):
    write(tmp_path / "regulator.txt", run(rest=2.1 * 0.99))
    assert main(["regulator", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["vint_err_pct"]) == pytest.approx(-1.0, abs=1e-3)


def test_missing_file_fails(tmp_path, capsys):
    assert main(["regulator", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert str(tmp_path / "regulator.txt") in captured.err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "regulator.txt"
    write(path, run())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert main(["regulator", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert str(path) in captured.err


def test_missing_column_fails(tmp_path, capsys):
    path = tmp_path / "regulator.txt"
    write(path, run())
    text = path.read_text().replace("vref", "vfb ", 1)
    path.write_text(text)
    assert main(["regulator", str(tmp_path)]) != 0
    assert "no column 'vref'" in capsys.readouterr().err
