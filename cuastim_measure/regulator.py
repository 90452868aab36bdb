"""V_INT of the regulator at rest, after the supply ramp."""

import numpy as np

from . import MeasureError
from .phases import mean_over

# V_INT rests at V_REF (1 + R1/R2), with R1 = 1155 um and R2 = 1540 um of one strip
DIVIDER_GAIN = 1.0 + 1155.0 / 1540.0
WINDOW = 5e-6
# the mean over the last window may differ from the one before it by this much
SETTLED = 1e-4
# V_INT counts as settled once it stays within this of its rest value
SETTLE_BAND = 0.005


def rest(data):
    """(error of V_INT at rest in % of V_REF (1 + R1/R2), settling time in s from the end of
    the supply ramp), from time, vint, vref and vddh."""
    time, vint = data["time"], data["vint"]
    end = time[-1]
    if end - time[0] < 3 * WINDOW:
        raise MeasureError(f"the run lasts {(end - time[0]) * 1e6:.3g} us, "
                           f"too short for two {WINDOW * 1e6:g} us windows after the ramp")
    last = mean_over(time, vint, end - WINDOW, end)
    before = mean_over(time, vint, end - 2 * WINDOW, end - WINDOW)
    if abs(last - before) > SETTLED * abs(last):
        raise MeasureError(f"V_INT moved from {before:.6g} V to {last:.6g} V over the last "
                           f"{2 * WINDOW * 1e6:g} us, so it has not settled")
    reference = mean_over(time, data["vref"], end - WINDOW, end)
    if not reference > 0:
        raise MeasureError(f"V_REF is {reference:.6g} V")
    error = 100.0 * (last / (reference * DIVIDER_GAIN) - 1.0)

    # the ramp ends where VDDH first reaches its final value, to within 0.1 %
    vddh = data["vddh"]
    if not (vddh[-1] > 0 and vddh[0] < 0.5 * vddh[-1]):
        raise MeasureError(f"VDDH runs from {vddh[0]:.6g} V to {vddh[-1]:.6g} V, "
                           "so the run has no supply ramp")
    ramp_end = time[np.flatnonzero(vddh >= 0.999 * vddh[-1])[0]]
    outside = np.flatnonzero(np.abs(vint - last) > SETTLE_BAND * last)
    if not outside.size:
        raise MeasureError("V_INT starts at its rest value, so the run shows no settling")
    settled = time[outside[-1] + 1]
    if settled > end - 2 * WINDOW:
        raise MeasureError(f"V_INT leaves {SETTLE_BAND:.1%} of its rest value at "
                           f"{settled * 1e6:.3g} us, inside the last two windows")
    return error, max(0.0, settled - ramp_end)
