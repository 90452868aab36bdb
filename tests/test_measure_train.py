import numpy as np
import pytest

from cuastim_measure import MeasureError
from cuastim_measure.train import pulse_charges, residuals, summary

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


# pulses as the train runs them: SHORT released 5 us after each period's start, cathodic 10 to
# 60 us, anodic 70 to 120 us, SHORT again at 121 us; the current follows each control 20 ns late
# with a 30 ns edge, and BALEN's discharge flows while SHORT is asserted
FINE = 5e-9
SAMPLE = 0.5e-6
CATH_ON, CATH_OFF, ANOD_ON, ANOD_OFF, SHORT_ON = 10e-6, 60e-6, 70e-6, 120e-6, 121e-6


def charge_train(cathodic, anodic, discharge=50e-6):
    """time, running charge, cath, anod and SHORT sampled every 0.5 us, and the exact charges."""
    pulses = len(cathodic)
    fine = np.arange(0, pulses * PERIOD + 10e-6, FINE)
    phase = np.mod(fine, PERIOD)
    number = np.minimum((fine // PERIOD).astype(int), pulses - 1)
    last = fine >= pulses * PERIOD
    gate = lambda on, off, lag=0.0: np.clip(  # noqa: E731
        np.minimum(phase - on - lag, off + lag - phase) / 30e-9 + 0.5, 0, 1) * ~last
    cath = 1.8 * gate(CATH_ON, CATH_OFF)
    anod = 1.8 * gate(ANOD_ON, ANOD_OFF)
    short = np.where((phase > RELEASE) & (phase < SHORT_ON) & ~last, 0.0, 1.8)
    current = (np.asarray(cathodic)[number] * gate(CATH_ON, CATH_OFF, 20e-9)
               - np.asarray(anodic)[number] * gate(ANOD_ON, ANOD_OFF, 20e-9))
    current += np.where(short > 0.9, discharge * np.exp(-np.mod(phase - SHORT_ON, PERIOD) / 5e-6), 0)
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(fine)
    charge = np.concatenate(([0.0], np.cumsum(steps)))
    coarse = np.arange(0, fine[-1], SAMPLE)
    exact_cath = [np.sum(steps[(number[1:] == k) & (phase[1:] > 5e-6) & (phase[1:] < 65e-6)])
                  for k in range(pulses)]
    exact_anod = [-np.sum(steps[(number[1:] == k) & (phase[1:] > 65e-6) & (phase[1:] < 120.9e-6)])
                  for k in range(pulses)]
    sampled = [np.interp(coarse, fine, column) for column in (charge, cath, anod, short)]
    return coarse, *sampled, np.array(exact_cath), np.array(exact_anod)


def test_pulse_charges_known_answer_and_balen_left_out():
    cathodic, anodic = [310e-6, 309e-6, 311e-6], [308e-6, 310e-6, 305e-6]
    time, charge, cath, anod, short, exact_cath, exact_anod = charge_train(cathodic, anodic)
    q_cath, q_anod = pulse_charges(time, charge, cath, anod, short, 0.9)
    assert q_cath == pytest.approx(exact_cath, rel=1e-6)
    assert q_anod == pytest.approx(exact_anod, rel=1e-6)
    # 50 us of each current with both edges, none of BALEN's discharge
    assert q_cath == pytest.approx(np.array(cathodic) * 50e-6, rel=2e-4)
    assert q_anod == pytest.approx(np.array(anodic) * 50e-6, rel=2e-4)


def test_pulse_charges_same_without_discharge():
    cathodic, anodic = [310e-6] * 3, [308e-6] * 3
    with_discharge = charge_train(cathodic, anodic, discharge=1e-3)
    without = charge_train(cathodic, anodic, discharge=0.0)
    found = pulse_charges(*with_discharge[:5], 0.9)
    assert found[0] == pytest.approx(pulse_charges(*without[:5], 0.9)[0], rel=1e-9)
    assert found[1] == pytest.approx(pulse_charges(*without[:5], 0.9)[1], rel=1e-9)


def test_pulse_charges_guard_into_the_short_fails():
    time, charge, cath, anod, short, _, _ = charge_train([310e-6] * 2, [308e-6] * 2)
    with pytest.raises(MeasureError, match="guard"):
        pulse_charges(time, charge, cath, anod, short, 0.9, guard=2e-6)


def test_pulse_charges_anodic_first_fails():
    time, charge, cath, anod, short, _, _ = charge_train([310e-6] * 2, [308e-6] * 2)
    with pytest.raises(MeasureError, match="follow"):
        pulse_charges(time, charge, anod, cath, short, 0.9)


def test_pulse_charges_missing_phase_fails():
    time, charge, cath, anod, short, _, _ = charge_train([310e-6] * 2, [308e-6] * 2)
    anod[time > PERIOD] = 0.0
    with pytest.raises(MeasureError, match="pulse 2: 1 cathodic and 0 anodic"):
        pulse_charges(time, charge, cath, anod, short, 0.9)


def test_pulse_charges_cut_train_fails():
    time, charge, cath, anod, short, _, _ = charge_train([310e-6] * 2, [308e-6] * 2)
    cut = time < PERIOD + 100e-6
    with pytest.raises(MeasureError, match="end"):
        pulse_charges(time[cut], charge[cut], cath[cut], anod[cut], short[cut], 0.9)


def test_imbalance_known_answer():
    from cuastim_measure.train import imbalance_pct
    found = imbalance_pct([15.5e-9, 15.4e-9], [15.4e-9, 15.5e-9])
    assert found == pytest.approx([100 * 0.1 / 15.45, -100 * 0.1 / 15.45])


def test_imbalance_of_a_reversed_phase_fails():
    from cuastim_measure.train import imbalance_pct
    with pytest.raises(MeasureError, match="own direction"):
        imbalance_pct([15.5e-9], [-15.4e-9])
    with pytest.raises(MeasureError, match="equal"):
        imbalance_pct([15.5e-9, 1e-9], [15.4e-9])


def test_imbalance_from_charges_of_a_train():
    from cuastim_measure.train import imbalance_pct
    cathodic, anodic = [310e-6] * 3, [308e-6] * 3
    found = imbalance_pct(*pulse_charges(*charge_train(cathodic, anodic)[:5], 0.9))
    assert found == pytest.approx([100 * 2 / 309] * 3, abs=0.01)


def test_anodic_gain_reaches_the_target():
    from cuastim_measure.train import anodic_gain, imbalance_pct
    assert anodic_gain(0.0, 0.0) == pytest.approx(1.0)
    assert anodic_gain(0.0, -0.638) == pytest.approx(2.00638 / 1.99362)
    # a pulse that carries +0.12 % on its own, its anodic charge scaled, carries the target
    q_cath, q_anod = 15.5e-9, 15.5e-9 * 1.9988 / 2.0012
    for target in (-0.638, 0.5, 1.5):
        gain = anodic_gain(float(imbalance_pct([q_cath], [q_anod])[0]), target)
        assert imbalance_pct([q_cath], [gain * q_anod])[0] == pytest.approx(target, rel=1e-9)


def test_anodic_gain_out_of_range_fails():
    from cuastim_measure.train import anodic_gain
    with pytest.raises(MeasureError, match="between"):
        anodic_gain(0.0, 250.0)


def sleep_trace(asleep_after):
    """SHORT as in train(), and SLEEP from 10 us into each short to 2 us before the next release."""
    time, _, short = train([0.0] * len(asleep_after))
    sleep = np.zeros_like(time)
    for number, asleep in enumerate(asleep_after):
        start = number * PERIOD + END + 10e-6
        sleep[asleep & (time > start) & (time < start + PERIOD - END + RELEASE - 12e-6)] = 1.8
    return time, sleep, short


def test_slept_known_answer_in_either_order():
    from cuastim_measure.train import slept
    pattern = [True, False, True, True, False, False, True, False, False, False, True, True]
    assert list(slept(*sleep_trace(pattern), 0.9)) == pattern
    assert list(slept(*sleep_trace(pattern[::-1]), 0.9)) == pattern[::-1]
    assert list(slept(*sleep_trace([False] * 12), 0.9)) == [False] * 12


def test_slept_counts_the_sleep_after_reset_for_no_pulse():
    from cuastim_measure.train import slept
    time, sleep, short = sleep_trace([True] * 3)
    sleep[(time > 1e-6) & (time < 3e-6)] = 1.8
    assert list(slept(time, sleep, short, 0.9)) == [True] * 3


def test_sleep_while_short_is_released_fails():
    from cuastim_measure.train import slept
    time, sleep, short = sleep_trace([True] * 3)
    sleep[(time > PERIOD + 60e-6) & (time < PERIOD + 61e-6)] = 1.8
    with pytest.raises(MeasureError, match="released"):
        slept(time, sleep, short, 0.9)


def test_slept_of_a_garbled_trace_fails():
    from cuastim_measure.train import slept
    time, sleep, short = sleep_trace([True] * 3)
    with pytest.raises(MeasureError, match="shape"):
        slept(time, sleep[:-1], short, 0.9)
    sleep[40] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        slept(time, sleep, short, 0.9)
