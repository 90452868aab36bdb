from pathlib import Path

import numpy as np
import pytest

from cuastim_measure import MeasureError
from cuastim_measure.__main__ import main
from cuastim_measure.residual import off_current, trip_points
from cuastim_measure.wrdata import read

# trips at +18 and -23 mV, each output 0.5 us behind CH on the 2 mV/us ramp;
# 3 nA from VDDH and 1.5 nA back into VDD18 after EN falls at 90 us
CASE = Path(__file__).parent / "cases" / "residual"
COLUMNS = ["time", "ch", "en", "hi", "lo", "ivddh", "ivdd18"]


def case():
    return read(CASE / "residual.txt", COLUMNS)


def write(directory, data, names=COLUMNS):
    rows = [" " + " ".join(f"{name:<17}" for name in names)]
    rows += [" " + " ".join(f"{value: .10e}" for value in row)
             for row in zip(*(data[name] for name in names))]
    (directory / "residual.txt").write_text("\n".join(rows) + "\n")


def run(capsys, directory):
    code = main(["residual", str(directory)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def fails(capsys, directory, message):
    code, out, err = run(capsys, directory)
    assert code != 0
    assert out == ""
    assert message in err


def test_known_answer(capsys):
    code, out, err = run(capsys, CASE)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["trip_hi_mv", "trip_lo_mv", "off_na"]
    assert found["trip_hi_mv"] == pytest.approx(18.0, abs=0.01)
    assert found["trip_lo_mv"] == pytest.approx(-23.0, abs=0.01)
    assert found["off_na"] == pytest.approx(4.5, abs=0.01)


def test_each_direction_carries_the_delay():
    trips = trip_points(case())
    assert trips["hi"] == pytest.approx((0.019, 0.017), abs=1e-5)
    assert trips["lo"] == pytest.approx((-0.022, -0.024), abs=1e-5)


def test_off_current_skips_the_fall():
    # 1 uA flows for 5 us after EN falls, outside the window
    assert off_current(case()) == pytest.approx(4.5e-9, rel=1e-3)


def test_scaled_ramp(tmp_path, capsys):
    data = case()
    data["ch"] = 2 * data["ch"]
    write(tmp_path, data)
    code, out, err = run(capsys, tmp_path)
    assert code == 0, err
    found = figures(out)
    assert found["trip_hi_mv"] == pytest.approx(36.0, abs=0.01)
    assert found["trip_lo_mv"] == pytest.approx(-46.0, abs=0.01)


def test_outputs_exchanged_fail(tmp_path, capsys):
    data = case()
    data["hi"], data["lo"] = data["lo"], data["hi"]
    write(tmp_path, data)
    fails(capsys, tmp_path, "HI is high with CH at -40.0 mV at the bottom of the ramp")


def test_inverted_ramp_fails(tmp_path, capsys):
    data = case()
    data["ch"] = -data["ch"]
    write(tmp_path, data)
    fails(capsys, tmp_path, "CH peaks at an end")


def test_second_edge_fails(tmp_path, capsys):
    data = case()
    glitch = (data["time"] > 20e-6) & (data["time"] < 21e-6)
    data["hi"] = np.where(glitch, 1.8, data["hi"])
    write(tmp_path, data)
    fails(capsys, tmp_path, "HI crosses 3 times while CH ramps up")


def test_output_high_with_enable_low_fails(tmp_path, capsys):
    data = case()
    data["lo"] = np.where(data["time"] > 105e-6, 1.8, data["lo"])
    write(tmp_path, data)
    fails(capsys, tmp_path, "LO is high with EN low")


def test_enable_never_falls_fails(tmp_path, capsys):
    data = case()
    data["en"] = np.full_like(data["en"], 1.8)
    write(tmp_path, data)
    fails(capsys, tmp_path, "EN falls 0 times")


def test_short_off_section_fails(tmp_path, capsys):
    data = case()
    keep = data["time"] <= 97e-6
    write(tmp_path, {name: values[keep] for name, values in data.items()})
    fails(capsys, tmp_path, "end too early")


def test_missing_column_fails(tmp_path, capsys):
    write(tmp_path, case(), [name for name in COLUMNS if name != "ivdd18"])
    fails(capsys, tmp_path, "no column 'ivdd18'")


def test_garbled_file_fails(tmp_path, capsys):
    lines = (CASE / "residual.txt").read_text().splitlines()
    lines[200] = lines[200][:40]
    (tmp_path / "residual.txt").write_text("\n".join(lines) + "\n")
    fails(capsys, tmp_path, "cells, the header has 7")


def test_missing_file_fails(tmp_path, capsys):
    fails(capsys, tmp_path, "residual.txt: file not found")
