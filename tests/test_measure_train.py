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


# balance trains: each pulse as BUSY, its two phases, a sense, and one sense after each
# correction, all in us from the pulse's start
BALANCE_PERIOD = 400e-6
STEP = 0.1e-6
CURRENT = 310e-6


def balance_trace(plans, cathodic=None, anodic=None):
    """Columns of a train from plans, one per pulse: [(residual, (hi, lo), correction), ...].

    Each entry is one sense, and its correction ('cath', 'anod' or None) follows it.
    """
    pulses = len(plans)
    time = np.arange(0, pulses * BALANCE_PERIOD + 20e-6, STEP)
    zeros = lambda: np.zeros_like(time)  # noqa: E731
    data = {name: zeros() for name in ("cath", "anod", "sense", "status_hi", "status_lo",
                                        "busy", "v_ch")}
    current = zeros()
    cathodic = cathodic or [CURRENT] * pulses
    anodic = anodic or [CURRENT] * pulses
    senses = []
    for number, plan in enumerate(plans):
        base = 5e-6 + number * BALANCE_PERIOD
        at = lambda start, end: (time > base + start * 1e-6) & (time < base + end * 1e-6)  # noqa
        data["cath"][at(6, 56)] = 1.8
        data["anod"][at(66, 116)] = 1.8
        current[at(6, 56)] += cathodic[number]
        current[at(66, 116)] -= anodic[number]
        sense_start = 140
        for residual, found, correction in plan:
            data["sense"][at(sense_start, sense_start + 2)] = 1.8
            # CH settles within the sense, and SHORTC halves it as the sense ends
            data["v_ch"][at(sense_start - 3, sense_start + 1)] = residual + 0.1
            data["v_ch"][at(sense_start + 1, sense_start + 2)] = residual
            data["v_ch"][at(sense_start + 2, sense_start + 3)] = residual / 2
            senses.append((base + (sense_start + 2) * 1e-6, found))
            if correction:
                data[correction][at(sense_start + 8, sense_start + 16)] = 1.8
                current[at(sense_start + 8, sense_start + 16)] += \
                    40e-6 * (1 if correction == "cath" else -1)
            sense_start += 40
        data["busy"][at(1, sense_start - 40 + 2.5)] = 1.8

    # each status from the end of its sense to the end of the next
    for (end, found), (following, _) in zip(senses, senses[1:] + [(np.inf, None)]):
        for name, level in zip(("status_hi", "status_lo"), found):
            data[name][(time >= end) & (time < following)] = 1.8 * level
    data["time"] = time
    data["q"] = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * STEP)))
    return data


def test_balance_pulses_known_answer():
    from cuastim_measure.train import balance_pulses
    plans = [[(-0.0021, (0, 0), None)],
             [(-0.0235, (0, 1), "anod"), (-0.0203, (0, 1), "anod"), (-0.0171, (0, 0), None)],
             [(0.0262, (1, 0), "cath"), (0.0229, (1, 0), "cath"), (0.0197, (0, 0), None)]]
    pulses = balance_pulses(balance_trace(plans, cathodic=[310e-6, 312e-6, 308e-6]), 0.9)
    assert len(pulses) == 3
    assert [pulse["q_cath"] for pulse in pulses] == pytest.approx(
        [310e-6 * 50e-6, 312e-6 * 50e-6, 308e-6 * 50e-6], rel=3e-3)
    assert [pulse["q_anod"] for pulse in pulses] == pytest.approx([CURRENT * 50e-6] * 3, rel=3e-3)
    for pulse, plan in zip(pulses, plans):
        assert [residual for _, residual, _ in pulse["senses"]] == \
            pytest.approx([residual for residual, _, _ in plan])
        assert [status for _, _, status in pulse["senses"]] == [found for _, found, _ in plan]
        assert pulse["corrections"] == [polarity for _, _, polarity in plan if polarity]
    # the senses of pulse 2 end 142, 182 and 222 us into it
    assert [moment for moment, _, _ in pulses[1]["senses"]] == pytest.approx(
        [5e-6 + BALANCE_PERIOD + offset * 1e-6 for offset in (142, 182, 222)], abs=STEP)


def plan_of(residuals):
    """One sense a pulse with its status from a +-20 mV window, no correction."""
    return [[(value, (int(value > 0.02), int(value < -0.02)), None)] for value in residuals]


def test_balance_summary_known_answer_in_either_order():
    from cuastim_measure.train import balance_pulses, balance_summary
    values = [-0.002 * (k + 1) for k in range(12)]
    values[4] = 0.031
    found = balance_summary(balance_pulses(balance_trace(plan_of(values)), 0.9),
                            False, 0.02, -0.02, 1e-3)
    assert (found["first"], found["tenth"], found["last"]) == pytest.approx((-0.002, -0.020,
                                                                             -0.024))
    assert (found["worst"], found["worst_pulse"]) == (pytest.approx(0.031), 5)
    assert found["imbalance_pct"] == pytest.approx(0.0, abs=0.05)
    assert (found["corrections"], found["full"]) == (0, 0)
    assert (found["status_errors"], found["correction_errors"]) == (0, 0)
    # the same values backwards: the worst moves with them
    found = balance_summary(balance_pulses(balance_trace(plan_of(values[::-1])), 0.9),
                            False, 0.02, -0.02, 1e-3)
    assert (found["worst"], found["worst_pulse"]) == (pytest.approx(0.031), 8)
    assert found["last_tenth_change"] == pytest.approx(-0.002 - -0.004)


