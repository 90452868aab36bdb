"""Figures of merit as pure functions of sampled waveforms, in SI units."""

import math

import numpy as np

from . import MeasureError
from .phases import integral, mean_over, values_between


def phase_current(time, current, start, end, window=40e-6):
    """Mean current over the last window of the phase."""
    if end - start < window:
        raise MeasureError(
            f"phase {start:.6g} s to {end:.6g} s is shorter than the {window:.3g} s window")
    return mean_over(time, current, end - window, end)


def ratio_error_pct(current, reference, ratio):
    """Error of current against ratio times reference, in percent."""
    if not (current > 0 and reference > 0):
        raise MeasureError(
            f"current {current:.6g} A and reference {reference:.6g} A must both be positive")
    return 100.0 * (current / (ratio * reference) - 1.0)


def current_error_pct(currents_by_load, reference_load=3500):
    """Error of each load's current against the reference load's current, in percent."""
    if reference_load not in currents_by_load:
        raise MeasureError(f"no current for the reference load {reference_load}")
    reference = currents_by_load[reference_load]
    if reference == 0:
        raise MeasureError("reference current is zero")
    return {load: 100.0 * (current - reference) / reference
            for load, current in currents_by_load.items()}


def _last_exit(times, values, target, band):
    """Time after which values stay within target +- band, or None if they never leave."""
    error = values - target
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return None
    last = outside[-1]
    if last == len(values) - 1:
        raise MeasureError("signal is outside its band at the end of the window")

    # cross the band edge on the side where the signal left it
    edge = band if error[last] > 0 else -band
    t0, t1 = times[last], times[last + 1]
    e0, e1 = error[last], error[last + 1]
    return t0 + (edge - e0) * (t1 - t0) / (e1 - e0)


def settle_time(time, current, start, end, tolerance=0.05, guard=0.2e-6):
    """Seconds after start from which the current stays within tolerance of its final value."""
    final = phase_current(time, current, start, end)
    if final == 0:
        raise MeasureError("final phase current is zero")

    # stop short of the falling control edge, because the driver can start to
    # turn off before the control crosses the measurement threshold
    times, values = values_between(time, current, start, end - guard)
    settled = _last_exit(times, values, final, tolerance * abs(final))
    return 0.0 if settled is None else settled - start


def droop(time, vint, start, span=5e-6):
    """V_INT over the microsecond before start minus its minimum over the span after it."""
    before = mean_over(time, vint, start - 1e-6, start)
    _, values = values_between(time, vint, start, start + span)
    return before - float(np.min(values))


