"""Residual sense and correction of a pulse on a pre-charged electrode."""

import numpy as np

from . import MeasureError
from .phases import mean_over, windows

LEVEL = 0.9
WINDOW = 0.02
# trip points may sit this far from the window edge before a status counts as wrong
TRIP_TOLERANCE = 0.005
# residual read over the sense window's last microsecond but 0.1 us, status 0.3 us after it
SAMPLE = (1.0e-6, 0.1e-6)
STATUS_DELAY = 0.3e-6
MAX_CORRECTIONS = 4
# a pre-charge must be set before the first phase and be this large to be read
MIN_PRECHARGE = 0.04


def _level(time, y, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.6g} s is outside the data")
    return float(np.interp(at, time, y))


def _expected_status(residual):
    """(hi, lo) a comparator within its tolerance must give, or None near a trip point."""
    if residual > WINDOW + TRIP_TOLERANCE:
        return (1, 0)
    if residual < -WINDOW - TRIP_TOLERANCE:
        return (0, 1)
    if abs(residual) < WINDOW - TRIP_TOLERANCE:
        return (0, 0)
    return None


def senses(data):
    """Each sense as (end time, residual in V, (status_hi, status_lo) after it)."""
    time = data["time"]
    found = []
    for start, end in windows(time, data["sense"], LEVEL):
        if end - start < SAMPLE[0]:
            raise MeasureError(f"sense window at {start:.6g} s lasts only {end - start:.3g} s")
        residual = mean_over(time, data["v_cap"], end - SAMPLE[0], end - SAMPLE[1])
        status = tuple(int(_level(time, data[name], end + STATUS_DELAY) > LEVEL)
                       for name in ("status_hi", "status_lo"))
        found.append((end, residual, status))
    if not found:
        raise MeasureError("no sense window")
    return found


def phases_after(data, after):
    """Polarities ('cath' or 'anod') of the phases that start after a time, in order."""
    time = data["time"]
    starts = [(start, polarity) for polarity in ("cath", "anod")
              for start, _ in windows(time, data[polarity], LEVEL) if start > after]
    return [polarity for _, polarity in sorted(starts)]


def measure(data):
    """Residual after the last sense in mV, corrections made, and status errors.

    The pre-charge is read from the stimulus column, so that a residual of the
    wrong sign at the first sense counts as an error.
    """
    time = data["time"]
    found = senses(data)
    first_phase = min(start for polarity in ("cath", "anod")
                      for start, _ in windows(time, data[polarity], LEVEL))
    precharge = _level(time, data["imposed"], first_phase)
    if abs(precharge) < MIN_PRECHARGE:
        raise MeasureError(f"pre-charge {precharge * 1e3:.3g} mV before the first phase is too small")
    sign = 1 if precharge > 0 else -1

    errors = 0
    first_end, first_residual, first_status = found[0]
    if sign * first_residual < WINDOW + TRIP_TOLERANCE:
        errors += 1
    if first_status != ((1, 0) if sign > 0 else (0, 1)):
        errors += 1
    for _, residual, status in found:
        expected = _expected_status(residual)
        if expected is not None and status != expected:
            errors += 1

    corrections = phases_after(data, first_end)
    if len(corrections) != len(found) - 1 or len(corrections) > MAX_CORRECTIONS:
        errors += 1
    for (_, _, status), polarity in zip(found, corrections):
        wanted = {(1, 0): "cath", (0, 1): "anod"}.get(status)
        if polarity != wanted:
            errors += 1

    last_status = found[-1][2]
    if last_status != (0, 0) and len(corrections) < MAX_CORRECTIONS:
        errors += 1
    return [("residual_mv", found[-1][1] * 1e3),
            ("corrections", float(len(corrections))),
            ("status_errors", float(errors))]