def test_balance_summary_counts_corrections_and_full_pulses():
    from cuastim_measure.train import balance_pulses, balance_summary
    four = [(0.080 - 0.003 * k, (1, 0), "cath") for k in range(4)] + [(0.068, (1, 0), None)]
    plans = plan_of([0.01] * 9) + [four] + [[(0.025, (1, 0), "cath"), (0.019, (0, 0), None)]]
    found = balance_summary(balance_pulses(balance_trace(plans), 0.9), True, 0.02, -0.02, 1e-3)
    assert (found["corrections"], found["full"]) == (5, 1)
    assert found["tenth"] == pytest.approx(0.068)
    assert found["last"] == pytest.approx(0.019)
    assert (found["worst"], found["worst_pulse"]) == (pytest.approx(0.080), 10)
    assert (found["status_errors"], found["correction_errors"]) == (0, 0)


def test_balance_summary_imbalance_from_the_pulses_charges():
    from cuastim_measure.train import balance_pulses, balance_summary
    cathodic = [314.65e-6] * 9 + [310e-6]
    data = balance_trace(plan_of([0.0] * 10), cathodic=cathodic, anodic=[310e-6] * 9 + [314.65e-6])
    found = balance_summary(balance_pulses(data, 0.9), False, 0.02, -0.02, 1e-3)
    assert found["imbalance_first_pct"] == pytest.approx(100 * 4.65 / 312.325, rel=0.02)
    assert found["imbalance_last_pct"] == pytest.approx(-100 * 4.65 / 312.325, rel=0.02)
    assert found["imbalance_pct"] == pytest.approx(0.8 * 100 * 4.65 / 312.325, rel=0.02)
    assert found["net_pc"] == pytest.approx(0.8 * 4.65e-6 * 50e-6 * 1e12, rel=0.02)


def test_balance_summary_errors():
    from cuastim_measure.train import balance_pulses, balance_summary
    plans = plan_of([0.0] * 10)
    # a status that reads inside the window for a high residual, a correction of the
    # wrong sign, and a pulse that stops outside the window after one correction
    plans[1] = [(0.030, (0, 0), None)]
    plans[2] = [(0.030, (1, 0), "anod"), (0.033, (1, 0), None)]
    found = balance_summary(balance_pulses(balance_trace(plans), 0.9), True, 0.02, -0.02, 1e-3)
    assert (found["status_errors"], found["correction_errors"]) == (1, 2)
    # with balancing off every correction is an error, and stopping outside is not
    plans[2] = [(0.030, (1, 0), "cath"), (0.027, (1, 0), None)]
    found = balance_summary(balance_pulses(balance_trace(plans), 0.9), False, 0.02, -0.02, 1e-3)
    assert found["correction_errors"] == 1
    # near a trip point a status is not judged either way
    plans = plan_of([0.0] * 10)
    plans[3] = [(0.0205, (0, 0), None)]
    found = balance_summary(balance_pulses(balance_trace(plans), 0.9), False, 0.02, -0.02, 1e-3)
    assert found["status_errors"] == 0


def test_balance_summary_of_too_few_pulses_or_swapped_trips_fails():
    from cuastim_measure.train import balance_pulses, balance_summary
    pulses = balance_pulses(balance_trace(plan_of([0.0] * 10)), 0.9)
    with pytest.raises(MeasureError, match="at least 10"):
        balance_summary(pulses[:9], False, 0.02, -0.02, 1e-3)
    with pytest.raises(MeasureError, match="wrong order"):
        balance_summary(pulses, False, -0.02, 0.02, 1e-3)


