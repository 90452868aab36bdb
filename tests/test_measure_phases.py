import numpy as np
import pytest

from cuastim_measure import MeasureError
from cuastim_measure.phases import integral, mean_over, windows


def test_windows_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    control = np.array([0.0, 0.0, 1.6, 1.8, 1.8, 0.2, 0.0])
    start, end = windows(time, control, 0.8)[0]
    assert start == pytest.approx(1.5)
    assert end == pytest.approx(4.0 + 1.0 / 1.6)


def test_windows_in_order():
    time = np.arange(12.0)
    control = np.array([0, 2, 2, 0, 0, 0, 2, 0, 0, 2, 2, 0], dtype=float)
    found = windows(time, control, 1.0)
    assert found == [(0.5, 2.5), (5.5, 6.5), (8.5, 10.5)]


def test_no_window():
    assert windows([0.0, 1.0, 2.0], [0.0, 0.1, 0.0], 0.8) == []


def test_open_window_fails():
    with pytest.raises(MeasureError, match="end of the data"):
        windows([0.0, 1.0, 2.0], [0.0, 0.0, 1.8], 0.8)
    with pytest.raises(MeasureError, match="first sample"):
        windows([0.0, 1.0, 2.0], [1.8, 0.0, 0.0], 0.8)


def test_time_must_increase():
    with pytest.raises(MeasureError, match="not increasing"):
        windows([0.0, 2.0, 1.0], [0.0, 0.0, 0.0], 0.8)


def test_mean_and_integral_interpolate_window_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    ramp = np.array([0.0, 1.0, 2.0, 3.0])
    assert integral(time, ramp, 0.5, 2.5) == pytest.approx((2.5**2 - 0.5**2) / 2)
    assert mean_over(time, ramp, 0.5, 2.5) == pytest.approx(1.5)

    step = np.array([0.0, 0.0, 4.0, 4.0])
    assert integral(time, step, 1.5, 3.0) == pytest.approx(0.5 * (2.0 + 4.0) / 2 + 4.0)
    assert integral(time, -step, 1.5, 3.0) == pytest.approx(-5.5)


def test_window_outside_data_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="not covered"):
        mean_over(time, time, -0.1, 1.0)
    with pytest.raises(MeasureError, match="not covered"):
        integral(time, time, 1.0, 2.1)
    with pytest.raises(MeasureError, match="empty window"):
        integral(time, time, 1.0, 1.0)
