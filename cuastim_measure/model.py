"""Parameters of the channel's Verilog-A model, fitted to block simulations."""

import numpy as np

from . import MeasureError


def _arrays(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays):
        raise MeasureError("columns differ in shape")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("NaN or infinite value in the data")
    return arrays


def _line(x, y, what, min_points=3):
    if x.size < min_points:
        raise MeasureError(f"{what}: {x.size} points, at least {min_points} needed")
    if np.ptp(x) == 0:
        raise MeasureError(f"{what}: every point has the same abscissa")
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def relative_slope(x, y):
    """Slope of y against x over y at the first x, by a straight-line fit."""
    x, y = _arrays(x, y)
    slope, intercept = _line(x, y, "slope")
    start = intercept + slope * x[0]
    if not start > 0:
        raise MeasureError(f"slope: fitted value {start:.4g} at the first point is not positive")
    return slope / start


def regulator(i_fb, v_int, vref, v_supply, fit_to=1e-6):
    """R1, R2 and dropout from V_INT against the current drawn out of FB.

    With FB held at vref by the loop, V_INT = vref (1 + R1/R2) + R1 dI, so the
    slope over the linear part is R1 and the intercept gives R2. The dropout
    is what V_INT lacks of the supply once the loop has run out of range.
    """
    i_fb, v_int = _arrays(i_fb, v_int)
    linear = (i_fb >= 0) & (i_fb <= fit_to)
    r1, v_rest = _line(i_fb[linear], v_int[linear], "regulator")
    if not r1 > 0:
        raise MeasureError(f"regulator: V_INT falls with dI (slope {r1:.4g} ohm)")
    if not v_rest > vref:
        raise MeasureError(f"regulator: V_INT at rest {v_rest:.4g} V is not above V_REF {vref} V")
    ceiling = float(np.max(v_int))
    if not ceiling > v_rest + r1 * fit_to:
        raise MeasureError("regulator: the sweep never left the linear range")
    last = i_fb >= 0.9 * np.max(i_fb)
    if np.ptp(v_int[last]) > 0.01:
        raise MeasureError("regulator: the sweep ends before V_INT reaches its ceiling")
    return {"r1": r1, "r2": r1 * vref / (v_rest - vref), "v_rest": v_rest,
            "v_drop": v_supply - ceiling}


def triode(v_sd, knee):
    """Square-law edge of the cascoded source, 1 at and above the knee."""
    x = np.clip(np.asarray(v_sd, dtype=float) / knee, 0.0, 1.0)
    return x * (2.0 - x)


def source(v_sd, current, i_dac, v_sd0, span=1.0):
    """Ratio to the DAC current at v_sd0, its slope above, and the triode knee.

    The knee is fitted where the source still gives half its current or more,
    which is where the regulator holds it at high load.
    """
    v_sd, current = _arrays(v_sd, current)
    if not i_dac > 0:
        raise MeasureError(f"source: DAC current {i_dac:.4g} A is not positive")
    saturated = (v_sd >= v_sd0) & (v_sd <= v_sd0 + span)
    slope, intercept = _line(v_sd[saturated], current[saturated], "source saturation")
    i_sat = intercept + slope * v_sd0
    if not i_sat > 0:
        raise MeasureError(f"source: current {i_sat:.4g} A at {v_sd0} V is not positive")
    slope_rel = slope / i_sat

    below = v_sd < v_sd0
    shape = current[below] / (i_sat * (1.0 + slope_rel * (v_sd[below] - v_sd0)))
    upper = shape >= 0.5
    if np.count_nonzero(upper) < 3 or np.count_nonzero(shape < 0.5) < 1:
        raise MeasureError("source: the sweep does not cross the triode edge")
    knees = np.arange(0.02, v_sd0, 0.001)
    costs = [np.sum((shape[upper] - triode(v_sd[below][upper], knee)) ** 2) for knee in knees]
    knee = float(knees[int(np.argmin(costs))])
    if knee <= knees[0] or knee >= knees[-1]:
        raise MeasureError(f"source: knee {knee:.3g} V is at the end of the search")
    return {"ratio": i_sat / i_dac, "lambda": slope_rel, "v_knee": knee}


def sink(current, voltage, floor=0.25):
    """Sink voltage as v_t + sqrt(2 I / beta), by least squares.

    The steering switch's drop is taken into the fit. Points below floor
    times the largest current are left out, where the diode leaves square law.
    """
    current, voltage = _arrays(current, voltage)
    used = current >= floor * np.max(current)
    if np.count_nonzero(used) < 3:
        raise MeasureError("sink: fewer than three points above the floor")
    root, v_t = _line(np.sqrt(current[used]), voltage[used], "sink")
    if not root > 0:
        raise MeasureError(f"sink: voltage does not rise with current (sqrt term {root:.4g})")
    return {"v_t": v_t, "beta": 2.0 / root ** 2}


def slope_ratio(sink_current, monitor_current):
    """Ratio of the sink's current to its monitor's, from the slope."""
    sink_current, monitor_current = _arrays(sink_current, monitor_current)
    slope, _ = _line(monitor_current, sink_current, "monitor")
    if not slope > 0:
        raise MeasureError(f"monitor: ratio {slope:.4g} is not positive")
    return slope


def agreement_pct(model, transistors):
    """|model - transistors| over transistors, in percent."""
    if not transistors > 0 or not model > 0:
        raise MeasureError(
            f"currents must be positive (model {model:.4g} A, transistors {transistors:.4g} A)")
    return 100.0 * abs(model - transistors) / transistors


def cards(parameters, balen_threshold):
    """.model cards of the channel model (channel) and of its BALEN switches (balen)."""
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items()
                      if name != "r_balen")
    return (f".model channel cuastim_channel {values}\n"
            f".model balen sw vt={balen_threshold} vh=0.1 ron={parameters['r_balen']:.6g} roff=1e12")
