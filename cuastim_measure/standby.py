"""Standby figures: supply current asleep, charge of a whole cycle, and the pulse after a wake."""

import numpy as np

from . import MeasureError
from .channel import TAIL, THRESHOLD
from .phases import crossings, integral, mean_over, values_between, windows

# V_INT counts as fallen below this
VINT_FALLEN = 0.01
STANDBY_WINDOW = 20e-6
# the standby window ends this long before the wake, and the wake's electrode
# charge is counted until this long before the cathodic phase
GUARD = 1e-6
RATES_HZ = (50, 100, 200)


def first_after(times, start, what):
    later = [t for t in times if t > start]
    if not later:
        raise MeasureError(f"no {what} after {start * 1e6:.3f} us")
    return later[0]


def fallen(time, vint, start):
    """First time after start at which V_INT is below VINT_FALLEN."""
    return first_after(crossings(time, vint, VINT_FALLEN, rising=False), start,
                       f"fall of V_INT below {VINT_FALLEN * 1e3:g} mV")


def standby_current(time, supply, vint, end, window=STANDBY_WINDOW):
    """Mean supply current over the window before end, with V_INT fallen all through it."""
    _, levels = values_between(time, vint, end - window, end)
    if np.max(levels) > VINT_FALLEN:
        raise MeasureError(
            f"V_INT reaches {np.max(levels) * 1e3:.1f} mV in the standby window ending at "
            f"{end * 1e6:.3f} us, so the channel has not finished falling asleep")
    return mean_over(time, supply, end - window, end)


def phase_charges(time, current, cath, anod):
    """Charge of each (cathodic, anodic) phase pair, each in its own direction."""
    edges = {"cath": windows(time, cath, THRESHOLD), "anod": windows(time, anod, THRESHOLD)}
    if len(edges["cath"]) != len(edges["anod"]) or not edges["cath"]:
        raise MeasureError(f"found {len(edges['cath'])} cathodic and {len(edges['anod'])} "
                           "anodic phases, expected equal numbers and at least one")

    starts = sorted(start for pairs in edges.values() for start, _ in pairs)
    pulses = []
    for (cath_start, cath_end), (anod_start, anod_end) in zip(edges["cath"], edges["anod"]):
        if not cath_end < anod_start:
            raise MeasureError(f"anodic phase at {anod_start * 1e6:.3f} us does not follow "
                               "its cathodic phase")
        charges = []
        for start, end, sign in ((cath_start, cath_end, 1.0), (anod_start, anod_end, -1.0)):
            stop = min([end + TAIL] + [edge for edge in starts if edge > end])
            charges.append(sign * integral(time, current, start, stop))
        pulses.append(tuple(charges))
    return pulses


def charge_error_pct(charge, reference):
    if not (charge > 0 and reference > 0):
        raise MeasureError(f"charges {charge:.6g} C and {reference:.6g} C must both be positive")
    return 100.0 * (charge / reference - 1.0)


def asleep(data):
    """Standby figures of a run that sleeps from reset, wakes for one pulse and sleeps again.

    data holds time, isupply (from VDDH), ie (electrode), vint and the sleep,
    cath and anod controls.
    """
    time = data["time"]
    rises = crossings(time, data["sleep"], THRESHOLD, rising=True)
    falls = crossings(time, data["sleep"], THRESHOLD, rising=False)
    if not rises or not falls or not rises[0] < falls[0]:
        raise MeasureError("sleep does not rise before it first falls")
    entry, wake = rises[0], falls[0]
    pulse = first_after(crossings(time, data["cath"], THRESHOLD, rising=True), wake,
                        "cathodic phase")

    figures = {
        "standby": [standby_current(time, data["isupply"], data["vint"], wake - GUARD)],
        "electrode_pc": 1e12 * (abs(integral(time, data["ie"], entry, wake))
                                + abs(integral(time, data["ie"], wake, pulse - GUARD))),
        "wake": wake,
        "pulse": pulse,
    }

    # the cycle ends once V_INT has fallen after the pulse's sleep entry
    later = [rise for rise in rises if rise > pulse]
    if later:
        end = fallen(time, data["vint"], later[0])
        figures["cycle_c"] = integral(time, data["isupply"], wake, end)
        figures["standby"].append(standby_current(time, data["isupply"], data["vint"], time[-1]))
    return figures


def averages(cycle_c, standby_a, rates=RATES_HZ):
    """Mean supply current of a pulse train at each rate: one cycle's charge a period plus standby."""
    if not cycle_c > 0:
        raise MeasureError(f"cycle charge {cycle_c:.6g} C must be positive")
    return {rate: cycle_c * rate + standby_a for rate in rates}
