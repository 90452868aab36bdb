import numpy as np
import pytest

from cuastim_measure import MeasureError
from cuastim_measure import phases, standby

STEP = 0.1e-6


def square(time, start, end, level=1.8):
    return np.where((time >= start) & (time < end), level, 0.0)


def cycle(standby_before=0.3e-6, standby_after=0.7e-6, entry_pa=1.0e-6, wake_pa=-1.0e-6):
    """A run that sleeps at 4 us, wakes at 100 us, pulses and sleeps again at 260 us."""
    time = np.arange(0.0, 400e-6 + STEP / 2, STEP)
    us = time * 1e6
    sleep = square(time, 4e-6, 100e-6) + square(time, 260e-6, 1.0)

    # V_INT falls linearly over 20 us after each sleep rise, rises over 10 us after the wake
    vint = np.full_like(time, 2.1)
    vint = np.where((us >= 4) & (us < 24), 2.1 * (24 - us) / 20, vint)
    vint = np.where((us >= 24) & (us < 100), 0.0, vint)
    vint = np.where((us >= 100) & (us < 110), 2.1 * (us - 100) / 10, vint)
    vint = np.where(us >= 260, np.clip(2.1 * (280 - us) / 20, 0.0, None), vint)

    supply = np.full_like(time, 40e-6)
    supply = np.where((us >= 30) & (us < 100), standby_before, supply)
    supply = np.where((us >= 125) & (us < 240), 400e-6, supply)
    supply = np.where(us >= 285, standby_after, supply)

    cath = square(time, 130e-6, 180e-6)
    anod = square(time, 190e-6, 240e-6)
    current = 310e-6 * square(time, 130e-6, 180e-6, 1.0) - 300e-6 * square(time, 190e-6, 240e-6, 1.0)
    current += entry_pa * square(time, 5e-6, 7e-6, 1.0) + wake_pa * square(time, 101e-6, 104e-6, 1.0)
    return {"time": time, "isupply": supply, "ie": current, "vint": vint,
            "sleep": sleep, "cath": cath, "anod": anod}


def test_crossings_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert phases.crossings(time, y, 0.5, rising=True) == pytest.approx([0.25])
    assert phases.crossings(time, y, 0.5, rising=False) == pytest.approx([2.75])


def test_cycle_figures():
    found = standby.asleep(cycle())
    assert found["wake"] == pytest.approx(100e-6, abs=STEP)
    assert found["pulse"] == pytest.approx(130e-6, abs=STEP)
    # the window before the wake, then the one at the end, each its own level
    assert found["standby"] == pytest.approx([0.3e-6, 0.7e-6], rel=1e-6)
    assert found["electrode_pc"] == pytest.approx(2.0 + 3.0, rel=0.06)

    # 40 uA from the wake to 125 us and from 240 us to V_INT's fall at 279.9 us,
    # 400 uA from 125 to 240 us
    expected = 40e-6 * 25e-6 + 400e-6 * 115e-6 + 40e-6 * (279.905e-6 - 240e-6)
    assert found["cycle_c"] == pytest.approx(expected, rel=2e-3)


def test_electrode_charge_of_each_sign_adds():
    both_positive = standby.asleep(cycle(entry_pa=1.0e-6, wake_pa=1.0e-6))["electrode_pc"]
    opposite = standby.asleep(cycle(entry_pa=1.0e-6, wake_pa=-1.0e-6))["electrode_pc"]
    assert both_positive == pytest.approx(5.0, rel=0.06)
    assert opposite == pytest.approx(5.0, rel=0.06)


def test_standby_window_needs_vint_fallen():
    data = cycle()
    data["vint"] = np.where(data["time"] < 100e-6, np.maximum(data["vint"], 0.05), data["vint"])
    with pytest.raises(MeasureError, match="has not finished falling asleep"):
        standby.asleep(data)


def test_sleep_high_from_the_start_fails():
    data = cycle()
    data["sleep"] = 1.8 - data["sleep"]
    with pytest.raises(MeasureError, match="does not rise before"):
        standby.asleep(data)


def test_no_sleep_after_pulse_gives_no_cycle():
    data = cycle()
    data["sleep"] = np.where(data["time"] > 200e-6, 0.0, data["sleep"])
    found = standby.asleep(data)
    assert "cycle_c" not in found
    assert len(found["standby"]) == 1


def test_phase_charges_in_own_direction():
    data = cycle()
    (cath, anod), = standby.phase_charges(data["time"], data["ie"], data["cath"], data["anod"])
    assert cath == pytest.approx(310e-6 * 50e-6, rel=3e-3)
    assert anod == pytest.approx(300e-6 * 50e-6, rel=3e-3)


def test_phases_out_of_order_fail():
    data = cycle()
    with pytest.raises(MeasureError, match="does not follow"):
        standby.phase_charges(data["time"], data["ie"], data["anod"], data["cath"])


def test_unmatched_phases_fail():
    data = cycle()
    with pytest.raises(MeasureError, match="expected equal numbers"):
        standby.phase_charges(data["time"], data["ie"], data["cath"], np.zeros_like(data["time"]))


def test_charge_error_sign():
    assert standby.charge_error_pct(1.01, 1.0) == pytest.approx(1.0)
    assert standby.charge_error_pct(1.0, 1.01) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(MeasureError):
        standby.charge_error_pct(-1.0, 1.0)


def test_averages():
    found = standby.averages(47e-9, 0.05e-6)
    assert found[100] == pytest.approx(4.75e-6)
    assert found[50] == pytest.approx(2.4e-6)
    assert found[200] == pytest.approx(9.45e-6)
    with pytest.raises(MeasureError):
        standby.averages(0.0, 0.05e-6)


def test_garbled_trace_fails():
    with pytest.raises(MeasureError):
        phases.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, rising=True)
    with pytest.raises(MeasureError):
        phases.crossings([0.0, 1.0], [0.0, 1.0, 0.0], 0.5, rising=True)