def linearity_profile(currents):
    """DNL (codes 2 to 31) and INL (codes 1 to 31) in LSB, end-point fit.

    The currents are taken in the direction of the full-scale current, so a
    set of anodic (negative) currents gives the same figures as its mirror.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (31,):
        raise MeasureError(f"linearity needs 31 currents, got {currents.size}")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("linearity currents are not all finite")
    if currents[-1] == 0:
        raise MeasureError("full-scale current is zero")
    currents = currents * math.copysign(1.0, currents[-1])

    lsb = (currents[-1] - currents[0]) / 30
    if not lsb > 0:
        raise MeasureError(f"end-point LSB is not positive ({lsb:.6g} A)")
    codes = np.arange(31)
    inl = (currents - (currents[0] + codes * lsb)) / lsb
    dnl = np.diff(currents) / lsb - 1
    return dnl, inl


def linearity(currents):
    """Worst |DNL| and |INL| in LSB over codes 1 to 31, end-point fit."""
    dnl, inl = linearity_profile(currents)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def join_code_groups(groups):
    """The currents of codes 1 to 31 in code order from groups of {code: current}.

    Each code must be in exactly one group.
    """
    joined = {}
    for index, group in enumerate(groups):
        for code, current in group.items():
            if not 1 <= code <= 31:
                raise MeasureError(f"group {index + 1} holds code {code}, outside 1 to 31")
            if code in joined:
                raise MeasureError(f"code {code} is in group {joined[code][0] + 1} "
                                   f"and in group {index + 1}")
            joined[code] = (index, current)
    missing = sorted(set(range(1, 32)) - set(joined))
    if missing:
        raise MeasureError(f"no group holds codes {missing}")
    return [joined[code][1] for code in range(1, 32)]


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first 0 dB crossing of the loop gain.

    loop_gain is a complex array or a (magnitude in dB, phase in degrees) pair,
    positive at low frequency for a stable negative-feedback loop.
    """
    freq = np.asarray(freq, dtype=float)
    if isinstance(loop_gain, tuple):
        mag_db = np.asarray(loop_gain[0], dtype=float)
        phase_deg = np.asarray(loop_gain[1], dtype=float)
    else:
        loop_gain = np.asarray(loop_gain, dtype=complex)
        mag_db = 20 * np.log10(np.abs(loop_gain))
        phase_deg = np.degrees(np.angle(loop_gain))
    if not (freq.shape == mag_db.shape == phase_deg.shape) or freq.ndim != 1 or freq.size < 2:
        raise MeasureError("frequency, magnitude and phase differ in shape")
    if not (np.all(np.isfinite(mag_db)) and np.all(np.isfinite(phase_deg))):
        raise MeasureError("loop gain is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    if mag_db[0] <= 0:
        raise MeasureError(f"loop gain starts at {mag_db[0]:.3g} dB, below 0 dB")

    # start the unwrap inside +-180 deg, and refuse a loop that is inverted at low
    # frequency because its phase margin would be off by 180 deg
    phase_deg = phase_deg - 360.0 * np.round(phase_deg[0] / 360.0)
    phase_deg = np.degrees(np.unwrap(np.radians(phase_deg)))
    if abs(phase_deg[0]) > 120:
        raise MeasureError(
            f"loop gain phase is {phase_deg[0]:.1f} deg at {freq[0]:.3g} Hz, "
            "so the loop is not negative feedback there")

    below = np.flatnonzero(mag_db < 0)
    if below.size == 0:
        raise MeasureError("loop gain never falls through 0 dB")
    index = below[0]

    # interpolate linearly in log frequency, so the same fraction holds for the phase
    fraction = mag_db[index - 1] / (mag_db[index - 1] - mag_db[index])
    phase = phase_deg[index - 1] + fraction * (phase_deg[index] - phase_deg[index - 1])
    return 180.0 + float(phase)


def mismatch_pct(i_cath, i_anod):
    """Difference of the phase current magnitudes against their mean, in percent."""
    cath, anod = abs(i_cath), abs(i_anod)
    if cath + anod == 0:
        raise MeasureError("both phase currents are zero")
    return 100.0 * (cath - anod) / ((cath + anod) / 2)


def rail_high(time, vint, windows, span=40e-6):
    """The higher of V_INT's means over the last span of each (start, end) window."""
    if not windows:
        raise MeasureError("no phase window for V_INT")
    return max(phase_current(time, vint, start, end, span) for start, end in windows)


def charge_error_pct(charge, code, width_s, lsb=10e-6):
    """Error of a phase charge against code x LSB x width, in percent."""
    nominal = code * lsb * width_s
    if nominal <= 0:
        raise MeasureError(f"nominal charge is not positive (code {code}, width {width_s} s)")
    return 100.0 * (charge - nominal) / nominal


def startup(time, vint, current, ramp_start, tolerance=0.02):
    """Start-up time of V_INT after ramp_start (s) and the charge through the electrode (C)."""
    time = np.asarray(time, dtype=float)
    end = float(time[-1])
    rest = mean_over(time, vint, end - 5e-6, end)
    if rest <= 0:
        raise MeasureError(f"V_INT rests at {rest:.6g} V, not above 0 V")
    times, values = values_between(time, vint, ramp_start, end)
    settled = _last_exit(times, values, rest, tolerance * rest)
    t_start = 0.0 if settled is None else settled - ramp_start
    q_stray = integral(time, np.abs(np.asarray(current, dtype=float)), ramp_start, end)
    return t_start, q_stray
