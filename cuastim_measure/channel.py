"""Constants and phase helpers shared by the channel's measurements and plots."""

import contextlib

import numpy as np

from . import MeasureError, figures
from .phases import windows
from .wrdata import read

# fixed so that 1.8 V logic at 1.62 to 1.98 V is read the same
THRESHOLD = 0.8
FULL_SCALE = 310e-6
SOURCE_RATIO = 10
LOADS = (0, 1000, 2000, 3500, 5000, 7000)
REFERENCE_LOAD = 3500
STABILITY_LOADS = (0, 7000)
# each phase's file prefix and the sign of its current through the electrode, REF to CH positive
STABILITY_PHASES = (("", 1.0), ("anod_", -1.0))
TAIL = 2e-6
# stability operating points: the first load against full scale, the others against the first
OP_CURRENT_TOLERANCE = 0.10
OP_LOAD_TOLERANCE = 0.05


@contextlib.contextmanager
def about(path):
    """Name the file in any error raised below."""
    try:
        yield
    except MeasureError as error:
        if str(error).startswith(str(path)):
            raise
        raise MeasureError(f"{path}: {error}") from error


def phase_windows(data, control, path):
    with about(f"{path}: {control}"):
        return windows(data["time"], data[control], THRESHOLD)


def one_window(data, control, path):
    found = phase_windows(data, control, path)
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one {control} phase, found {len(found)}")
    return found[0]


def signed(data, polarity):
    # both polarities are measured in their own direction
    return data["ie"] if polarity == "cath" else -data["ie"]


def decode(data, time):
    """The code on d0 to d4 at time."""
    code = 0
    for bit in range(5):
        if np.interp(time, data["time"], data[f"d{bit}"]) > THRESHOLD:
            code |= 1 << bit
    return code


def linearity_group(first, last):
    """Name of a linearity code group's run and of its wrdata file (with .txt)."""
    return f"linearity_{first:02d}_{last:02d}"


def slot_codes(first, last):
    """Codes of a linearity group's slots in order, the lead-in code first - 1 first."""
    lead_in = [first - 1] if first > 1 else []
    return lead_in + list(range(first, last + 1))


def phase_means(path, column):
    """Mean of a column of a wrdata file over the last 40 us of its one cathodic and one anodic phase."""
    data = read(path, ["time", column, "cath", "anod"])
    means = {}
    for polarity in ("cath", "anod"):
        start, end = one_window(data, polarity, path)
        with about(path):
            means[polarity] = figures.phase_current(data["time"], data[column], start, end)
    return means


def phase_currents(path):
    """Mean current of the one cathodic and one anodic phase in a wrdata file, each in its own direction."""
    means = phase_means(path, "ie")
    return {"cath": means["cath"], "anod": -means["anod"]}
