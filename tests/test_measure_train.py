import numpy as np
import pytest

from cuastim_measure import MeasureError
from cuastim_measure.train import residuals, summary

PERIOD = 150e-6
RELEASE = 5e-6
END = 120e-6


def train(values):
    """SHORT low from RELEASE to END of each period, electrode voltage stepping once a pulse."""
    time = np.arange(0, len(values) * PERIOD + 10e-6, 0.5e-6)
    phase = np.mod(time, PERIOD)
    short = np.where((phase > RELEASE) & (phase < END) & (time < len(values) * PERIOD), 0.0, 1.8)
    ended = np.minimum(((time - END) // PERIOD).astype(int), len(values) - 1)
    v_cap = np.where(ended >= 0, np.asarray(values)[np.maximum(ended, 0)], 0.0)
    return time, v_cap, short


def test_residual_read_at_the_end_of_each_short():
    values = [0.001 * (k + 1) for k in range(12)]
    time, v_cap, short = train(values)
    found = residuals(time, v_cap, short, 0.9)
    assert found == pytest.approx(values)


def test_summary_keeps_the_sign_of_the_worst_in_either_order():
    rising = [0.001 * k for k in range(12)] + [-0.02]
    assert summary(rising)["worst"] == pytest.approx(-0.02)
    assert summary(rising)["worst_pulse"] == 13
    falling = [-0.02] + [0.001 * k for k in range(12)]
    assert summary(falling)["worst"] == pytest.approx(-0.02)
    assert summary(falling)["worst_pulse"] == 1
    assert summary(falling)["tenth"] == pytest.approx(0.008)


def test_train_cut_inside_a_pulse_fails():
    time, v_cap, short = train([0.001] * 12)
    cut = time < 11 * PERIOD + 60e-6
    with pytest.raises(MeasureError, match="end"):
        residuals(time[cut], v_cap[cut], short[cut], 0.9)


def test_samples_before_the_first_short_are_left_out():
    values = [0.001 * (k + 1) for k in range(12)]
    time, v_cap, short = train(values)
    short[time < 2e-6] = 0.0
    assert residuals(time, v_cap, short, 0.9) == pytest.approx(values)


def test_short_never_asserted_fails():
    time = np.linspace(0, 1e-3, 100)
    with pytest.raises(MeasureError, match="never asserted"):
        residuals(time, np.zeros(100), np.zeros(100), 0.9)


def test_short_never_released_fails():
    time = np.linspace(0, 1e-3, 100)
    with pytest.raises(MeasureError, match="never falls"):
        residuals(time, np.zeros(100), np.full(100, 1.8), 0.9)


def test_too_few_pulses_fail():
    with pytest.raises(MeasureError, match="at least 10"):
        summary([0.001] * 3)


CSV_HEAD = "row,where,value,unit,netlist\n"


def mismatch_csv(values):
    lines = [f'phase_mismatch,"tt rl={load}.0, 3sigma of 30 samples",{value},%,extracted'
             for load, value in values]
    return CSV_HEAD + "\n".join(lines) + "\n"


def test_worst_mismatch_is_the_largest_magnitude_in_either_order():
    from cuastim_measure.train import worst_mismatch
    values = [(0, -0.56), (0, 0.58), (2500, -0.64), (2500, 0.37)]
    assert worst_mismatch(mismatch_csv(values)) == pytest.approx(-0.64)
    assert worst_mismatch(mismatch_csv(values[::-1])) == pytest.approx(-0.64)
    assert worst_mismatch(mismatch_csv([(0, 0.7), (0, -0.2)])) == pytest.approx(0.7)


def test_worst_mismatch_ignores_other_corners_and_rows():
    from cuastim_measure.train import worst_mismatch
    text = mismatch_csv([(0, 0.3)]) + 'phase_mismatch,"fast_hot rl=0.0, 3sigma of 30 samples",-0.9,%,x\n'
    text += 'current_error,"tt",-4.0,%,x\n'
    assert worst_mismatch(text) == pytest.approx(0.3)


def test_worst_mismatch_missing_or_garbled_fails():
    from cuastim_measure.train import worst_mismatch
    with pytest.raises(MeasureError, match="no phase_mismatch"):
        worst_mismatch(CSV_HEAD)
    with pytest.raises(MeasureError, match="unreadable"):
        worst_mismatch(mismatch_csv([(0, "abc")]))
