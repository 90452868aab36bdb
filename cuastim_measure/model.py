"""Parameters of the channel's Verilog-A model, fitted to block simulations."""

import numpy as np

from . import MeasureError
from .channel import REFERENCE_LOAD, phase_currents

POLARITIES = ("cath", "anod")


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


def up_down(time, columns, start, duration, step):
    """Each column's mean of a rising and a falling ramp at the same level.

    The ramp rises from start for duration and falls back over the same time.
    Both are read on the grid start + k step of the rise and its mirror on the
    fall, by interpolation in time, since ngspice writes the points that it
    took; a current C dV/dt, equal and opposite on the two ramps, cancels.
    """
    time = np.asarray(time, dtype=float)
    arrays = _arrays(time, *columns.values())[1:]
    if not step > 0 or not duration >= step:
        raise MeasureError(f"ramp: step {step:.4g} s and duration {duration:.4g} s do not make a grid")
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise MeasureError("ramp: time is not rising")
    end = start + 2 * duration
    if time[0] > start or time[-1] < end - step / 2:
        raise MeasureError(f"ramp: the data spans {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"not the ramp's {start:.4g} to {end:.4g} s")
    rise = start + step * np.arange(int(np.floor(duration / step + 1e-6)) + 1)
    fall = end - (rise - start)
    return {name: 0.5 * (np.interp(rise, time, data) + np.interp(fall, time, data))
            for name, data in zip(columns, arrays)}


def triode(v_sd, knee, sharpness):
    """Edge of the cascoded source as 1 - exp(-(V_SD / knee) ** sharpness), 0 at and below 0 V.

    Unlike a square law, it nears saturation over a tail as the transistors do.
    """
    x = np.clip(np.asarray(v_sd, dtype=float), 0.0, None) / knee
    return 1.0 - np.exp(-x ** sharpness)


def source(v_sd, current, i_dac, v_sd0, span=1.0, edge=(0.90, 0.995)):
    """Ratio to the DAC current at v_sd0, its slope above, and the triode edge.

    The edge is fitted where the source keeps edge[0] to edge[1] of its
    saturated current, which is where the regulator holds it once the loop
    is active. ln V_SD is fitted as a straight line in ln(-ln(1 - s)), with s
    that share, so that the error is taken in V_SD, which sets V_INT on the loop.
    """
    v_sd, current = _arrays(v_sd, current)
    if not i_dac > 0:
        raise MeasureError(f"source: DAC current {i_dac:.4g} A is not positive")
    low, high = edge
    if not 0 < low < high < 1:
        raise MeasureError(f"source: edge range {low} to {high} is not within 0 and 1")
    saturated = (v_sd >= v_sd0) & (v_sd <= v_sd0 + span)
    slope, intercept = _line(v_sd[saturated], current[saturated], "source saturation")
    i_sat = intercept + slope * v_sd0
    if not i_sat > 0:
        raise MeasureError(f"source: current {i_sat:.4g} A at {v_sd0} V is not positive")
    slope_rel = slope / i_sat

    below = (v_sd > 0) & (v_sd < v_sd0)
    shape = current[below] / (i_sat * (1.0 + slope_rel * (v_sd[below] - v_sd0)))
    used = (shape >= low) & (shape <= high)
    if np.count_nonzero(used) < 3 or np.count_nonzero(shape < low) < 1:
        raise MeasureError(f"source: the sweep does not cross the triode edge "
                           f"({np.count_nonzero(used)} points from {low:.1%} to {high:.1%})")
    depth = np.log(-np.log(1.0 - shape[used]))
    inverse, log_knee = _line(depth, np.log(v_sd[below][used]), "source edge")
    if not inverse > 0:
        raise MeasureError(f"source: V_SD falls as the current rises ({inverse:.4g})")
    knee = float(np.exp(log_knee))
    if not 0 < knee < v_sd0:
        raise MeasureError(f"source: knee {knee:.3g} V is not between 0 and {v_sd0} V")
    return {"ratio": i_sat / i_dac, "lambda": slope_rel, "v_knee": knee,
            "sharpness": 1.0 / inverse}


def mirror_gain(i_in, i_out, low=0.1e-6, high=1e-6):
    """Gain of a current mirror, the slope of its output over its input from low to high."""
    i_in, i_out = _arrays(i_in, i_out)
    used = (i_in >= low) & (i_in <= high)
    slope, _ = _line(i_in[used], i_out[used], "mirror")
    if not slope > 0:
        raise MeasureError(f"mirror: gain {slope:.4g} is not positive")
    return slope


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


def error_pct(model, transistors):
    """(model - transistors) over transistors in percent, negative where the model reads low."""
    if not transistors > 0 or not model > 0:
        raise MeasureError(
            f"currents must be positive (model {model:.4g} A, transistors {transistors:.4g} A)")
    return 100.0 * (model - transistors) / transistors


def phase_errors(model_path, transistor_path):
    """Signed error of the model's current in each phase, from a model and a transistor run.

    Returns {polarity: (error in percent, model current, transistor current)}.
    """
    model = phase_currents(model_path)
    transistors = phase_currents(transistor_path)
    found = {}
    for polarity in POLARITIES:
        try:
            error = error_pct(model[polarity], transistors[polarity])
        except MeasureError as problem:
            raise MeasureError(f"{model_path} against {transistor_path}, {polarity}: {problem}")
        found[polarity] = error, model[polarity], transistors[polarity]
    return found


def worst_difference(model, transistors):
    """Largest |model - transistors| and its key, from two maps with the same keys."""
    if not transistors:
        raise MeasureError("no values to compare")
    if set(model) != set(transistors):
        lacking = sorted(set(model) ^ set(transistors), key=str)
        raise MeasureError(f"model and transistors differ in their points: {lacking}")
    differences = {key: abs(model[key] - transistors[key]) for key in transistors}
    if not all(np.isfinite(value) for value in differences.values()):
        raise MeasureError("NaN or infinite value in the comparison")
    key = max(differences, key=differences.get)
    return differences[key], key


def full_scale(currents_by_load, load=REFERENCE_LOAD):
    """Full-scale current at a load, the mean of its cathodic and anodic phase currents.

    currents_by_load maps each load to {"cath": A, "anod": A}, each in its own direction.
    """
    if load not in currents_by_load:
        raise MeasureError(f"no phase currents at {load} ohm")
    currents = currents_by_load[load]
    missing = [polarity for polarity in POLARITIES if polarity not in currents]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} current at {load} ohm")
    if not all(currents[polarity] > 0 for polarity in POLARITIES):
        raise MeasureError(f"phase currents at {load} ohm must be positive: {currents}")
    return 0.5 * (currents["cath"] + currents["anod"])


def cards(parameters, balen_threshold):
    """.model cards of the channel model (channel) and of its BALEN switches (balen)."""
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items()
                      if name != "r_balen")
    return (f".model channel cuastim_channel {values}\n"
            f".model balen sw vt={balen_threshold} vh=0.1 ron={parameters['r_balen']:.6g} roff=1e12")


def comparator_trips(trips):
    """v_trip_hi and v_trip_lo of the model from the residual bench's trip points.

    trips maps hi and lo to their trips on the way up and down, in volts, and
    each trip point is the mean of its two, as in the residual bench's rows.
    """
    missing = [name for name in ("hi", "lo") if name not in trips]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} trip points")
    found = {}
    for name in ("hi", "lo"):
        values = np.asarray(trips[name], dtype=float)
        if values.shape != (2,) or not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} trips {trips[name]!r} are not two finite voltages")
        found[f"v_trip_{name}"] = float(np.mean(values))
    if not found["v_trip_lo"] < 0 < found["v_trip_hi"]:
        raise MeasureError(f"trip points {found['v_trip_lo'] * 1e3:+.3f} and "
                           f"{found['v_trip_hi'] * 1e3:+.3f} mV do not lie either side of VSS")
    return found
