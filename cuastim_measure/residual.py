"""Residual-voltage comparator: trip points on a ramp of CH, and supply current with EN low."""

import numpy as np

from . import MeasureError
from .channel import THRESHOLD
from .phases import crossings, mean_over

# supply current is averaged over the last OFF_WINDOW of the run, which must
# begin at least OFF_SETTLE after EN falls
OFF_WINDOW = 10e-6
OFF_SETTLE = 5e-6

# each output's state (high?) with CH at the bottom and at the top of the ramp
STATES = {"hi": (False, True), "lo": (True, False)}


def enable_fall(time, en):
    """Time at which EN falls, from high at the first sample to low until the end."""
    if not en[0] > THRESHOLD:
        raise MeasureError("EN is not high at the first sample")
    falls = crossings(time, en, THRESHOLD, rising=False)
    rises = crossings(time, en, THRESHOLD, rising=True)
    if len(falls) != 1 or rises:
        raise MeasureError(f"EN falls {len(falls)} times and rises {len(rises)} times, "
                           "expected one fall and no rise")
    return falls[0]


def ramp_peak(time, ch, end):
    """Middle of the span where CH holds its maximum before end."""
    inside = time < end
    top = np.max(ch[inside])
    held = np.flatnonzero(inside & (ch >= top - 1e-9))
    if held[0] == 0 or not np.any(inside & (time > time[held[-1]])):
        raise MeasureError("CH peaks at an end of the enabled span, so it does not ramp up and down")
    return 0.5 * (time[held[0]] + time[held[-1]])


def _edge(time, ch, output, start, end, rising, name, direction):
    """CH at the one crossing of output in its expected direction between start and end."""
    inside = (time >= start) & (time <= end)
    span_time, span = time[inside], output[inside]
    found = crossings(span_time, span, THRESHOLD, rising=rising)
    other = crossings(span_time, span, THRESHOLD, rising=not rising)
    if len(found) != 1 or other:
        expected = "rising" if rising else "falling"
        raise MeasureError(
            f"{name.upper()} crosses {len(found) + len(other)} times while CH ramps {direction}, "
            f"expected one {expected} edge")
    return float(np.interp(found[0], time, ch))


def trip_points(data):
    """{output: (trip on the way up, trip on the way down)} in volts, for hi and lo."""
    time, ch = data["time"], data["ch"]
    fall = enable_fall(time, data["en"])
    peak = ramp_peak(time, ch, fall)

    # states with CH at the bottom and at the top
    points = {"bottom": 0, "top": int(np.argmin(np.abs(time - peak)))}
    for name, states in STATES.items():
        for (where, index), high in zip(points.items(), states):
            if (data[name][index] > THRESHOLD) != high:
                state = "low" if high else "high"
                raise MeasureError(f"{name.upper()} is {state} with CH at {ch[index] * 1e3:+.1f} mV "
                                   f"at the {where} of the ramp")

    trips = {}
    for name, (_, top_high) in STATES.items():
        trips[name] = (_edge(time, ch, data[name], time[0], peak, top_high, name, "up"),
                       _edge(time, ch, data[name], peak, fall, not top_high, name, "down"))
    return trips


def off_current(data):
    """Mean current drawn from VDDH plus that from VDD18 over the last OFF_WINDOW, in amperes.

    HI and LO must both be low all through the window.
    """
    time = data["time"]
    fall = enable_fall(time, data["en"])
    end = float(time[-1])
    start = end - OFF_WINDOW
    if start < fall + OFF_SETTLE:
        raise MeasureError(
            f"EN falls at {fall * 1e6:.3f} us, so the data end too early for a "
            f"{OFF_WINDOW * 1e6:g} us window {OFF_SETTLE * 1e6:g} us after it")
    window = time >= start
    for name in ("hi", "lo"):
        if np.max(data[name][window]) > THRESHOLD:
            raise MeasureError(f"{name.upper()} is high with EN low")
    return sum(abs(mean_over(time, data[supply], start, end)) for supply in ("ivddh", "ivdd18"))