def test_balance_pulses_of_garbled_data_fail():
    from cuastim_measure.train import balance_pulses
    plans = [[(0.025, (1, 0), "cath"), (0.019, (0, 0), None)]] * 2
    data = balance_trace(plans)
    missing = {name: column for name, column in data.items() if name != "busy"}
    with pytest.raises(MeasureError, match="no busy"):
        balance_pulses(missing, 0.9)
    with pytest.raises(MeasureError, match="shape"):
        balance_pulses(dict(data, v_ch=data["v_ch"][:-1]), 0.9)
    broken = dict(data, q=data["q"].copy())
    broken["q"][100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        balance_pulses(broken, 0.9)
    with pytest.raises(MeasureError, match="never rises"):
        balance_pulses(dict(data, busy=np.zeros_like(data["busy"])), 0.9)
    with pytest.raises(MeasureError, match="cathodic and then an anodic"):
        balance_pulses(dict(data, cath=data["anod"], anod=data["cath"]), 0.9)
    cut = data["time"] < BALANCE_PERIOD + 5e-6 + 182.2e-6
    with pytest.raises(MeasureError, match="end of the data"):
        balance_pulses({name: column[cut] for name, column in data.items()}, 0.9)


def test_balance_pulses_out_of_order_or_unmatched_fail():
    from cuastim_measure.train import balance_pulses
    plans = [[(0.025, (1, 0), "cath"), (0.019, (0, 0), None)]] * 2
    data = balance_trace(plans)
    time = data["time"]

    # a sense without its correction
    lost = dict(data, cath=data["cath"].copy())
    lost["cath"][(time > 5e-6 + 147e-6) & (time < 5e-6 + 157e-6)] = 0.0
    with pytest.raises(MeasureError, match="2 senses for 0 corrections"):
        balance_pulses(lost, 0.9)

    # the correction moved before its sense
    early = dict(data, cath=data["cath"].copy())
    early["cath"][(time > 5e-6 + 147e-6) & (time < 5e-6 + 157e-6)] = 0.0
    early["cath"][(time > 5e-6 + 125e-6) & (time < 5e-6 + 133e-6)] = 1.8
    with pytest.raises(MeasureError, match="out of order"):
        balance_pulses(early, 0.9)

    # five corrections
    five = [(0.1, (1, 0), "cath")] * 5 + [(0.08, (1, 0), None)]
    with pytest.raises(MeasureError, match="5 corrections"):
        balance_pulses(balance_trace([five]), 0.9)

    # a phase that runs past the end of BUSY
    late = dict(data, busy=data["busy"].copy())
    late["busy"][(time > 5e-6 + 100e-6) & (time < BALANCE_PERIOD)] = 0.0
    with pytest.raises(MeasureError, match="crosses the edge of BUSY"):
        balance_pulses(late, 0.9)


# steady-state calibration of g_anod

def settling(levels, start, tau=14.0):
    """Imbalance of each pulse of a train whose residual settles from start to the last level."""
    pulses = np.arange(len(levels))
    return np.asarray(levels) + (start - np.asarray(levels)) * np.exp(-pulses / tau)


def test_steady_imbalance_is_the_mean_of_the_last_pulses():
    from cuastim_measure.train import steady_imbalance
    each = settling([-0.776] * 80, -0.850)
    assert steady_imbalance(each, 10, 0.002) == pytest.approx(-0.776, abs=1e-3)
    each = np.r_[np.full(70, 5.0), np.full(5, -0.70), np.full(5, -0.71)]
    assert steady_imbalance(each, 5, 0.02) == pytest.approx(-0.71)


def test_steady_imbalance_of_an_unsettled_train_fails():
    from cuastim_measure.train import steady_imbalance
    with pytest.raises(MeasureError, match="not settled"):
        steady_imbalance(settling([-0.776] * 30, -0.850), 10, 0.002)
    with pytest.raises(MeasureError, match="at least 20"):
        steady_imbalance([-0.776] * 19, 10, 0.002)
    with pytest.raises(MeasureError, match="NaN"):
        steady_imbalance([-0.776] * 19 + [np.nan], 10, 0.002)


def loop_train(own, share):
    """Steady imbalance against gain for a model that carries own percent at gain 1, where
    the residual takes back 1 - share of the one-pulse change that the gain makes."""
    from cuastim_measure.train import imbalance_pct
    calls = []

    def measure(gain):
        calls.append(gain)
        one_pulse = float(imbalance_pct([2 + own / 100], [gain * (2 - own / 100)])[0])
        return own + share * (one_pulse - own)
    return measure, calls


@pytest.mark.parametrize("target", [-0.851, 1.5, -1.5])
def test_steady_gain_reaches_the_target_in_steady_state(target):
    from cuastim_measure.train import steady_gain
    measure, calls = loop_train(own=-0.38, share=0.9)
    gain, readings = steady_gain(measure, target, 0.002, 6)
    assert abs(measure(gain) - target) <= 0.002
    assert readings[0] == (1.0, pytest.approx(-0.38))
    assert [entry[0] for entry in readings] == calls[:-1]
    assert 2 <= len(readings) <= 4
    # a larger anodic charge lowers the imbalance
    assert (gain > 1) == (target < -0.38)


def test_steady_gain_already_on_target_runs_once():
    from cuastim_measure.train import steady_gain
    measure, calls = loop_train(own=-0.851, share=0.9)
    gain, readings = steady_gain(measure, -0.851, 0.002, 6)
    assert gain == 1.0 and len(readings) == 1 and calls == [1.0]


def test_steady_gain_that_never_closes_in_fails():
    from cuastim_measure.train import steady_gain
    # a gain that moves the imbalance the wrong way runs away
    measure, _ = loop_train(own=-0.38, share=-0.9)
    with pytest.raises(MeasureError, match="after 6 runs"):
        steady_gain(measure, -0.851, 0.002, 6)
    with pytest.raises(MeasureError, match="cannot calibrate"):
        steady_gain(measure, -0.851, 0.002, 0)
