import numpy as np
import pytest

from cuastim_measure.__main__ import main
from cuastim_measure.level_shifter import COLUMNS

RISE, FALL, END = 1e-6, 21e-6, 40e-6
EDGE = 1e-9
VDD18, VREST, VHIGH = 1.62, 2.1, 5.5


def ramp(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def steps(initial, changes, level, time):
    """A logic signal from initial (0 or 1) that toggles at each time in changes, with 1 ns edges."""
    points, state = [(0.0, initial * level)], initial
    for at in changes:
        points += [(at - EDGE / 2, state * level), (at + EDGE / 2, (1 - state) * level)]
        state = 1 - state
    return ramp(points, time)


def waveforms(rise_delay=4e-9, fall_delay=9e-9, high=(3e-9, -1e-9), low=(0.5e-9, 0.5e-9)):
    """OUT at V_INT rest follows IN after the given delays; the supply currents (from VHI,
    from VDD18) settle to high and low, after 2 uA for 5 us past each edge."""
    edges = [RISE, FALL]
    outputs = [RISE + rise_delay, FALL + fall_delay]
    grid = [np.linspace(0.0, END, 4001)]
    grid += [np.linspace(at - 20e-9, at + 20e-9, 401) for at in edges + outputs]
    time = np.unique(np.concatenate(grid))
    out = steps(0, outputs, VREST, time)
    settling = ((time > RISE) & (time < RISE + 5e-6)) | ((time > FALL) & (time < FALL + 5e-6))
    data = {
        "time": time,
        "in": steps(0, edges, VDD18, time),
        "out_rest": out,
        "outb_rest": VREST - out,
        "out_high": steps(0, outputs, VHIGH, time),
        "outb_high": VHIGH - steps(0, outputs, VHIGH, time),
        "vdd18": np.full_like(time, VDD18),
        "vrest": np.full_like(time, VREST),
        "vhigh": np.full_like(time, VHIGH),
    }
    for index, supply in enumerate(("ihigh", "i18")):
        level = np.where(time < FALL, high[index], low[index])
        data[supply] = np.where(settling, 2e-6, level)
    return data


def write(directory, data, names=COLUMNS):
    rows = [" " + " ".join(f"{name:<17}" for name in names)]
    rows += [" " + " ".join(f"{value: .10e}" for value in row)
             for row in zip(*(data[name] for name in names))]
    (directory / "level_shifter.txt").write_text("\n".join(rows) + "\n")


def run(capsys, directory):
    code = main(["level_shifter", str(directory)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def measured(tmp_path, capsys, data):
    write(tmp_path, data)
    code, out, err = run(capsys, tmp_path)
    assert code == 0, err
    return figures(out)


def fails(capsys, directory, message):
    code, out, err = run(capsys, directory)
    assert code != 0
    assert out == ""
    assert message in err


def test_known_answer(tmp_path, capsys):
    found = measured(tmp_path, capsys, waveforms())
    assert list(found) == ["delay_ns", "static_na"]
    assert found["delay_ns"] == pytest.approx(9.0, abs=0.01)
    # 3 nA from VHI and 1 nA back into VDD18 count as 4 nA
    assert found["static_na"] == pytest.approx(4.0, abs=1e-3)


def test_larger_delay_in_either_order(tmp_path, capsys):
    found = measured(tmp_path, capsys, waveforms(rise_delay=9e-9, fall_delay=4e-9))
    assert found["delay_ns"] == pytest.approx(9.0, abs=0.01)
    found = measured(tmp_path, capsys, waveforms(rise_delay=12e-9, fall_delay=3e-9))
    assert found["delay_ns"] == pytest.approx(12.0, abs=0.01)


def test_larger_static_current_in_either_order(tmp_path, capsys):
    found = measured(tmp_path, capsys, waveforms(high=(1e-9, 0.0), low=(-2e-9, 5e-9)))
    assert found["static_na"] == pytest.approx(7.0, abs=1e-3)
    found = measured(tmp_path, capsys, waveforms(high=(6e-9, 1e-9), low=(1e-9, -1e-9)))
    assert found["static_na"] == pytest.approx(7.0, abs=1e-3)


def test_inverted_output_fails(tmp_path, capsys):
    data = waveforms()
    data["out_rest"], data["outb_rest"] = data["outb_rest"], data["out_rest"]
    write(tmp_path, data)
    fails(capsys, tmp_path, "OUT crosses half of VHI 1 times after IN's rise, expected once in the same direction")


def test_exchanged_outputs_at_the_supply_fail(tmp_path, capsys):
    data = waveforms()
    data["out_high"], data["outb_high"] = data["outb_high"], data["out_high"]
    write(tmp_path, data)
    fails(capsys, tmp_path, "out_high is not high all through the window with IN high")


def test_output_that_never_falls_fails(tmp_path, capsys):
    data = waveforms()
    data["out_rest"] = np.where(data["time"] > FALL, VREST, data["out_rest"])
    write(tmp_path, data)
    fails(capsys, tmp_path, "OUT crosses half of VHI 0 times after IN's fall")


def test_short_state_fails(tmp_path, capsys):
    data = waveforms()
    keep = data["time"] <= 30e-6
    write(tmp_path, {name: values[keep] for name, values in data.items()})
    fails(capsys, tmp_path, "IN is low from 21.000 us, too short")


def test_missing_column_fails(tmp_path, capsys):
    write(tmp_path, waveforms(), [name for name in COLUMNS if name != "i18"])
    fails(capsys, tmp_path, "level_shifter.txt: no column 'i18'")


def test_garbled_file_fails(tmp_path, capsys):
    write(tmp_path, waveforms())
    path = tmp_path / "level_shifter.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300][:50]
    path.write_text("\n".join(lines) + "\n")
    fails(capsys, tmp_path, "level_shifter.txt:301: 3 cells, the header has 11")


def test_missing_file_fails(tmp_path, capsys):
    fails(capsys, tmp_path, "level_shifter.txt: file not found")
