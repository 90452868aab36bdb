"""Phase windows from control signals, and averages and integrals over a time window."""

import numpy as np

from . import MeasureError


def _check_trace(time, y):
    time = np.asarray(time, dtype=float)
    y = np.asarray(y)
    if time.ndim != 1 or time.shape != y.shape:
        raise MeasureError("time and signal differ in shape")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    return time, y


def crossings(time, y, level, rising):
    """Interpolated times at which y crosses level upward (rising) or downward."""
    time, y = _check_trace(time, y)
    y = y.astype(float)
    above = y > level
    index = np.flatnonzero(above[1:] != above[:-1]) + 1
    index = index[above[index] == rising]
    t0, t1 = time[index - 1], time[index]
    y0, y1 = y[index - 1], y[index]
    return list(t0 + (level - y0) * (t1 - t0) / (y1 - y0))


def windows(time, control, threshold):
    """Return the (start, end) intervals where control is above threshold."""
    time, control = _check_trace(time, control)
    above = control.astype(float) > threshold
    if above[0]:
        raise MeasureError(f"control is already above {threshold} V at the first sample")
    if above[-1]:
        raise MeasureError(f"control is still above {threshold} V at the end of the data")
    return list(zip(crossings(time, control, threshold, rising=True),
                    crossings(time, control, threshold, rising=False)))


def _segment(time, y, t0, t1):
    time, y = _check_trace(time, y)
    if not t1 > t0:
        raise MeasureError(f"empty window {t0:.6g} s to {t1:.6g} s")
    if t0 < time[0] or t1 > time[-1]:
        raise MeasureError(
            f"window {t0:.6g} s to {t1:.6g} s is not covered by the data "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time > t0) & (time < t1)
    times = np.concatenate(([t0], time[inside], [t1]))
    if np.iscomplexobj(y):
        raise MeasureError("complex signal in a time window")
    ends = np.interp([t0, t1], time, y)
    values = np.concatenate(([ends[0]], y[inside], [ends[1]]))
    return times, values


def integral(time, y, t0, t1):
    """Trapezoidal integral of y from t0 to t1, interpolating at both ends."""
    times, values = _segment(time, y, t0, t1)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def mean_over(time, y, t0, t1):
    """Time average of y from t0 to t1."""
    return integral(time, y, t0, t1) / (t1 - t0)


def values_between(time, y, t0, t1):
    """Samples of y within [t0, t1] with interpolated end points, as (times, values)."""
    return _segment(time, y, t0, t1)
