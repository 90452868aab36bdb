"""Residual electrode voltage over a train of biphasic pulses."""

import csv
import io

import numpy as np

from . import MeasureError
from .figures import mismatch_pct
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


def _trimmed(time, columns, short, threshold):
    """Time, columns and SHORT from the first sample with SHORT asserted."""
    time = np.asarray(time, dtype=float)
    short = np.asarray(short, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if any(column.shape != time.shape for column in columns + [short]):
        raise MeasureError("time, SHORT and the other columns differ in shape")
    asserted = np.flatnonzero(short > threshold)
    if asserted.size == 0:
        raise MeasureError("SHORT is never asserted")
    first = asserted[0]
    return time[first:], [column[first:] for column in columns], short[first:]


def pulse_charges(time, charge, cath, anod, short, threshold, guard=0.5e-6):
    """Cathodic and anodic charge of each pulse, from the running charge into the electrode.

    charge is the running integral of the electrode current, positive in the
    cathodic direction. A pulse is one release of SHORT with one cathodic and
    then one anodic phase. Each phase is read from guard before its control
    rises to guard after it falls, so that the current's edges lie inside.
    Both ends must lie in the release, where BALEN is open, and clear of the
    other phase. Each charge is positive in its own direction.
    """
    if not guard >= 0:
        raise MeasureError(f"guard {guard} s is negative")
    time, (charge, cath, anod), short = _trimmed(time, [charge, cath, anod], short, threshold)
    if not np.all(np.isfinite(charge)):
        raise MeasureError("NaN or infinite value in the running charge")
    if not short[-1] > threshold:
        raise MeasureError("SHORT is not asserted at the end, so the last pulse is cut off")
    released = windows(time, 2 * threshold - short, threshold)
    cathodic = windows(time, cath, threshold)
    anodic = windows(time, anod, threshold)
    if not released:
        raise MeasureError("SHORT never falls, so no pulse ran")

    at = lambda moment: float(np.interp(moment, time, charge))  # noqa: E731
    q_cath, q_anod = [], []
    for number, (opened, closed) in enumerate(released, start=1):
        inside = lambda found: [(start, end) for start, end in found  # noqa: E731
                                if start < closed and end > opened]
        phases = inside(cathodic), inside(anodic)
        if [len(found) for found in phases] != [1, 1]:
            raise MeasureError(f"pulse {number}: {len(phases[0])} cathodic and "
                               f"{len(phases[1])} anodic phases while SHORT is released, "
                               "one of each expected")
        (cath_start, cath_end), (anod_start, anod_end) = phases[0][0], phases[1][0]
        if not cath_end < anod_start:
            raise MeasureError(f"pulse {number}: the anodic phase does not follow the cathodic one")
        if not (opened <= cath_start - guard and cath_end + guard <= anod_start - guard
                and anod_end + guard <= closed):
            raise MeasureError(f"pulse {number}: the {guard:.3g} s guard around each phase "
                               "overlaps the other phase or the short")
        q_cath.append(at(cath_end + guard) - at(cath_start - guard))
        q_anod.append(at(anod_start - guard) - at(anod_end + guard))
    return np.array(q_cath), np.array(q_anod)


def slept(time, sleep, short, threshold):
    """Whether SLEEP rose after each pulse, one value a pulse.

    A pulse is one release of SHORT, and its sleep is any rise of SLEEP
    between the end of that release and the next one (or the end of the
    data). SLEEP may be high only while SHORT is asserted.
    """
    time, (sleep,), short = _trimmed(time, [sleep], short, threshold)
    if not np.all(np.isfinite(sleep)):
        raise MeasureError("NaN or infinite value in SLEEP")
    asleep = sleep > threshold
    if np.any(asleep & (short < threshold)):
        raise MeasureError("SLEEP is high while SHORT is released")
    if not short[-1] > threshold:
        raise MeasureError("SHORT is not asserted at the end, so the last pulse is cut off")
    released = windows(time, 2 * threshold - short, threshold)
    if not released:
        raise MeasureError("SHORT never falls, so no pulse ran")

    rises = time[1:][asleep[1:] & ~asleep[:-1]]
    ends = [closed for _, closed in released]
    starts = [opened for opened, _ in released[1:]] + [np.inf]
    return np.array([bool(np.any((rises > end) & (rises < start)))
                     for end, start in zip(ends, starts)])


def imbalance_pct(q_cath, q_anod):
    """Imbalance of each pulse, cathodic less anodic charge over their mean, in percent."""
    q_cath = np.asarray(q_cath, dtype=float)
    q_anod = np.asarray(q_anod, dtype=float)
    if q_cath.shape != q_anod.shape or q_cath.ndim != 1 or q_cath.size == 0:
        raise MeasureError("cathodic and anodic charges must be two lists of equal, non-zero length")
    if not (np.all(q_cath > 0) and np.all(q_anod > 0)):
        raise MeasureError("a phase carries no charge in its own direction")
    return np.array([mismatch_pct(cath, anod) for cath, anod in zip(q_cath, q_anod)])


def anodic_gain(own_pct, target_pct):
    """Gain on the anodic phase's charge that turns an imbalance of own_pct into target_pct.

    With cathodic charge c and anodic charge a, the imbalance is
    2 (c - a) / (c + a); scaling a by g gives 2 (c - g a) / (c + g a).
    """
    for name, value in (("own", own_pct), ("target", target_pct)):
        if not abs(value) < 200:
            raise MeasureError(f"{name} imbalance {value} % is not between -200 and 200 %")
    own, target = own_pct / 100, target_pct / 100
    return (2 + own) / (2 - own) * (2 - target) / (2 + target)


def steady_imbalance(each, tail, tolerance_pct):
    """Mean imbalance in percent of the last tail pulses, once the train has settled.

    The tail before them must agree within tolerance_pct, or the train is too
    short for its residual to have settled.
    """
    each = np.asarray(each, dtype=float)
    if not tail > 0 or each.ndim != 1 or each.size < 2 * tail:
        raise MeasureError(f"{each.size} pulses, at least {2 * tail} needed to read the last "
                           f"{tail} in steady state")
    if not np.all(np.isfinite(each)):
        raise MeasureError("NaN or infinite imbalance")
    last = float(np.mean(each[-tail:]))
    before = float(np.mean(each[-2 * tail:-tail]))
    if abs(last - before) > tolerance_pct:
        raise MeasureError(f"the imbalance moved from {before:+.4f} to {last:+.4f} % over the "
                           f"last {2 * tail} pulses, so the train has not settled")
    return last


def steady_gain(measure, target_pct, tolerance_pct, runs, gain=1.0):
    """Anodic gain whose train carries target_pct in steady state, and every run's reading.

    measure(gain) runs a train with that gain and returns its steady imbalance
    in percent. Each run corrects the gain by anodic_gain from its reading. The
    residual of the train takes back part of any change, so the correction
    falls a little short each time and the runs close in from one side.
    Returns the gain of the first run within tolerance_pct of the target and
    the list of (gain, reading) of all runs.
    """
    if not runs >= 1 or not tolerance_pct > 0:
        raise MeasureError(f"{runs} runs with a tolerance of {tolerance_pct} % cannot calibrate")
    readings = []
    for _ in range(runs):
        found = measure(gain)
        readings.append((gain, found))
        if abs(found - target_pct) <= tolerance_pct:
            return gain, readings
        gain *= anodic_gain(found, target_pct)
    raise MeasureError(f"after {runs} runs the train carries {found:+.4f} %, not within "
                       f"{tolerance_pct} % of {target_pct:+.4f} %")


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


# corrections a pulse may run, as in the sequencer
FIX_LIMIT = 4
BALANCE_COLUMNS = ("time", "q", "v_ch", "cath", "anod", "sense", "status_hi", "status_lo", "busy")


def _inside(found, start, end, what, number):
    """Windows of found (each starting with its start and end) within start to end.

    A window that straddles either end fails.
    """
    kept = []
    for window in found:
        if window[1] <= start or window[0] >= end:
            continue
        if window[0] < start or window[1] > end:
            raise MeasureError(f"pulse {number}: a {what} window crosses the edge of BUSY")
        kept.append(window)
    return kept


def balance_pulses(data, threshold, guard=0.5e-6, status_delay=0.3e-6, lead=0.1e-6):
    """Charges, senses and corrections of each pulse, one entry a window of BUSY.

    data maps each of BALANCE_COLUMNS to an array: q is the running charge
    into the electrode (positive in the cathodic direction) and v_ch the
    voltage of CH. A window of BUSY holds the pulse's cathodic and anodic
    phase, a sense, and then up to FIX_LIMIT corrections of one phase each,
    every one followed by its own sense. The residual is CH lead before SENSE
    falls, since SHORTC closes on the same clock edge and a weakened short
    then divides the electrode's voltage between CH and REF. The status
    outputs are read status_delay after the fall.
    """
    missing = [name for name in BALANCE_COLUMNS if name not in data]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} column")
    time = np.asarray(data["time"], dtype=float)
    columns = {name: np.asarray(data[name], dtype=float) for name in BALANCE_COLUMNS}
    if any(column.shape != time.shape for column in columns.values()):
        raise MeasureError("the columns differ in shape")
    if not all(np.all(np.isfinite(column)) for column in columns.values()):
        raise MeasureError("NaN or infinite value in the data")

    busy = windows(time, columns["busy"], threshold)
    if not busy:
        raise MeasureError("BUSY never rises, so no pulse ran")
    phases = sorted([(start, end, polarity) for polarity in ("cath", "anod")
                     for start, end in windows(time, columns[polarity], threshold)])
    senses = windows(time, columns["sense"], threshold)
    level = lambda name, moment: float(np.interp(moment, time, columns[name]))  # noqa: E731

    pulses = []
    for number, (start, end) in enumerate(busy, start=1):
        inside = _inside(phases, start, end, "phase", number)
        polarities = [polarity for _, _, polarity in inside]
        sensed = _inside(senses, start, end, "sense", number)
        if polarities[:2] != ["cath", "anod"]:
            raise MeasureError(f"pulse {number}: phases {polarities[:2]}, "
                               "a cathodic and then an anodic one expected")
        corrections = polarities[2:]
        if len(corrections) > FIX_LIMIT:
            raise MeasureError(f"pulse {number}: {len(corrections)} corrections, "
                               f"at most {FIX_LIMIT}")
        if len(sensed) != len(corrections) + 1:
            raise MeasureError(f"pulse {number}: {len(sensed)} senses for "
                               f"{len(corrections)} corrections")

        # each sense after the phase before it, each correction after the sense before it
        order = [inside[1]] + [window for pair in zip(sensed, inside[2:]) for window in pair]
        order.append(sensed[-1])
        if any(later[0] <= earlier[1] for earlier, later in zip(order, order[1:])):
            raise MeasureError(f"pulse {number}: senses and corrections out of order")

        (cath_start, cath_end, _), (anod_start, anod_end, _) = inside[:2]
        if not (start <= cath_start - guard and cath_end + guard <= anod_start - guard
                and anod_end + guard <= sensed[0][0]):
            raise MeasureError(f"pulse {number}: the {guard:.3g} s guard around each phase "
                               "overlaps the other phase or the sense")
        if any(closed - opened <= lead for opened, closed in sensed):
            raise MeasureError(f"pulse {number}: a sense lasts no longer than {lead:.3g} s")
        if sensed[-1][1] + status_delay > time[-1]:
            raise MeasureError(f"pulse {number}: the data ends before the last status")
        pulses.append({
            "q_cath": level("q", cath_end + guard) - level("q", cath_start - guard),
            "q_anod": level("q", anod_start - guard) - level("q", anod_end + guard),
            "senses": [(closed, level("v_ch", closed - lead),
                        tuple(int(level(name, closed + status_delay) > threshold)
                              for name in ("status_hi", "status_lo")))
                       for _, closed in sensed],
            "corrections": corrections,
        })
    return pulses


