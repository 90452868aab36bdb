import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cuastim_measure.spice import run
from cuastim_measure.wrdata import read

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "cuastim_channel.osdi"
DECK = ROOT / "tests" / "cases" / "model" / "sleep.cir"

# as on the deck's model card
V_REST = 1.2 * (1 + 1.15e6 / 1.53e6)
T_LOOP = 0.5e-6
FULL_SCALE = 10 * 31e-6

# SLEEP from 5 to 25 us, CATH from 10 to 20 us asleep and from 40 to 50 us awake
SLEEP_RISE, SLEEP_FALL = 5e-6, 25e-6
ASLEEP_PHASE = (10.5e-6, 20e-6)
AWAKE_PHASE = (40.5e-6, 50e-6)


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    assert OSDI.is_file(), f"{OSDI} is missing, run 'make model' first"
    assert shutil.which("ngspice"), "ngspice is not installed"
    directory = tmp_path_factory.mktemp("sleep")
    (directory / OSDI.name).symlink_to(OSDI)
    run(directory, "sleep", DECK.read_text(), ["sleep.txt"], timeout=120)
    return read(directory / "sleep.txt", ["time", "vint", "ie", "sleep", "cath"])


def at(trace, name, moment):
    return float(np.interp(moment, trace["time"], trace[name]))


def between(trace, name, window):
    inside = (trace["time"] >= window[0]) & (trace["time"] <= window[1])
    assert np.count_nonzero(inside) > 10
    return trace[name][inside]


def test_vint_rests_before_sleep(trace):
    assert at(trace, "vint", SLEEP_RISE - 0.1e-6) == pytest.approx(V_REST, abs=1e-3)


def test_sleep_discharges_vint_through_the_lag(trace):
    # one lag constant in, then below 10 mV within six
    one = V_REST * math.exp(-1)
    assert at(trace, "vint", SLEEP_RISE + T_LOOP) == pytest.approx(one, rel=0.03)
    assert at(trace, "vint", SLEEP_RISE + 6 * T_LOOP) < 0.01
    assert np.all(between(trace, "vint", ASLEEP_PHASE) < 0.01)


def test_no_electrode_current_asleep_with_a_phase_asserted(trace):
    assert np.all(between(trace, "cath", ASLEEP_PHASE) > 1.7)
    assert np.max(np.abs(between(trace, "ie", ASLEEP_PHASE))) < 1e-9


def test_waking_restores_vint_and_the_current(trace):
    assert at(trace, "vint", SLEEP_FALL + T_LOOP) == pytest.approx(
        V_REST * (1 - math.exp(-1)), rel=0.03)
    assert at(trace, "vint", SLEEP_FALL + 6 * T_LOOP) == pytest.approx(V_REST, abs=0.01)
    assert at(trace, "vint", AWAKE_PHASE[0] - 1e-6) == pytest.approx(V_REST, abs=1e-3)
    # cathodic current flows into the electrode from REF
    assert between(trace, "ie", AWAKE_PHASE) == pytest.approx(FULL_SCALE, rel=0.01)
