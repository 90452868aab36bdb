import math

import numpy as np
import pytest

from cuastim_measure import MeasureError
from cuastim_measure import figures


# phase current

def test_phase_current_uses_last_40_us_only():
    time = np.linspace(0, 60e-6, 6001)
    current = np.where(time < 20e-6, 620e-6, 310e-6)
    assert figures.phase_current(time, current, 10e-6, 60e-6) == pytest.approx(310e-6)

    # the step falls between two samples, 10 ns apart
    late = np.where(time < 50e-6, 310e-6, 100e-6)
    assert figures.phase_current(time, late, 10e-6, 60e-6) == pytest.approx(257.5e-6, abs=0.05e-6)


def test_phase_current_short_phase_fails():
    time = np.linspace(0, 60e-6, 601)
    with pytest.raises(MeasureError, match="shorter"):
        figures.phase_current(time, time, 10e-6, 45e-6)


def test_current_error_against_reference():
    errors = figures.current_error_pct({0: 315e-6, 3500: 300e-6, 7000: 285e-6})
    assert errors[0] == pytest.approx(5.0)
    assert errors[7000] == pytest.approx(-5.0)
    assert errors[3500] == 0.0
    with pytest.raises(MeasureError):
        figures.current_error_pct({0: 1e-6})


# settling

def test_settle_first_order():
    tau, start, end, full = 2e-6, 5e-6, 55e-6, 310e-6
    time = np.linspace(0, 60e-6, 60001)
    current = np.where(time < start, 0.0, full * (1 - np.exp(-(time - start) / tau)))

    # the tail of the exponential lowers the final value slightly
    final = full * (1 - tau / 40e-6 * (math.exp(-5) - math.exp(-25)))
    expected = -tau * math.log(1 - 0.95 * final / full)
    settled = figures.settle_time(time, current, start, end)
    assert settled == pytest.approx(expected, rel=1e-4)
    assert settled == pytest.approx(tau * math.log(20), rel=5e-3)

    # an anodic phase settles the same in its own direction
    assert figures.settle_time(time, -current, start, end) == pytest.approx(expected, rel=1e-4)


def test_settle_overshoot_from_above():
    start, end = 0.0, 50e-6
    time = np.linspace(0, 50e-6, 50001)
    # 20% overshoot decaying with 1 us leaves the 5% band at ln(4) us
    current = 310e-6 * (1 + 0.2 * np.exp(-time / 1e-6))
    assert figures.settle_time(time, current, start, end) == pytest.approx(1e-6 * math.log(4), rel=1e-3)


def test_settle_late_glitch_counts():
    time = np.linspace(0, 50e-6, 5001)
    current = np.full_like(time, 310e-6)
    current[(time > 8e-6) & (time < 9e-6)] = 200e-6
    assert figures.settle_time(time, current, 0.0, 50e-6) == pytest.approx(9e-6, abs=0.02e-6)


def test_settle_ignores_turn_off_at_phase_end():
    time = np.linspace(0, 50e-6, 50001)
    current = np.where(time < 49.95e-6, 310e-6, 0.0)
    current[time < 1e-6] = 0.0
    assert figures.settle_time(time, current, 0.0, 50e-6) == pytest.approx(1e-6, abs=2e-9)


def test_settle_never_settled_fails():
    time = np.linspace(0, 50e-6, 5001)
    current = np.full_like(time, 310e-6)
    current[time > 49e-6] = 250e-6
    with pytest.raises(MeasureError, match="end of the window"):
        figures.settle_time(time, current, 0.0, 50e-6)


# droop

def test_droop():
    time = np.linspace(0, 20e-6, 20001)
    vint = np.full_like(time, 3.0)
    dip = (time >= 10e-6) & (time <= 12e-6)
    vint[dip] = 3.0 - 0.3 * np.sin(np.pi * (time[dip] - 10e-6) / 2e-6)
    assert figures.droop(time, vint, 10e-6) == pytest.approx(0.3, rel=1e-4)

    # a dip after the 5 us span is not counted
    vint[(time > 16e-6) & (time < 17e-6)] = 2.0
    assert figures.droop(time, vint, 10e-6) == pytest.approx(0.3, rel=1e-4)

    # a raised rail before the phase adds to the droop
    vint[(time > 9e-6) & (time < 10e-6)] = 3.1
    assert figures.droop(time, vint, 10e-6) == pytest.approx(0.4, rel=1e-3)


# linearity

def _bowed(scale):
    codes = np.arange(1, 32)
    lsb = 10e-6
    return scale * (codes * lsb + 0.001 * lsb * (codes - 1) * (31 - codes))


def test_linearity_bow():
    # INL peaks at code 16 with 0.225 LSB, DNL at the ends with 0.029 LSB
    dnl, inl = figures.linearity(_bowed(1.0))
    assert inl == pytest.approx(0.225)
    assert dnl == pytest.approx(0.029)


def test_linearity_anodic_mirror():
    assert figures.linearity(_bowed(-1.0)) == pytest.approx(figures.linearity(_bowed(1.0)))


def test_linearity_single_step():
    currents = np.arange(1, 32) * 10e-6
    currents[15:] += 5e-6
    currents[30] = 310e-6
    dnl, inl = figures.linearity(currents)
    # lsb stays 10 uA, codes 16 to 30 sit half an LSB high
    assert inl == pytest.approx(0.5)
    assert dnl == pytest.approx(0.5)


