"""Level shifter: delay from IN to OUT at V_INT rest, and static supply current in each input state."""

import numpy as np

from . import MeasureError
from .phases import crossings, mean_over

# the supply current of each input state is averaged over STATIC_WINDOW, ending STATIC_GUARD
# before the next edge of IN (or at the end) and beginning at least STATIC_SETTLE after the edge
STATIC_WINDOW = 5e-6
STATIC_SETTLE = 10e-6
STATIC_GUARD = 1e-6

COLUMNS = ["time", "in", "out_rest", "outb_rest", "out_high", "outb_high",
           "vdd18", "vrest", "vhigh", "ihigh", "i18"]


def half(data, supply):
    """Half of a supply column, which must hold one level."""
    level = float(np.median(data[supply]))
    if not level > 0 or np.ptp(data[supply]) > 1e-3 * level:
        raise MeasureError(f"{supply} is not one positive level")
    return level / 2


def input_edges(data):
    """Times of IN's one rise and one fall, in that order."""
    time, signal = data["time"], data["in"]
    level = half(data, "vdd18")
    if signal[0] > level:
        raise MeasureError("IN is high at the first sample")
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"IN rises {len(rises)} times and falls {len(falls)} times, "
                           "expected one rise and then one fall")
    return rises[0], falls[0]


def delays(data):
    """(delay of OUT's rise, delay of its fall) at V_INT rest, in seconds."""
    time = data["time"]
    rise, fall = input_edges(data)
    level = half(data, "vrest")
    found = []
    for start, end, rising in ((rise, fall, True), (fall, time[-1], False)):
        inside = (time >= start) & (time <= end)
        same = crossings(time[inside], data["out_rest"][inside], level, rising=rising)
        other = crossings(time[inside], data["out_rest"][inside], level, rising=not rising)
        if len(same) != 1 or other:
            edge = "rise" if rising else "fall"
            raise MeasureError(f"OUT crosses half of VHI {len(same) + len(other)} times after "
                               f"IN's {edge}, expected once in the same direction")
        found.append(same[0] - start)
    return tuple(found)


def static_currents(data):
    """(supply current with IN high, with IN low) in amperes: the magnitudes of the means
    drawn from VHI and from VDD18, added."""
    time = data["time"]
    rise, fall = input_edges(data)
    level = half(data, "vhigh")
    currents = []
    for edge, end, high in ((rise, fall - STATIC_GUARD, True), (fall, float(time[-1]), False)):
        state = "high" if high else "low"
        start = end - STATIC_WINDOW
        if start < edge + STATIC_SETTLE:
            raise MeasureError(
                f"IN is {state} from {edge * 1e6:.3f} us, too short for a {STATIC_WINDOW * 1e6:g} us "
                f"window from {STATIC_SETTLE * 1e6:g} us after the edge")
        window = (time >= start) & (time <= end)
        for name, expected in (("out_high", high), ("outb_high", not high)):
            if np.any((data[name][window] > level) != expected):
                raise MeasureError(f"{name} is not {'high' if expected else 'low'} "
                                   f"all through the window with IN {state}")
        currents.append(sum(abs(mean_over(time, data[supply], start, end))
                            for supply in ("ihigh", "i18")))
    return tuple(currents)
