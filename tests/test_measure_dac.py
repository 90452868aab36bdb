import numpy as np
import pytest

from cuastim_measure.__main__ import main

COLUMNS = ["time", "iout", "d0", "d1", "d2", "d3", "d4"]
HOLD = 20e-6
EDGE = 5e-9
OFFSET = 0.5e-6
LSB = 0.9e-6


def staircase(deviations=None, settle=3e-6, stop=31):
    """Codes 1 to stop, each held for HOLD, as the bench writes them.

    deviations: {code: offset in LSB}. Each step starts with an error of settle
    that decays with 1 us, so a window at the start of a step reads high.
    """
    deviations = deviations or {}
    hold_ns, edge_ns = round(HOLD * 1e9), round(EDGE * 1e9)
    time_ns = np.unique(np.concatenate([np.arange(0, stop * hold_ns + 1, 100),
                                        np.arange(stop) * hold_ns + edge_ns]))
    step = np.minimum(time_ns // hold_ns, stop - 1)
    codes = step + 1
    time, start = time_ns * 1e-9, step * HOLD
    current = OFFSET + LSB * (codes + np.array([deviations.get(code, 0.0) for code in codes]))
    current += settle * np.exp(-(time - start) / 1e-6)
    data = {"time": time, "iout": current}
    ramp = np.clip((time - start) / EDGE, 0, 1)
    for bit in range(5):
        now = (codes >> bit) & 1
        before = ((codes - 1) >> bit) & 1
        data[f"d{bit}"] = 1.8 * (before + (now - before) * ramp)
    return data


def write(directory, data, names=COLUMNS):
    rows = [" " + " ".join(f"{name:<17}" for name in names)]
    rows += [" " + " ".join(f"{value: .10e}" for value in row)
             for row in zip(*(data[name] for name in names))]
    (directory / "dac.txt").write_text("\n".join(rows) + "\n")


def run(capsys, directory):
    code = main(["dac", str(directory)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def measure(tmp_path, capsys, data):
    write(tmp_path, data)
    code, out, err = run(capsys, tmp_path)
    assert code == 0, err
    return figures(out)


def fails(capsys, directory, message):
    code, out, err = run(capsys, directory)
    assert code != 0
    assert out == ""
    assert str(directory / "dac.txt") in err
    assert message in err


def test_known_answer(tmp_path, capsys):
    found = measure(tmp_path, capsys, staircase({9: -0.05, 10: 0.3, 20: -0.2}))
    assert list(found) == ["inl_lsb", "dnl_lsb"]
    assert found["inl_lsb"] == pytest.approx(0.3, abs=1e-4)
    assert found["dnl_lsb"] == pytest.approx(0.35, abs=1e-4)


def test_straight_staircase_reads_zero(tmp_path, capsys):
    found = measure(tmp_path, capsys, staircase())
    assert found["inl_lsb"] == pytest.approx(0.0, abs=1e-5)
    assert found["dnl_lsb"] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("deviations, inl", [
    ({10: 0.3, 20: -0.2}, 0.3),
    ({10: -0.3, 20: 0.2}, -0.3),
    ({10: 0.2, 20: -0.3}, -0.3),
    ({10: -0.2, 20: 0.3}, 0.3),
])
def test_worst_of_either_sign_in_either_order(tmp_path, capsys, deviations, inl):
    assert measure(tmp_path, capsys, staircase(deviations))["inl_lsb"] == pytest.approx(inl, abs=1e-4)


def test_settling_at_the_start_of_a_step_is_left_out(tmp_path, capsys):
    # a window at the start of each step would read code 1 and code 31 alike 3 uA high,
    # and every other code too, so only the end of the step gives 0.3
    found = measure(tmp_path, capsys, staircase({10: 0.3}, settle=30e-6))
    assert found["inl_lsb"] == pytest.approx(0.3, abs=1e-4)


def test_current_of_the_wrong_sign_fails(tmp_path, capsys):
    data = staircase()
    data["iout"] = -data["iout"]
    write(tmp_path, data)
    fails(capsys, tmp_path, "sign is wrong")


def test_bits_in_the_wrong_order_fail(tmp_path, capsys):
    data = staircase()
    data["d1"], data["d2"] = data["d2"], data["d1"]
    write(tmp_path, data)
    fails(capsys, tmp_path, "expected 1 to 31 in order")


def test_short_run_fails(tmp_path, capsys):
    write(tmp_path, staircase(stop=20))
    fails(capsys, tmp_path, "expected 31")


def test_missing_column_fails(tmp_path, capsys):
    write(tmp_path, staircase(), COLUMNS[:-1])
    fails(capsys, tmp_path, "'d4'")


def test_missing_file_fails(tmp_path, capsys):
    fails(capsys, tmp_path, "file not found")


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "dac.txt").write_text(" time iout d0 d1 d2 d3 d4\n 0 1e-6 0 0 x 0 0\n")
    fails(capsys, tmp_path, "non-numeric")
