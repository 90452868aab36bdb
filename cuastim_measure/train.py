"""Residual electrode voltage over a train of biphasic pulses."""

import csv
import io

import numpy as np

from . import MeasureError
from .phases import windows


def residuals(time, v_cap, short, threshold):
    """Electrode voltage at the end of each short, one value a pulse.

    A pulse ends with SHORT asserted until the next pulse releases it, so each
    value is read where SHORT falls again, and the last one at the end of the
    data, which must find SHORT still asserted. Samples before SHORT is first
    asserted (the sequencer's reset) are left out.
    """
    time = np.asarray(time, dtype=float)
    v_cap = np.asarray(v_cap, dtype=float)
    short = np.asarray(short, dtype=float)
    if not (time.shape == v_cap.shape == short.shape):
        raise MeasureError("time, electrode voltage and SHORT differ in shape")
    asserted = np.flatnonzero(short > threshold)
    if asserted.size == 0:
        raise MeasureError("SHORT is never asserted")
    time, v_cap, short = time[asserted[0]:], v_cap[asserted[0]:], short[asserted[0]:]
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


def worst_mismatch(values_csv, corner="tt", row="phase_mismatch"):
    """The row's mean - 3 sigma or mean + 3 sigma farthest from zero at corner, in percent."""
    found = []
    for entry in csv.DictReader(io.StringIO(values_csv)):
        if entry.get("row") != row or not (entry.get("where") or "").startswith(f"{corner} "):
            continue
        if "3sigma" not in entry["where"]:
            raise MeasureError(f"{row} at {corner} is not a 3 sigma figure: {entry['where']}")
        try:
            found.append(float(entry["value"]))
        except (TypeError, ValueError):
            raise MeasureError(f"{row}: unreadable value {entry.get('value')!r}")
    if not found:
        raise MeasureError(f"no {row} value at {corner}")
    return max(found, key=abs)
