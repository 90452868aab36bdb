"""DAC alone: each code's output current from a staircase of codes 1 to 31, and its linearity."""

import numpy as np

from . import MeasureError, figures
from .channel import THRESHOLD, decode
from .phases import crossings, mean_over

COLUMNS = ["time", "iout", "d0", "d1", "d2", "d3", "d4"]

# each code's current is the mean over this part of its step, from 75 to 99 % of its
# length, which ends short of the next step's edge so that its transient stays out
SETTLED_PART = (0.75, 0.99)

# steps may differ in length by this much, so that a lost or doubled edge is seen
STEP_TOLERANCE = 0.05


def steps(data):
    """(start, end) of each code's step: d0 toggles at every step, and the last ends with the data."""
    time = data["time"]
    edges = sorted(crossings(time, data["d0"], THRESHOLD, rising=True)
                   + crossings(time, data["d0"], THRESHOLD, rising=False))
    if len(edges) != 31:
        raise MeasureError(f"d0 crosses {THRESHOLD} V {len(edges)} times, expected 31 for codes 1 to 31")
    bounds = list(zip(edges, edges[1:] + [float(time[-1])]))
    lengths = np.array([end - start for start, end in bounds])
    typical = float(np.median(lengths))
    if np.any(np.abs(lengths - typical) > STEP_TOLERANCE * typical):
        raise MeasureError(f"steps last from {lengths.min() * 1e6:.4g} to {lengths.max() * 1e6:.4g} us, "
                           "expected one length")
    return bounds


def code_currents(data):
    """Output current of codes 1 to 31, in the order of the steps."""
    time, current = data["time"], data["iout"]
    bounds = steps(data)
    codes = [decode(data, (start + end) / 2) for start, end in bounds]
    if codes != list(range(1, 32)):
        raise MeasureError(f"steps read codes {codes}, expected 1 to 31 in order")
    first, last = SETTLED_PART
    currents = np.array([mean_over(time, current, start + first * (end - start),
                                   start + last * (end - start)) for start, end in bounds])
    if not currents[-1] > 0:
        raise MeasureError(f"code 31 gives {currents[-1]:.6g} A, so the output is not sunk "
                           "current or its sign is wrong")
    return currents


def worst(values):
    """The value of largest magnitude, with its sign."""
    return float(values[np.argmax(np.abs(values))])


def linearity(currents):
    """Worst DNL and worst INL in LSB, each signed, end-point fit over codes 1 to 31."""
    dnl, inl = figures.linearity_profile(currents)
    return worst(dnl), worst(inl)
