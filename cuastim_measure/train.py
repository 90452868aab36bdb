"""Residual electrode voltage over a train of biphasic pulses."""

import numpy as np

from . import MeasureError
from .phases import windows


def residuals(time, v_cap, short, threshold):
    """Electrode voltage at the end of each short, one value a pulse.

    A pulse ends with SHORT asserted until the next pulse releases it, so each
    value is read where SHORT falls again, and the last one at the end of the
    data, which must find SHORT still asserted.
    """
    time = np.asarray(time, dtype=float)
    v_cap = np.asarray(v_cap, dtype=float)
    short = np.asarray(short, dtype=float)
    if not (time.shape == v_cap.shape == short.shape):
        raise MeasureError("time, electrode voltage and SHORT differ in shape")
    if not short[0] > threshold:
        raise MeasureError("SHORT is not asserted at the start")
    if not short[-1] > threshold:
        raise MeasureError("SHORT is not asserted at the end, so the last pulse is cut off")

    # released windows are where SHORT is low
    released = windows(time, threshold - short + threshold, threshold)
    if not released:
        raise MeasureError("SHORT never falls, so no pulse ran")
    ends = [start for start, _ in released[1:]] + [time[-1]]
    return np.interp(ends, time, v_cap)


def summary(values):
    values = np.asarray(values, dtype=float)
    if values.size < 10:
        raise MeasureError(f"{values.size} pulses, at least 10 needed for the summary")
    worst = int(np.argmax(np.abs(values)))
    return {
        "pulses": int(values.size),
        "first": float(values[0]),
        "tenth": float(values[9]),
        "last": float(values[-1]),
        "worst": float(values[worst]),
        "worst_pulse": worst + 1,
    }
