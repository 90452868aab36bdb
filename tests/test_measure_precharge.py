import numpy as np
import pytest

from cuastim_measure import MeasureError, precharge
from cuastim_measure.__main__ import main

STEP = 0.05e-6


def square(time, start_us, end_us, level=1.8):
    us = time * 1e6
    return np.where((us >= start_us) & (us < end_us), level, 0.0)


def run(precharge_mv=60.0, senses_mv=(57.0, 25.0, -7.0), polarities=("cath", "cath"),
        statuses=None, swap_status=False):
    """A pulse at 10 us, a sense at 130 us and one correction and sense every 40 us after.

    The residual holds each sense's value from the end of the phase before it.
    """
    time = np.arange(0.0, 260e-6 + STEP / 2, STEP)
    imposed = np.where(time >= 1e-6, precharge_mv * 1e-3, 0.0)
    data = {"time": time, "imposed": imposed, "v_cap": np.full_like(time, precharge_mv * 1e-3),
            "cath": square(time, 10, 60), "anod": square(time, 70, 120),
            "sense": np.zeros_like(time), "status_hi": np.zeros_like(time),
            "status_lo": np.zeros_like(time)}
    if statuses is None:
        statuses = [(int(v > 20), int(v < -20)) for v in senses_mv]
    for index, (residual, status) in enumerate(zip(senses_mv, statuses)):
        sense_start = 128 + 40 * index
        data["v_cap"] = np.where(time * 1e6 >= sense_start - 8, residual * 1e-3, data["v_cap"])
        data["sense"] += square(time, sense_start, sense_start + 2)
        hi, lo = status[::-1] if swap_status else status
        later = time * 1e6 >= sense_start + 2
        data["status_hi"] = np.where(later, 1.8 * hi, data["status_hi"])
        data["status_lo"] = np.where(later, 1.8 * lo, data["status_lo"])
    for index, polarity in enumerate(polarities):
        start = 130 + 40 * index + 6
        data[polarity] = data[polarity] + square(time, start, start + 20)
    return data


def figures(data):
    return dict(precharge.measure(data))


def test_positive_precharge_two_corrections():
    result = figures(run())
    assert result["residual_mv"] == pytest.approx(-7.0, abs=0.01)
    assert result["corrections"] == 2
    assert result["status_errors"] == 0


def test_negative_precharge_anodic_corrections():
    result = figures(run(-60.0, (-57.0, -25.0, 7.0), ("anod", "anod")))
    assert result["residual_mv"] == pytest.approx(7.0, abs=0.01)
    assert result["corrections"] == 2
    assert result["status_errors"] == 0


def test_correction_of_the_wrong_sign_counts():
    assert figures(run(polarities=("anod", "anod")))["status_errors"] >= 2


def test_swapped_status_counts():
    assert figures(run(swap_status=True))["status_errors"] >= 2


def test_first_residual_against_the_precharge_counts():
    result = figures(run(60.0, (-57.0, -25.0, 7.0), ("anod", "anod")))
    assert result["status_errors"] >= 1


def test_stopping_outside_the_window_counts():
    result = figures(run(senses_mv=(57.0, 25.0), polarities=("cath",)))
    assert result["residual_mv"] == pytest.approx(25.0, abs=0.01)
    assert result["status_errors"] == 1


def test_status_near_a_trip_point_is_not_judged():
    # 22 mV lies within the trip tolerance, so either reading stands
    read_high = figures(run(senses_mv=(57.0, 22.0, -7.0)))
    assert (read_high["corrections"], read_high["status_errors"]) == (2, 0)
    read_low = figures(run(senses_mv=(57.0, 22.0), polarities=("cath",),
                           statuses=[(1, 0), (0, 0)]))
    assert (read_low["corrections"], read_low["status_errors"]) == (1, 0)


def test_no_sense_fails():
    data = run()
    data["sense"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        precharge.measure(data)


def test_missing_precharge_fails():
    data = run()
    data["imposed"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        precharge.measure(data)


def test_missing_file_fails(tmp_path):
    assert main(["precharge", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "precharge.txt").write_text("time v_cap imposed\n0 1 x\n")
    assert main(["precharge", str(tmp_path)]) == 1