def test_linearity_bad_input_fails():
    with pytest.raises(MeasureError, match="31 currents"):
        figures.linearity(np.arange(1, 31) * 10e-6)
    with pytest.raises(MeasureError, match="not positive"):
        figures.linearity(np.arange(31, 0, -1) * 10e-6)
    with pytest.raises(MeasureError, match="finite"):
        figures.linearity(np.full(31, np.nan))


def _groups(currents, bounds):
    return [{code: currents[code - 1] for code in range(first, last + 1)}
            for first, last in bounds]


def test_join_code_groups_in_code_order():
    currents = _bowed(1.0)
    # in any order of the groups, and a group of one
    groups = _groups(currents, [(17, 24), (1, 1), (25, 31), (2, 16)])
    assert figures.join_code_groups(groups) == pytest.approx(currents)
    assert figures.linearity(figures.join_code_groups(groups)) == pytest.approx(
        figures.linearity(currents))


def test_join_code_groups_missing_codes_fail():
    groups = _groups(_bowed(1.0), [(1, 8), (17, 31)])
    with pytest.raises(MeasureError, match=r"no group holds codes \[9, 10, 11, 12, 13, 14, 15, 16\]"):
        figures.join_code_groups(groups)
    with pytest.raises(MeasureError, match="no group holds codes"):
        figures.join_code_groups([])


def test_join_code_groups_code_twice_fails():
    groups = _groups(_bowed(1.0), [(1, 9), (9, 31)])
    with pytest.raises(MeasureError, match="code 9 is in group 1 and in group 2"):
        figures.join_code_groups(groups)


@pytest.mark.parametrize("code", [0, 32])
def test_join_code_groups_code_outside_fails(code):
    groups = _groups(_bowed(1.0), [(1, 31)]) + [{code: 1e-6}]
    with pytest.raises(MeasureError, match=f"code {code}, outside 1 to 31"):
        figures.join_code_groups(groups)


# phase margin

def _loop(freq, gain, poles):
    s = 1j * freq
    loop = np.full(freq.shape, gain, dtype=complex)
    for pole in poles:
        loop /= 1 + s / pole
    return loop


def _expected_margin(gain, poles):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(_loop(np.array([middle]), gain, poles)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles)


def test_phase_margin_two_poles():
    freq = np.logspace(0, 9, 901)
    poles = (1e3, 1e6)
    expected = _expected_margin(1000, poles)
    assert 50 < expected < 60
    assert figures.phase_margin(freq, _loop(freq, 1000, poles)) == pytest.approx(expected, abs=0.05)


def test_phase_margin_from_db_and_wrapped_degrees():
    freq = np.logspace(0, 9, 901)
    poles = (1e3, 2e4, 2e4)
    loop = _loop(freq, 100, poles)
    expected = _expected_margin(100, poles)
    # a margin below zero needs the unwrapped phase
    assert expected < 0
    pair = (20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop)))
    assert np.any(np.diff(pair[1]) > 180)
    assert figures.phase_margin(freq, pair) == pytest.approx(expected, abs=0.1)


def test_phase_margin_bad_loops_fail():
    freq = np.logspace(0, 9, 901)
    with pytest.raises(MeasureError, match="below 0 dB"):
        figures.phase_margin(freq, _loop(freq, 0.5, (1e3,)))
    with pytest.raises(MeasureError, match="never falls"):
        figures.phase_margin(freq, _loop(freq, 1e7, (1e3,)))
    with pytest.raises(MeasureError, match="not negative feedback"):
        figures.phase_margin(freq, -_loop(freq, 1000, (1e3, 1e6)))
    with pytest.raises(MeasureError, match="increasing"):
        figures.phase_margin(freq[::-1], _loop(freq, 1000, (1e3, 1e6)))


# mismatch and charge

def test_mismatch_sign_follows_larger_phase():
    assert figures.mismatch_pct(310e-6, -305e-6) == pytest.approx(100 * 5 / 307.5)
    assert figures.mismatch_pct(305e-6, -310e-6) == pytest.approx(-100 * 5 / 307.5)


def test_charge_error():
    assert figures.charge_error_pct(15.81e-9, 31, 50e-6) == pytest.approx(2.0)
    assert figures.charge_error_pct(7.88e-9, 16, 50e-6) == pytest.approx(-1.5)
    with pytest.raises(MeasureError):
        figures.charge_error_pct(1e-9, 0, 50e-6)


# start-up

def test_startup():
    ramp, tau = 10e-6, 5e-6
    time = np.linspace(0, 200e-6, 200001)
    vint = np.where(time < ramp, 0.0, 2.5 * (1 - np.exp(-(time - ramp) / tau)))
    current = np.zeros_like(time)
    current[(time > 2e-6) & (time < 4e-6)] = 1e-6
    current[(time >= 20e-6) & (time <= 23e-6)] = 1e-6
    current[(time >= 30e-6) & (time <= 32e-6)] = -0.5e-6

    t_start, q_stray = figures.startup(time, vint, current, ramp)
    assert t_start == pytest.approx(tau * math.log(50), rel=1e-4)
    assert q_stray == pytest.approx(4e-12, rel=2e-3)


def test_startup_unsettled_fails():
    time = np.linspace(0, 100e-6, 1001)
    vint = time / 100e-6 * 2.5
    with pytest.raises(MeasureError, match="end of the window"):
        figures.startup(time, vint, np.zeros_like(time), 0.0)