def _expected_status(residual, trip_hi, trip_lo, tolerance):
    """(hi, lo) that a residual must read, or None within tolerance of a trip point."""
    if residual > trip_hi + tolerance:
        return (1, 0)
    if residual < trip_lo - tolerance:
        return (0, 1)
    if trip_lo + tolerance < residual < trip_hi - tolerance:
        return (0, 0)
    return None


def balance_summary(pulses, balance, trip_hi, trip_lo, tolerance):
    """Figures of a train from balance_pulses.

    A pulse's residual is its last sense, after its corrections. Status
    errors are readings that disagree with their residual away from the
    trip points. Correction errors are corrections that do not oppose the
    status before them, any correction with balancing off, and a pulse that
    stops with its last status outside the window before FIX_LIMIT
    corrections with balancing on.
    """
    if len(pulses) < 10:
        raise MeasureError(f"{len(pulses)} pulses, at least 10 needed for the summary")
    if not trip_lo < trip_hi:
        raise MeasureError(f"trip points {trip_lo} and {trip_hi} V are in the wrong order")
    senses = [(number, sense) for number, pulse in enumerate(pulses, start=1)
              for sense in pulse["senses"]]
    worst_pulse, (_, worst, _) = max(senses, key=lambda entry: abs(entry[1][1]))

    status_errors = 0
    for _, (_, residual, status) in senses:
        expected = _expected_status(residual, trip_hi, trip_lo, tolerance)
        if expected is not None and status != expected:
            status_errors += 1

    correction_errors = 0
    for pulse in pulses:
        statuses = [status for _, _, status in pulse["senses"]]
        for status, polarity in zip(statuses, pulse["corrections"]):
            if not balance or polarity != {(1, 0): "cath", (0, 1): "anod"}.get(status):
                correction_errors += 1
        if balance and statuses[-1] != (0, 0) and len(pulse["corrections"]) < FIX_LIMIT:
            correction_errors += 1

    each = imbalance_pct([pulse["q_cath"] for pulse in pulses],
                         [pulse["q_anod"] for pulse in pulses])
    after = [pulse["senses"][-1][1] for pulse in pulses]
    return {
        "pulses": len(pulses),
        "imbalance_pct": float(np.mean(each)),
        "imbalance_first_pct": float(each[0]),
        "imbalance_last_pct": float(each[-1]),
        "net_pc": float(np.mean([pulse["q_cath"] - pulse["q_anod"] for pulse in pulses])) * 1e12,
        "first": pulses[0]["senses"][0][1],
        "tenth": after[9],
        "last": after[-1],
        "last_tenth_change": after[-1] - after[-1 - len(pulses) // 10],
        "worst": worst,
        "worst_pulse": worst_pulse,
        "corrections": sum(len(pulse["corrections"]) for pulse in pulses),
        "full": sum(len(pulse["corrections"]) == FIX_LIMIT for pulse in pulses),
        "status_errors": status_errors,
        "correction_errors": correction_errors,
    }
