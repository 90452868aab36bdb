import dataclasses
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from cuastim_measure import MeasureError
from cuastim_measure import sequence
from cuastim_measure.sequence import (Settings, Stimulus, edge, reference, reset_fall,
                                       reset_rise)
from cuastim_measure.wrdata import read

ROOT = Path(__file__).resolve().parents[1]
STIMULUS = ROOT / "tests" / "cases" / "seqbench" / "short.json"
STANDBY = ROOT / "tests" / "cases" / "seqbench" / "standby.json"
BALANCE = ROOT / "tests" / "cases" / "seqbench" / "balance.json"

spec = importlib.util.spec_from_file_location("seqbench", ROOT / "benches" / "seqbench.py")
seqbench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seqbench)

HIGH = 1.8
STEP = 10e-6
EDGE = 1e-9
QUARTER = 0.25e-6
VINT = 2.1
RESIDUAL = 0.03


def level(cath=0, anod=0, short=0, dac=0, busy=1, sleep=0, sense=0, status=(0, 0),
          answer=(0, 0)):
    """Pins, then the comparator's HI and LO; SHORTR stays closed in the sense."""
    return (cath, anod, short, int(short or sense), dac, busy, sleep, sense, *status, *answer)


IDLE = level(short=1, busy=0)
ASLEEP = level(short=1, busy=0, sleep=1)


def pulse_levels(start, code, cath, gap, anod, short, wake=False, after=IDLE, status=(0, 0),
                 answer=(0, 0)):
    """(time, levels) at the first edge of every phase, then after.

    The comparator gives answer through the sense.
    """
    if wake:
        order = [(sequence.WAKE_CYCLES, level(short=1, status=status)),
                 (1, level(status=status)),
                 (2, level(dac=31, status=status)),
                 (1, level(status=status)),
                 (sequence.SETTLE_CYCLES, level(short=1, status=status)),
                 (1, level(status=status))]
    else:
        order = [(1, level(status=status))]
    order += [(4, level(dac=code, status=status)),
              (cath, level(cath=1, dac=code, status=status)),
              (max(gap, 1), level(dac=code, status=status)),
              (anod, level(anod=1, dac=code, status=status)),
              (1, level(dac=code, status=status)),
              (1, level(status=status)),
              (short, level(short=1, status=status)),
              (2, level(sense=1, status=status, answer=answer))]
    return _levels(start, order, after)


def correction_levels(start, code, width, polarity, short, status, answer=(0, 0), after=None):
    """(time, levels) of one correction from its release, then after (idle with the new status)."""
    phase = level(cath=1, dac=code, status=status) if polarity == "cathodic" else \
        level(anod=1, dac=code, status=status)
    order = [(1, level(status=status)), (4, level(dac=code, status=status)), (width, phase),
             (1, level(dac=code, status=status)), (1, level(status=status)),
             (short, level(short=1, status=status)),
             (2, level(sense=1, status=status, answer=answer))]
    return _levels(start, order, level(short=1, busy=0, status=answer) if after is None else after)


def _levels(start, order, after):
    levels, cycle = [], start
    for length, pins in order:
        if length:
            levels.append((edge(cycle), pins))
        cycle += length
    return levels + [(edge(cycle), after)]


def short_levels():
    # a trigger rising in cycle k starts a pulse at k + 3, behind two
    # synchronising flops and the edge detect
    first = pulse_levels(2 + 3, 5, 2, 0, 2, 1)

    # the trigger in cycle 20 meets a zero cathodic width and starts nothing

    # the reset clears the outputs a quarter cycle into cycle 34, in the cathodic phase
    cut = reset_fall(34)
    second = [level for level in pulse_levels(26 + 3, 7, 1, 0, 1, 0) if level[0] < cut]
    return [(0.0, IDLE)] + first + second + [(cut, IDLE)]


def standby_levels():
    # standby_en rises in cycle 3, so sleep rises on the edge of cycle 4, and
    # the trigger in cycle 6 wakes the channel; the one in cycle 12 falls in the wake
    levels = [(0.0, IDLE), (edge(4), ASLEEP)]
    levels += pulse_levels(9, 5, 2, 0, 2, 1, wake=True, after=ASLEEP)

    # standby_en falls in cycle 46 with the channel asleep, the trigger in
    # cycle 53 wakes it, and the reset in cycle 60 cuts the wake
    cut = reset_fall(60)
    levels += [level for level in pulse_levels(56, 5, 2, 0, 2, 1, wake=True) if level[0] < cut]
    levels.append((cut, IDLE))

    # standby_en rises again in cycle 63, the trigger in cycle 66 wakes the channel
    levels.append((edge(64), ASLEEP))
    levels += pulse_levels(69, 5, 2, 0, 2, 1, wake=True, after=ASLEEP)

    # a reset while asleep, asleep again on the first edge after it
    return levels + [(reset_fall(107), IDLE), (edge(108), ASLEEP)]


HI, LO = (1, 0), (0, 1)


def balance_levels():
    # the step in the gap (cycle 11) reads hi on the edge of cycle 18, so one
    # cathodic correction of 6 cycles at code 5 follows, and its sense reads within
    levels = [(0.0, IDLE)]
    levels += pulse_levels(5, 9, 1, 0, 1, 1, answer=HI)[:-1]
    levels += correction_levels(18, 5, 6, "cathodic", 1, HI)

    # the packet of 0.24 nC refuses the trigger seen in cycle 41

    # balancing off and no short: the step in the sense's last cycle (60) reads
    # lo on the edge of cycle 61, which the status holds until the reset in cycle 66
    sense = pulse_levels(49, 9, 1, 0, 1, 0, after=level(short=1, busy=0, status=LO))
    sense[-2:-1] = [(edge(59), level(sense=1)), (edge(60) + 0.5e-6, level(sense=1, answer=LO))]
    levels += sense
    return levels + [(reset_fall(66), IDLE)]


CASES = {STIMULUS: (short_levels, 38), STANDBY: (standby_levels, 111),
         BALANCE: (balance_levels, 70)}
NAMES = ("cath", "anod", "shortc", "shortr", "dac", "busy", "sleep", "sense", "status_hi",
         "status_lo", "hi", "lo")


def ideal_trace(case=STIMULUS):
    """A case as ideal pins, comparator, electrode current and V_INT, in the bench's wrdata columns.

    Every change falls on a quarter cycle, and each quarter cycle is sampled
    half an edge before and after, so a change is a 1 ns ramp centred on its edge.
    """
    build, cycles = CASES[case]
    levels = build()
    changes = [time for time, _ in levels]
    quarters = np.arange(1, round(edge(cycles) / QUARTER) + 1) * QUARTER
    time = np.sort(np.concatenate(([0.0], quarters - EDGE / 2, quarters + EDGE / 2)))
    pins = np.array([levels[np.searchsorted(changes, moment, side="right") - 1][1]
                     for moment in time])
    columns = dict(zip(NAMES, pins.T))

    data = {"time": time}
    for name, values in columns.items():
        if name != "dac":
            data[name] = HIGH * values
    dac = columns["dac"]
    for bit in range(5):
        data[f"d{bit}"] = HIGH * ((dac >> bit) & 1)
    data["ch"] = RESIDUAL * (columns["hi"] - columns["lo"])

    # signs as the bench's probes read them, cathodic positive in ie
    data["ie"] = STEP * dac * (columns["cath"] - columns["anod"])
    data["ich"] = -data["ie"]
    data["iref"] = data["ie"].copy()
    data["vint"] = VINT * (1 - columns["sleep"])
    return data


def write(path, data):
    names = list(sequence.COLUMNS)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(names), comments="")
    return path


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    return write(tmp_path_factory.mktemp("seqbench") / "short.txt", ideal_trace())


def cycles(first, stop):
    return edge(first), edge(stop)


def edited(tmp_path, change, case=STIMULUS):
    data = ideal_trace(case)
    change(data)
    return write(tmp_path / "trace.txt", data)


def failed(path, stimulus=STIMULUS):
    return [check for check in sequence.run_checks(stimulus, path) if not check.passed]


def names(checks):
    return " | ".join(check.name for check in checks)


def cycles_off(check):
    return float(re.search(r"([-+][0-9.]+) cycles", check.detail)[1])


def between(data, start, stop):
    return (data["time"] >= start) & (data["time"] <= stop)


# the ideal trace

def test_ideal_trace_is_small(trace):
    assert len(read(trace)["time"]) < 400


def test_known_good_trace_passes(trace):
    checks = sequence.run_checks(STIMULUS, trace)
    assert [check for check in checks if not check.passed] == []
    assert len(checks) == 34


def test_phase_charge_known_answer(trace):
    stimulus = Stimulus.load(STIMULUS)
    pulse = reference(stimulus).pulses[0]
    data = sequence.read_trace(trace, stimulus)
    cathodic, anodic = sequence.phase_charges(data, pulse)
    assert cathodic == pytest.approx(100e-12, rel=1e-3)
    assert anodic == pytest.approx(100e-12, rel=1e-3)


def test_swapped_phases_are_counted(tmp_path):
    def swap(data):
        data["cath"], data["anod"] = data["anod"].copy(), data["cath"].copy()
    found = failed(edited(tmp_path, swap))
    assert "cathodic" in names(found) and "anodic" in names(found)
    assert "charge" not in names(found)


def test_reversed_current_is_counted(tmp_path):
    def reverse(data):
        data["ie"] = -data["ie"]
    found = failed(edited(tmp_path, reverse))
    assert len(found) == 2
    assert "cathodic charge" in found[0].name and "anodic charge" in found[1].name


@pytest.mark.parametrize("scale, count", [(2.0, 2), (0.5, 2), (1.02, 0)])
def test_charge_scale(tmp_path, scale, count):
    def scaled(data):
        data["ie"] = scale * data["ie"]
    assert len(failed(edited(tmp_path, scaled))) == count


def test_missing_cathodic_cycle_is_counted(tmp_path):
    def drop(data):
        inside = between(data, *cycles(11, 12))
        data["cath"][inside] = 0.0
        data["ie"][inside] = 0.0
    # the settings change in cycle 18, in the sense, so the latch check sees it too
    found = failed(edited(tmp_path, drop))
    assert len(found) == 3
    assert found[0].name.endswith("cathodic") and "cycle 11 reads" in found[0].detail
    assert found[1].name.endswith("latched settings")
    assert found[2].name.endswith("cathodic charge")
    assert cycles_off(found[2]) == pytest.approx(-1.0, abs=0.1)


def test_late_anodic_edge_is_counted(tmp_path):
    def late(data):
        inside = between(data, *cycles(15, 16))
        data["anod"][inside] = 1.8
        data["ie"][inside] = -50e-6
    found = failed(edited(tmp_path, late))
    assert len(found) == 3
    assert found[0].name.endswith("trail") and "cycle 15 reads" in found[0].detail
    assert found[2].name.endswith("anodic charge")
    assert cycles_off(found[2]) == pytest.approx(1.0, abs=0.1)


def test_cath_and_anod_together_is_counted(tmp_path):
    def overlap(data):
        data["anod"][between(data, *cycles(11, 12))] = 1.8
    found = failed(edited(tmp_path, overlap))
    assert "cath and anod never together" in names(found)


def close(data, inside, names=("shortc", "shortr")):
    for name in names:
        data[name][inside] = HIGH


def test_short_overlapping_dac_is_counted(tmp_path):
    found = failed(edited(tmp_path, lambda data: close(data, between(data, *cycles(15, 16)))))
    found = {check.name: check.detail for check in found}
    assert any(name.endswith("trail") for name in found)
    for name in ("shortc", "shortr"):
        assert "15.5" in found[f"{name} never with a non-zero dac"]
        assert "rises at 15.5" in found[f"{name} rises only after a whole cycle with dac at zero"]


@pytest.mark.parametrize("name", ["shortc", "shortr"])
def test_one_short_overlapping_dac_is_counted(tmp_path, name):
    found = failed(edited(tmp_path, lambda data: close(data, between(data, *cycles(15, 16)),
                                                        [name])))
    assert f"{name} never with a non-zero dac" in names(found)
    assert f"{name} rises only after a whole cycle with dac at zero" in names(found)
    assert (name == "shortc") == ("shortc never without shortr" in names(found))


# edge rules, with the first pulse's release in cycle 5 and dead cycle in 16

SHORTC_RULE = "shortc rises only after a whole cycle with dac at zero"
SHORTR_RULE = "shortr rises only after a whole cycle with dac at zero"
DAC_RULE = "dac rises only after a whole cycle with shortc low"


def test_dead_cycle_dropped_is_counted(tmp_path):
    found = failed(edited(tmp_path, lambda data: close(data, between(data, *cycles(16, 17)))))
    assert [check.name for check in found][-2:] == [SHORTC_RULE, SHORTR_RULE]
    assert "dead" in names(found)
    assert "never with a non-zero dac" not in names(found)
    assert "16.5" in found[-1].detail and "0.5 ns after dac" in found[-1].detail


def test_short_late_in_the_dead_cycle_is_counted(tmp_path):
    # the mid-cycle samples still read the dead cycle, so only the edge rule sees it
    found = failed(edited(tmp_path, lambda data: close(
        data, between(data, edge(16) + 0.75e-6, edge(17)), ["shortr"])))
    assert [check.name for check in found] == [SHORTR_RULE]
    assert "rises at 17.25" in found[0].detail


def test_dac_early_in_the_release_cycle_is_counted(tmp_path):
    def early(data):
        inside = between(data, edge(5) + 0.75e-6, edge(6))
        for bit in (0, 2):
            data[f"d{bit}"][inside] = 1.8
    found = failed(edited(tmp_path, early))
    assert [check.name for check in found] == [DAC_RULE, DAC_RULE.replace("shortc", "shortr")]


def test_unresolved_edge_is_counted(tmp_path):
    def sparse(data):
        keep = ~between(data, edge(17) - 0.2e-6, edge(17) + 0.2e-6)
        for name in data:
            data[name] = data[name][keep]
    found = failed(edited(tmp_path, sparse))
    assert [check.name for check in found] == [SHORTC_RULE, SHORTR_RULE]
    assert "not resolved" in found[0].detail and "not resolved" in found[1].detail


def test_short_at_a_reset_is_not_an_edge_fault(trace):
    # the reset in cycle 34 closes the switches as it turns the dac off
    stimulus = Stimulus.load(STIMULUS)
    data = sequence.read_trace(trace, stimulus)
    for name in ("shortc", "shortr"):
        rises = data["time"][np.flatnonzero(np.diff((data[name] > 0.9).astype(int)) > 0) + 1]
        assert any(abs(at - reset_fall(34)) < 1e-9 for at in rises)
    found = [check for check in sequence.check(stimulus, data)
             if check.name in (SHORTC_RULE, SHORTR_RULE)]
    assert len(found) == 2 and all(check.passed for check in found)


def test_unclear_level_is_counted(tmp_path):
    def halfway(data):
        data["busy"][between(data, *cycles(7, 8))] = 0.9
    found = failed(edited(tmp_path, halfway))
    assert found[0].name.endswith("lead") and "unclear" in found[0].detail


@pytest.mark.parametrize("ch, ref, pin", [(5e-6, 2e-6, "CH"), (2e-6, 5e-6, "REF")])
def test_reset_current_names_the_worst_pin(tmp_path, ch, ref, pin):
    def leak(data):
        inside = between(data, edge(34) + 0.5e-6, edge(35))
        data["ich"][inside] = ch
        data["iref"][inside] = ref
    found = failed(edited(tmp_path, leak))
    assert len(found) == 1
    assert found[0].name.endswith("current")
    assert f"at {pin} reaches 5.000 uA" in found[0].detail


# input that can't give a figure

def test_missing_trace_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        sequence.run_checks(STIMULUS, tmp_path / "absent.txt")


def test_missing_stimulus_fails(tmp_path, trace):
    with pytest.raises(MeasureError, match="not found"):
        sequence.run_checks(tmp_path / "absent.json", trace)


def test_garbled_trace_fails(tmp_path, trace):
    lines = trace.read_text().splitlines()
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e", "x", 1)
    path = tmp_path / "trace.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        sequence.run_checks(STIMULUS, path)


def test_missing_column_fails(tmp_path, trace):
    lines = trace.read_text().splitlines()
    path = tmp_path / "trace.txt"
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="no column 'vint'"):
        sequence.run_checks(STIMULUS, path)


def test_short_trace_fails(tmp_path, trace):
    lines = trace.read_text().splitlines()
    path = tmp_path / "trace.txt"
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="the stimulus runs to"):
        sequence.run_checks(STIMULUS, path)


@pytest.mark.parametrize("text", ["", "{", '{"cycles": 38}',
                                  STIMULUS.read_text().replace("[34, 34]", "[34, 33]")])
def test_garbled_stimulus_fails(tmp_path, trace, text):
    path = tmp_path / "stimulus.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        sequence.run_checks(path, trace)


# the reference

def stimulus(settings, triggers, resets=(), cycles=60, standby=()):
    return Stimulus(cycles, 1, settings, list(triggers), list(resets), list(standby))


def short_pins(pins):
    """cath, anod, shortc, shortr, dac, busy, sense of each cycle."""
    return [(pin.cath, pin.anod, pin.shortc, pin.shortr, pin.dac, pin.busy, pin.sense)
            for pin in pins]


def test_reference_smallest_pulse():
    # no short phase, so the sense follows the dead cycle
    expected = reference(stimulus([(-1, Settings(9, 1, 0, 1, 0))], [(4, 6)]))
    assert [pulse.start for pulse in expected.pulses] == [7]
    assert short_pins(expected.pins[7:21]) == [(0, 0, 0, 0, 0, 1, 0)] + [
        (0, 0, 0, 0, 9, 1, 0)] * 4 + [
        (1, 0, 0, 0, 9, 1, 0), (0, 0, 0, 0, 9, 1, 0), (0, 1, 0, 0, 9, 1, 0),
        (0, 0, 0, 0, 9, 1, 0), (0, 0, 0, 0, 0, 1, 0), (0, 0, 0, 1, 0, 1, 1),
        (0, 0, 0, 1, 0, 1, 1), (0, 0, 1, 1, 0, 0, 0), (0, 0, 1, 1, 0, 0, 0)]
    assert expected.pulses[0].senses == [(19, 0, 0)]


@pytest.mark.parametrize("widths", [(0, 1, 1, 1), (1, 1, 0, 1), (0, 0, 0, 0)])
def test_reference_refuses_zero_phase(widths):
    expected = reference(stimulus([(-1, Settings(9, *widths))], [(4, 6)]))
    assert expected.pulses == [] and expected.refused == [7]
    assert set(expected.pins) == {sequence.IDLE}


def test_reference_ignores_trigger_in_pulse_and_in_its_last_cycle():
    # the pulse takes cycles 7 to 26, its sense 25 and 26
    settings = [(-1, Settings(9, 3, 2, 3, 3))]
    expected = reference(stimulus(settings, [(4, 6), (10, 11), (22, 23), (24, 25)]))
    assert [pulse.end for pulse in expected.pulses] == [27]
    assert [cycle for cycle, _ in expected.ignored] == [13, 25, 27]
    expected = reference(stimulus(settings, [(4, 6), (25, 26)]))
    assert [pulse.start for pulse in expected.pulses] == [7, 28]


def test_reference_latches_at_the_start():
    settings = [(-1, Settings(9, 3, 2, 3, 3)), (8, Settings(2, 1, 1, 1, 1))]
    pulse, second = reference(stimulus(settings, [(4, 6), (30, 31)])).pulses
    assert pulse.settings == Settings(9, 3, 2, 3, 3)
    assert second.settings == Settings(2, 1, 1, 1, 1)


def test_reference_reset_cuts_the_pulse():
    expected = reference(stimulus([(-1, Settings(9, 3, 2, 3, 3))], [(4, 6)], [(13, 14)]))
    assert expected.pulses[0].cut == 13
    assert expected.pins[12].cath == 1
    assert all(pins == sequence.IDLE for pins in expected.pins[13:])

    # the pulse takes cycles 7 to 26, so a reset in cycle 26 cuts its sense
    # before the sampling edge, and one in cycle 27 finds it over
    expected = reference(stimulus([(-1, Settings(9, 3, 2, 3, 3))], [(4, 6)], [(26, 26)]))
    assert expected.pulses[0].cut == 26 and expected.pulses[0].sensed == []
    expected = reference(stimulus([(-1, Settings(9, 3, 2, 3, 3))], [(4, 6)], [(27, 28)]))
    assert expected.pulses[0].cut is None and expected.pulses[0].sensed == [(27, 0, 0)]


def test_reference_trigger_held_through_power_up():
    # high from time zero until cycle 8, then a rise in cycle 10
    expected = reference(stimulus([(-1, Settings(9, 3, 2, 3, 3))], [(-1, 8), (10, 12)]))
    assert [pulse.start for pulse in expected.pulses] == [13]
    assert set(expected.pins[:13]) == {sequence.IDLE}


def test_reference_trigger_held_through_reset():
    # the reset in cycle 10 cuts the pulse from cycle 7 with the trigger high
    # until cycle 20, so only the rise in cycle 22 starts another
    settings = [(-1, Settings(9, 3, 2, 3, 3))]
    expected = reference(stimulus(settings, [(4, 20), (22, 24)], [(10, 11)]))
    assert [(pulse.start, pulse.cut) for pulse in expected.pulses] == [(7, 10), (25, None)]
    assert set(expected.pins[10:25]) == {sequence.IDLE}


@pytest.mark.parametrize("rise, starts", [(11, [28]), (12, [15, 28])])
def test_reference_trigger_rising_at_the_end_of_a_reset(rise, starts):
    # rst_n rises three quarters into cycle 11, after a rise in cycle 11 and
    # before one in cycle 12, so the first is never seen low
    settings = [(-1, Settings(9, 1, 0, 1, 0))]
    expected = reference(stimulus(settings, [(rise, 20), (25, 26)], [(10, 11)]))
    assert [pulse.start for pulse in expected.pulses] == starts


def test_held_trigger_in_the_stimulus_file(tmp_path):
    held = Stimulus(20, 1, [(-1, Settings(9, 1, 0, 1, 0))], [(-1, 6), (8, 9)])
    path = tmp_path / "stimulus.json"
    path.write_text(held.to_json())
    loaded = Stimulus.load(path)
    assert loaded.triggers == [(-1, 6), (8, 9)]
    assert [pulse.start for pulse in reference(loaded).pulses] == [11]
    with pytest.raises(MeasureError, match="overlaps"):
        Stimulus(20, 1, held.settings, [(-2, 6)]).validate()


# standby

@pytest.fixture(scope="module")
def standby_trace(tmp_path_factory):
    return write(tmp_path_factory.mktemp("seqbench") / "standby.txt", ideal_trace(STANDBY))


# the trigger seen in the first wake is checked until the next pulse, in cycle 56
IN_WAKE = "trigger seen at cycle 15 during pulse 1 at cycle 9 from standby (code 5, widths 2/0/2/1)"


def standby_failed(tmp_path, change):
    return failed(edited(tmp_path, change, STANDBY), STANDBY)


def test_standby_case_passes(standby_trace):
    checks = sequence.run_checks(STANDBY, standby_trace)
    assert [check for check in checks if not check.passed] == []
    assert len(checks) == 58
    assert checks[-5].name == "V_INT below 0.1 V after 8 cycles asleep"


def test_standby_charge_known_answer(standby_trace):
    # the fill's full scale runs in the dummy path, so the electrode sees the code alone
    stimulus = Stimulus.load(STANDBY)
    data = sequence.read_trace(standby_trace, stimulus)
    for pulse in (pulse for pulse in reference(stimulus).pulses if pulse.cut is None):
        assert pulse.wake
        cathodic, anodic = sequence.phase_charges(data, pulse)
        assert cathodic == pytest.approx(100e-12, rel=1e-3)
        assert anodic == pytest.approx(100e-12, rel=1e-3)


def test_sleep_in_the_short_phase_is_counted(tmp_path):
    # sleep as soon as the first pulse's short begins, in cycle 43
    def early(data):
        data["sleep"][between(data, *cycles(43, 44))] = HIGH
    found = standby_failed(tmp_path, early)
    assert [check.name for check in found] == [
        "pulse 1 at cycle 9 from standby (code 5, widths 2/0/2/1) short", IN_WAKE]
    assert "cycle 43 reads" in found[0].detail and "sleep 1" in found[0].detail


def test_sleep_with_short_low_is_counted(tmp_path):
    def release(data):
        data["sleep"][between(data, *cycles(19, 20))] = HIGH
    found = standby_failed(tmp_path, release)
    assert [check.name for check in found] == [
        "pulse 1 at cycle 9 from standby (code 5, widths 2/0/2/1) wake release", IN_WAKE,
        "sleep never with shortc low", "sleep never with shortr low"]
    assert "19.5" in found[-1].detail


def test_sleep_with_the_fill_is_counted(tmp_path):
    def fill(data):
        data["sleep"][between(data, *cycles(20, 22))] = HIGH
    found = standby_failed(tmp_path, fill)
    assert [check.name for check in found][-3:] == ["sleep never with a non-zero dac",
                                                     "sleep never with shortc low",
                                                     "sleep never with shortr low"]


@pytest.mark.parametrize("first, stop, phase", [(18, 19, "wake"), (19, 20, "wake release")])
def test_short_wake_is_counted(tmp_path, first, stop, phase):
    # the wake one cycle short, so the release, or the fill, comes a cycle early
    def early(data):
        inside = between(data, *cycles(first, stop))
        data["shortc"][inside] = 0.0
        data["shortr"][inside] = 0.0
        if phase == "wake release":
            for bit in range(5):
                data[f"d{bit}"][inside] = HIGH
    found = standby_failed(tmp_path, early)
    assert found[0].name.endswith(f" {phase}") and f"cycle {first} reads" in found[0].detail


def test_fill_at_the_code_is_counted(tmp_path):
    def code(data):
        inside = between(data, *cycles(20, 22))
        for bit in (1, 3, 4):
            data[f"d{bit}"][inside] = 0.0
    found = standby_failed(tmp_path, code)
    assert [check.name for check in found] == [
        "pulse 1 at cycle 9 from standby (code 5, widths 2/0/2/1) fill", IN_WAKE]
    assert found[0].detail == (
        "cycle 20 reads cath 0 anod 0 shortc 0 shortr 0 dac 5 busy 1 sleep 0 sense 0 status 00, "
        "expected cath 0 anod 0 shortc 0 shortr 0 dac 31 busy 1 sleep 0 sense 0 status 00")


def test_sleep_dropped_with_standby_en_is_counted(tmp_path):
    # standby_en falls in cycle 46, and sleep must hold until the trigger
    def dropped(data):
        data["sleep"][between(data, *cycles(47, 56))] = 0.0
        data["vint"][between(data, *cycles(47, 56))] = VINT
    found = standby_failed(tmp_path, dropped)
    assert [check.name for check in found] == ["idle from cycle 46 to 55", IN_WAKE,
                                                "V_INT below 0.1 V after 8 cycles asleep"]
    assert "cycle 47 reads" in found[0].detail


def test_no_sleep_after_reset_is_counted(tmp_path):
    def awake(data):
        data["sleep"][data["time"] > reset_rise(107)] = 0.0
    found = standby_failed(tmp_path, awake)
    assert [check.name for check in found] == ["idle from cycle 108 to 110"]


def test_sleep_under_reset_is_counted(tmp_path):
    def held(data):
        data["sleep"][between(data, edge(107), reset_rise(107))] = HIGH
    found = standby_failed(tmp_path, held)
    assert [check.name for check in found] == ["reset at cycle 107 pins"]
    assert found[0].detail == "sleep not at the reset level"


def test_vint_left_up_in_sleep_is_counted(tmp_path):
    def up(data):
        data["vint"][:] = VINT
    found = standby_failed(tmp_path, up)
    assert [check.name for check in found] == ["V_INT below 0.1 V after 8 cycles asleep"]
    assert "2.100 V in cycle 55, asleep from cycle 46" in found[0].detail


@pytest.mark.parametrize("old, new, message", [
    ('"standby": [\n  [3, 1],', '"standby": [\n  [3, 2],', "not a 0 or 1"),
    ('[46, 0],', '[2, 0],', "out of order"),
    ('[63, 1]', '[111, 1]', "outside the run"),
    ('[63, 1]', '[63]', "not a sequencer stimulus"),
    ('\n "standby": [\n  [3, 1],\n  [46, 0],\n  [63, 1]\n ],', "", "not a sequencer stimulus"),
])
def test_garbled_standby_fails(tmp_path, standby_trace, old, new, message):
    text = STANDBY.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "stimulus.json"
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasureError, match=message):
        sequence.run_checks(path, standby_trace)


def test_missing_sleep_column_fails(tmp_path, standby_trace):
    data = read(standby_trace)
    del data["sleep"]
    names = [name for name in sequence.COLUMNS if name != "sleep"]
    path = tmp_path / "trace.txt"
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="%.9e",
               header=" ".join(names), comments="")
    with pytest.raises(MeasureError, match="no column 'sleep'"):
        sequence.run_checks(STANDBY, path)


def test_pulse_past_the_run_fails(tmp_path, standby_trace):
    # a trigger rising in cycle 105 starts a pulse whose own phases the run does not hold
    text = STANDBY.read_text().replace("[66, 68]", "[66, 68],\n  [105, 106]")
    text = text.replace('"resets": [\n  [60, 60],\n  [107, 107]', '"resets": [\n  [60, 60]')
    path = tmp_path / "stimulus.json"
    path.write_text(text)
    with pytest.raises(MeasureError, match="ends inside pulse 4"):
        sequence.run_checks(path, standby_trace)


def test_wake_constants_match_the_rtl():
    rtl = (ROOT / "rtl" / "cuastim_sequencer.sv").read_text()
    found = dict(re.findall(r"localparam logic \[\d+:0\] (\w+) = \d+'d(\d+);", rtl))
    for name in ("LEAD_CYCLES", "WAKE_CYCLES", "FILL_CYCLES", "FILL_CODE", "SETTLE_CYCLES"):
        assert int(found[name]) == getattr(sequence, name), name


def test_reference_wake_pulse():
    # standby_en high from time zero: asleep on the first edge after reset
    expected = reference(Stimulus(60, 1, [(-1, Settings(9, 1, 0, 1, 0))], [(4, 6)],
                                  standby=[(-1, 1)]))
    pins = [tuple(getattr(pin, name) for name in NAMES[:10]) for pin in expected.pins]
    levels = [pin[:10] for pin in (IDLE, ASLEEP)]
    assert pins[:7] == [levels[0]] * 2 + [levels[1]] * 5
    wake, settle = sequence.WAKE_CYCLES, sequence.SETTLE_CYCLES
    pulse, = expected.pulses
    assert pulse.wake and pulse.start == 7 and pulse.end == 7 + wake + settle + 16
    assert pins[7:7 + wake + settle + 17] == [level(short=1)[:10]] * wake + [
        level()[:10], level(dac=31)[:10], level(dac=31)[:10], level()[:10]] + [
        level(short=1)[:10]] * settle + [level()[:10]] + [level(dac=9)[:10]] * 4 + [
        level(cath=1, dac=9)[:10], level(dac=9)[:10], level(anod=1, dac=9)[:10],
        level(dac=9)[:10], level()[:10], level(sense=1)[:10], level(sense=1)[:10], levels[1]]


def test_reference_standby_en_low_never_sleeps():
    expected = reference(stimulus([(-1, Settings(9, 3, 2, 3, 3))], [(4, 6), (30, 31)],
                                  [(40, 41)]))
    assert not any(pins.sleep for pins in expected.pins)
    assert not any(pulse.wake for pulse in expected.pulses)


@pytest.mark.parametrize("short, asleep", [(3, 27), (0, 24)])
def test_reference_sleeps_as_idle_begins(short, asleep):
    # the pulse from cycle 7 ends with the sense after its short, or after the dead cycle
    expected = reference(stimulus([(-1, Settings(9, 3, 2, 3, short))], [(4, 6)],
                                  cycles=40, standby=[(10, 1)]))
    assert expected.pulses[0].end == asleep
    assert expected.pins[asleep - 1].sleep == 0 and expected.pins[asleep - 1].busy == 1
    assert expected.pins[asleep] == sequence.ASLEEP


def test_reference_standby_en_rules():
    # raised idle in cycle 3, lowered asleep in cycle 10, trigger in cycle 14
    expected = reference(stimulus([(-1, Settings(9, 1, 0, 1, 0))], [(14, 15), (60, 61)],
                                  cycles=80, standby=[(3, 1), (10, 0)]))
    pins = expected.pins
    assert pins[3] == sequence.IDLE and set(pins[4:17]) == {sequence.ASLEEP}
    first, second = expected.pulses
    assert first.wake and first.start == 17 and not second.wake
    assert set(pins[first.end:second.start]) == {sequence.IDLE}


def test_reference_trigger_in_the_wake_is_ignored():
    settings = [(-1, Settings(9, 1, 0, 1, 0)), (10, Settings(3, 2, 2, 2, 2))]
    expected = reference(stimulus(settings, [(4, 6), (11, 12), (15, 16), (17, 18), (19, 20)],
                                  cycles=60, standby=[(-1, 1)]))
    pulse, = expected.pulses
    assert [(cycle, sequence.phase_name(pulse, cycle)) for cycle, _ in expected.ignored] == [
        (14, "wake"), (18, "fill"), (20, "fill dead"), (22, "settle")]
    assert pulse.settings == Settings(9, 1, 0, 1, 0)


@pytest.mark.parametrize("offset, phase", [(0, "wake"), (10, "wake release"), (12, "fill"),
                                           (13, "fill dead"), (14, "settle"), (22, "release")])
def test_reference_reset_in_the_wake(offset, phase):
    cut = 7 + offset
    expected = reference(stimulus([(-1, Settings(9, 1, 0, 1, 0))], [(4, 6)], [(cut, cut + 1)],
                                  standby=[(-1, 1)]))
    pulse, = expected.pulses
    assert pulse.cut == cut and sequence.phase_name(pulse, cut) == phase
    assert expected.pins[cut:cut + 2] == [sequence.IDLE] * 2
    assert expected.pins[cut + 2] == sequence.ASLEEP


def test_reference_refused_trigger_leaves_sleep():
    expected = reference(stimulus([(-1, Settings(9, 0, 1, 1, 0))], [(4, 6)], standby=[(-1, 1)]))
    assert expected.pulses == [] and expected.refused == [7]
    assert set(expected.pins[2:]) == {sequence.ASLEEP}


# the bench's own stimulus

@pytest.fixture(scope="module")
def script():
    return seqbench.plan()


@pytest.fixture(scope="module")
def bench(script):
    return script.stimulus


@pytest.fixture(scope="module")
def planned(script):
    """The reference with the answers the bench plans for its senses."""
    return reference(script.stimulus, script.answer)


CORRECTION_STATES = {f"correction 1 {name}" for name in
                     ("release", "lead", "cathodic", "anodic", "trail", "dead", "short", "sense")}


def test_bench_stimulus_covers_its_cases(planned):
    expected = planned
    whole = [pulse for pulse in expected.pulses if pulse.cut is None and not pulse.wake]
    for field, required in (("cath", {1, 255}), ("gap", {0, 1, 255}),
                            ("anod", {1, 255}), ("short", {0, 1, 255})):
        assert required <= {getattr(pulse.settings, field) for pulse in whole}
    cut = {sequence.phase_name(pulse, pulse.cut) for pulse in expected.pulses
           if pulse.cut and not pulse.wake}
    assert cut == {"release", "lead", "cathodic", "gap", "anodic", "trail", "dead", "short",
                   "sense"} | CORRECTION_STATES
    assert len(expected.refused) == 6
    assert len(expected.ignored) >= 8
    # seen in a sense, in its last cycle, as the pulse ends, and in corrections
    seen = {sequence.phase_name(pulse, cycle) for cycle, pulse in expected.ignored
            if cycle < pulse.end}
    assert {"sense", "correction 1 lead", "correction 2 anodic", "correction 4 sense"} <= seen
    assert any(cycle == pulse.end - 1 for cycle, pulse in expected.ignored)
    assert any(cycle == pulse.end for cycle, pulse in expected.ignored)


def test_bench_stimulus_covers_the_residual(bench, planned):
    expected = planned
    whole = [pulse for pulse in expected.pulses if pulse.cut is None]
    settings = dict(bench.settings)

    # corrections of both signs, one with no short, and four leaving the residual out
    polarities = {polarity for pulse in whole for _, polarity, _, _ in pulse.corrections}
    assert polarities == {"cathodic", "anodic"}
    assert any(pulse.corrections and not pulse.settings.short for pulse in whole)
    assert any(len(pulse.corrections) == sequence.FIX_LIMIT and pulse.sensed[-1][1:] == (0, 1)
               for pulse in whole)

    # balancing off: an answer out of the window, and a packet out of range that still runs
    assert any(not pulse.settings.balance and pulse.sensed[0][1:] == (1, 0) for pulse in whole)
    assert any(not pulse.settings.balance and pulse.settings.code_fix * pulse.settings.width_fix
               > sequence.PACKET_MAX for pulse in whole)

    # the packet's limits: 0.25 and 4 nC run, 0.24 and 4.02 nC refuse the pulse
    packets = {pulse.settings.code_fix * pulse.settings.width_fix for pulse in whole
               if pulse.corrections}
    assert {sequence.PACKET_MIN, sequence.PACKET_MAX} <= packets
    refused = [settings[max(cycle for cycle in settings if cycle < seen - 3)]
               for seen in expected.refused]
    assert {24, 402} <= {value.code_fix * value.width_fix for value in refused if value.balance}

    # every answer meant by some step, one step in a sense's last cycle, and a sleep
    # after a pulse with a correction
    assert {answer for _, _, answer in bench.steps} == set(sequence.ANSWERS)
    senses = [pulse.span("sense") for pulse in whole]
    assert any(cycle == stop - 1 for cycle, _, _ in bench.steps for _, stop in senses)
    assert any(pulse.corrections and expected.pins[pulse.end].sleep for pulse in whole)


def test_bench_stimulus_plans_each_step_within_the_pulse_it_hits(bench, planned):
    # each step lands in a pulse, in its gap or its sense, and the pulse's first sense
    # is planned to read what the step means
    for cycle, _, answer in bench.steps:
        pulse = next(pulse for pulse in planned.pulses if pulse.start <= cycle < pulse.end)
        assert sequence.phase_name(pulse, cycle) in ("gap", "sense")
        assert pulse.senses[0][1:] == sequence.ANSWERS[answer]


def test_script_waits_for_the_planned_corrections():
    script = seqbench.Script(Settings(9, 1, 0, 1, 1, 1, 5, 5))
    first = script.sensed(["hi", "hi", "within"], millivolts=40)
    second = script.sensed(["within"])
    pulses = reference(script.finish(), script.answer).pulses
    assert [pulse.start for pulse in pulses] == [first, second]
    # 13 cycles to the end of the first sense, then 15 a correction, then 6 idle
    # and 3 to the start
    assert pulses[0].end == first + 13 + 2 * 15
    assert second == pulses[0].end + 6 + 3
    assert script.stimulus.steps == [(first + 6, 40, "hi")]


def test_bench_stimulus_covers_standby(bench, planned):
    expected = planned
    pins = expected.pins

    # standby_en low until the awake cases are done
    first_sleep = pins.index(sequence.ASLEEP)
    assert first_sleep > bench.standby[0][0] > 2000
    assert len([pulse for pulse in expected.pulses if pulse.start < first_sleep]) >= 25

    # whole pulses from standby at several codes and widths, a zero short among them
    woken = [pulse for pulse in expected.pulses if pulse.wake and pulse.cut is None]
    assert {0, 1, 16, 31} <= {pulse.settings.code for pulse in woken}
    assert {1, 5, 30, 50} <= {pulse.settings.cath for pulse in woken}
    assert {0, 1, 20} <= {pulse.settings.short for pulse in woken}

    # a trigger seen in each wake state, and a reset in each
    seen = {sequence.phase_name(pulse, cycle) for cycle, pulse in expected.ignored if pulse.wake}
    assert {"wake", "wake release", "fill", "fill dead", "settle"} <= seen
    cut = {sequence.phase_name(pulse, pulse.cut) for pulse in expected.pulses
           if pulse.cut and pulse.wake}
    assert {"wake", "wake release", "fill", "fill dead", "settle", "release", "lead"} <= cut

    # a pulse that starts on the first edge asleep
    assert any(pins[pulse.start - 1] == sequence.ASLEEP and pins[pulse.start - 2].busy
               for pulse in woken)

    # a refused trigger while asleep
    assert any(pins[cycle - 1] == sequence.ASLEEP for cycle in expected.refused)


def test_bench_stimulus_moves_standby_en_idle_asleep_and_in_pulses(bench, planned):
    expected = planned
    pins = expected.pins
    changes = {cycle: level for cycle, level in bench.standby}

    # raised idle and awake, asleep from the next edge
    assert any(level and pins[cycle] == sequence.IDLE and pins[cycle + 1] == sequence.ASLEEP
               for cycle, level in changes.items())
    # lowered asleep, still asleep, and awake after the next pulse
    lowered = [cycle for cycle, level in changes.items()
               if not level and pins[cycle] == sequence.ASLEEP]
    assert lowered
    after = next(pulse for pulse in expected.pulses if pulse.start > lowered[0])
    assert after.wake and set(pins[lowered[0]:after.start]) == {sequence.ASLEEP}
    assert pins[after.end] == sequence.IDLE
    # raised in an awake pulse and lowered in a pulse from standby
    inside = [(level, pulse) for cycle, level in changes.items() for pulse in expected.pulses
              if pulse.start < cycle < pulse.end]
    assert any(level and not pulse.wake and pins[pulse.end] == sequence.ASLEEP
               for level, pulse in inside)
    assert any(not level and pulse.wake and pins[pulse.end] == sequence.IDLE
               for level, pulse in inside)
    # reset with standby_en high, asleep on the first edge after it
    assert any(pins[rise + 1] == sequence.ASLEEP for _, rise in bench.resets)
    # sleep long enough to check V_INT, and not much longer, to keep the run short
    assert bench.cycles < 4800


def test_bench_stimulus_changes_settings_before_ignored_triggers(bench, planned):
    changes = dict(bench.settings)
    ignored = planned.ignored
    assert len(ignored) >= 8
    for cycle, pulse in ignored:
        # seen three cycles after it rises
        changed = changes.get(cycle - 3 - 1)
        assert changed is not None, f"no settings change before the trigger seen at {cycle}"
        assert all(getattr(changed, field) != getattr(pulse.settings, field)
                   for field in sequence.FIELDS), (cycle, changed, pulse.settings)


def test_bench_stimulus_holds_the_trigger_through_power_up_and_resets(bench, planned):
    expected = planned
    starts = [pulse.start for pulse in expected.pulses]

    # held through the power-on reset, then a whole pulse from the next trigger
    first, fall = bench.triggers[0]
    assert first == -1 and fall > bench.reset_until + 3
    assert starts[0] == bench.triggers[1][0] + 3
    assert expected.pulses[0].cut is None

    # held across a reset that cuts its pulse, and risen inside one
    held = [(rise, fall, reset) for rise, fall in bench.triggers for reset in bench.resets
            if rise <= reset[1] < fall]
    cut = {pulse.cut for pulse in expected.pulses}
    assert any(rise < reset[0] and reset[0] in cut for rise, _, reset in held)
    assert any(reset[0] <= rise for rise, _, reset in held)
    for rise, fall, reset in held:
        assert not [start for start in starts if reset[1] < start <= fall + 3], (rise, fall)
        following = next(pulse for pulse in expected.pulses if pulse.start > fall)
        assert following.cut is None


def test_bench_deck_settings(bench):
    text = seqbench.deck(bench)
    assert "set num_threads=1" in text
    assert "pulse(" not in text.lower()
    # the trigger is high from time zero, standby_en low
    assert "vtrigger trigger 0 pwl(0 1.8 " in text
    assert "vstandby_en standby_en 0 pwl(0 0 " in text
    assert ("+ standby_en balance_en cf0 cf1 cf2 cf3 cf4 wfix0 wfix1 wfix2 wfix3 wfix4 wfix5 "
            "wfix6 wfix7\n+ vddh vint ch ref 0 cath anod shortc shortr d0 d1 d2 d3 d4 busy sleep\n"
            "+ sense status_hi status_lo hi lo cuastim_seq_model") in text
    assert ("wrdata seqbench.txt cath anod shortc shortr d0 d1 d2 d3 d4 busy sleep sense "
            "status_hi status_lo hi lo ch ie ich iref vint") in text
    # the steps' source in series with the capacitor, on its CH side
    assert "ce mid2 plate 1e-07" in text and "vresidual plate ch pwl(" in text


def source(stimulus, name):
    lines = [line for line in seqbench.sources(stimulus).splitlines()
             if line.startswith(f"v{name} ")]
    assert len(lines) == 1
    return lines[0]


def test_bench_standby_en_source():
    # low from time zero, up in cycle 3 and down in cycle 7, each a 5 ns edge half a cycle in
    line = source(Stimulus(12, 1, [(-1, Settings(9, 1, 0, 1, 0))], standby=[(3, 1), (7, 0)]),
                  "standby_en")
    assert line == ("vstandby_en standby_en 0 pwl(0 0 4e-06 0 4.005e-06 1.8 "
                    "8e-06 1.8 8.005e-06 0)")
    line = source(Stimulus(12, 1, [(-1, Settings(9, 1, 0, 1, 0))], standby=[(-1, 1)]),
                  "standby_en")
    assert line == "vstandby_en standby_en 0 pwl(0 1.8)"


def test_bench_residual_source():
    # a rise of 30 mV in cycle 3 and a fall of 10 mV in cycle 7 are falls and rises of
    # the source, which adds its steps up
    line = source(Stimulus(12, 1, [(-1, Settings(9, 1, 0, 1, 0))],
                           steps=[(3, 30, "hi"), (7, -10, "hi")]), "residual")
    assert line == ("vresidual plate ch pwl(0 0 4e-06 0 4.005e-06 -0.03 "
                    "8e-06 -0.03 8.005e-06 -0.02)")
    line = source(Stimulus(12, 1, [(-1, Settings(9, 1, 0, 1, 0))]), "residual")
    assert line == "vresidual plate ch pwl(0 0)"


def test_bench_balance_sources():
    # balance_en, code_fix and width_fix as bits from their first settings
    text = seqbench.sources(Stimulus(12, 1, [(-1, Settings(9, 1, 0, 1, 0, 1, 20, 130))]))
    assert "vbalance_en balance_en 0 pwl(0 1.8)" in text
    assert [source_level(text, f"cf{bit}") for bit in range(5)] == [0, 0, 1.8, 0, 1.8]
    assert [source_level(text, f"wfix{bit}") for bit in range(8)] == [
        0, 1.8, 0, 0, 0, 0, 0, 1.8]


def source_level(text, node):
    line, = [line for line in text.splitlines() if line.startswith(f"v{node} ")]
    return float(re.fullmatch(rf"v{node} {node} 0 pwl\(0 (\S+)\)", line)[1])


# residual sense and correction

@pytest.fixture(scope="module")
def balance_trace(tmp_path_factory):
    return write(tmp_path_factory.mktemp("seqbench") / "balance.txt", ideal_trace(BALANCE))


def balance_failed(tmp_path, change):
    return failed(edited(tmp_path, change, BALANCE), BALANCE)


FIRST = "pulse 1 at cycle 5 (code 9, widths 1/0/1/1, balancing at code 5 for 6)"
SECOND = "pulse 2 at cycle 49 (code 9, widths 1/0/1/0)"


def test_balance_case_passes(balance_trace):
    checks = sequence.run_checks(BALANCE, balance_trace)
    assert [check for check in checks if not check.passed] == []
    assert len(checks) == 52
    found = {check.name: check.detail for check in checks}
    assert f"{FIRST} correction 1 cathodic" in found
    assert found["step of +30 mV at cycle 11 read as hi"] == (
        f"the sense of {FIRST} sampled at cycle 18 reads HI 1 and LO 0, CH at +30.0 mV")
    assert "refused trigger seen at cycle 41" in found


def test_balance_reference_from_the_trace(balance_trace):
    stimulus = Stimulus.load(BALANCE)
    data = sequence.read_trace(balance_trace, stimulus)
    first, second = reference(stimulus, sequence.comparator(data)).pulses
    assert first.sensed == [(18, 1, 0), (34, 0, 0)]
    assert first.corrections == [(1, "cathodic", 18, 30)]
    assert second.sensed == [(61, 0, 1)] and second.corrections == []


def test_correction_charge_known_answer(balance_trace):
    # six cycles at code 5
    stimulus = Stimulus.load(BALANCE)
    data = sequence.read_trace(balance_trace, stimulus)
    assert sequence.correction_charge(data, "cathodic", 18, 30) == pytest.approx(300e-12, rel=1e-3)
    assert sequence.correction_charge(data, "anodic", 18, 30) == pytest.approx(-300e-12, rel=1e-3)


def test_correction_of_the_wrong_sign_is_counted(tmp_path):
    def wrong(data):
        inside = between(data, *cycles(23, 29))
        data["cath"][inside], data["anod"][inside] = 0.0, HIGH
        data["ie"][inside] = -data["ie"][inside]
    found = balance_failed(tmp_path, wrong)
    assert [check.name for check in found] == [
        f"{FIRST} correction 1 cathodic", f"{FIRST} correction 1 cathodic charge"]
    assert cycles_off(found[1]) == pytest.approx(-12.0, abs=0.1)


def test_swapped_comparator_is_counted(tmp_path):
    # the reference follows the answers, so the cathodic correction reads as
    # the wrong one, and each step reads the opposite of what it meant
    def swapped(data):
        data["hi"], data["lo"] = data["lo"].copy(), data["hi"].copy()
    found = names(balance_failed(tmp_path, swapped))
    assert f"{FIRST} correction 1 anodic" in found
    assert "step of +30 mV at cycle 11 read as hi" in found
    assert "step of -30 mV at cycle 60 read as lo" in found


def test_no_correction_is_counted(tmp_path):
    # idle after the first sense instead of a correction
    def idle(data):
        inside = between(data, edge(18), edge(34))
        for name in ("cath", "anod", "sense", "busy") + tuple(f"d{bit}" for bit in range(5)):
            data[name][inside] = 0.0
        close(data, inside)
        data["status_hi"][inside] = HIGH
        data["ie"][inside] = 0.0
    found = names(balance_failed(tmp_path, idle))
    assert f"{FIRST} correction 1 release" in found
    assert f"{FIRST} correction 1 cathodic charge" in found
    assert "step" not in found


def test_correction_at_the_pulse_code_is_counted(tmp_path):
    # code 9 instead of code_fix 5
    def code(data):
        inside = between(data, *cycles(19, 30))
        data["d3"][inside] = data["d0"][inside]
        data["d2"][inside] = 0.0
    found = names(balance_failed(tmp_path, code))
    assert f"{FIRST} correction 1 lead" in found and f"{FIRST} correction 1 cathodic" in found


def test_status_not_taken_is_counted(tmp_path):
    # the status left low after the second pulse's sense, as if sampled an edge early
    def early(data):
        data["status_lo"][:] = 0.0
    found = balance_failed(tmp_path, early)
    assert [check.name for check in found] == ["idle from cycle 61 to 65"]
    assert "status 00, expected" in found[0].detail and found[0].detail.endswith("status 01")


def test_status_kept_through_a_reset_is_counted(tmp_path):
    def kept(data):
        data["status_lo"][data["time"] > edge(61)] = HIGH
    found = names(balance_failed(tmp_path, kept))
    assert "reset at cycle 66 pins" in found and "idle from cycle 67 to 69" in found


def test_shortc_closed_in_the_sense_is_counted(tmp_path):
    found = balance_failed(tmp_path, lambda data: close(data, between(data, *cycles(16, 18)),
                                                        ["shortc"]))
    assert found[0].name == f"{FIRST} sense"
    assert "shortc 1" in found[0].detail


def test_sense_without_shortr_is_counted(tmp_path):
    def released(data):
        data["shortr"][between(data, *cycles(59, 61))] = 0.0
    found = balance_failed(tmp_path, released)
    assert found[0].name == f"{SECOND} sense"


def test_unclear_answer_is_counted(tmp_path):
    def halfway(data):
        data["hi"][between(data, *cycles(16, 18))] = 0.9
    found = [check for check in balance_failed(tmp_path, halfway)
             if check.name == "comparator answer clear at every sense"]
    assert found and "HI 0.90 V and LO 0.00 V at cycle 18" in found[0].detail


def test_step_reading_the_window_is_counted(tmp_path):
    # the second pulse's comparator stays low, so its step is not seen and nothing
    # else changes: the status stays low too
    def missed(data):
        data["lo"][:] = 0.0
        data["status_lo"][:] = 0.0
    found = balance_failed(tmp_path, missed)
    assert [check.name for check in found] == ["step of -30 mV at cycle 60 read as lo"]
    assert "reads HI 0 and LO 0" in found[0].detail


def test_corrections_past_the_run_are_counted(tmp_path):
    # a run that ends in the first correction: its pins are checked up to the end
    text = BALANCE.read_text().replace('"cycles": 70', '"cycles": 25')
    text = text.split('"triggers"')[0].replace('  [36, 9, 1, 0, 1, 1, 1, 4, 6],\n', '').replace(
        '  [44, 9, 1, 0, 1, 0, 0, 0, 0]\n', '').replace('6],\n ],', '6]\n ],')
    text += '"triggers": [[2, 4]], "resets": [], "standby": [], "steps": [[11, 30, "hi"]]}\n'
    path = tmp_path / "stimulus.json"
    path.write_text(text)
    found = failed(write(tmp_path / "trace.txt", ideal_trace(BALANCE)), path)
    assert [check.name for check in found] == [f"{FIRST} over within the run"]
    assert found[0].detail == "its corrections run to cycle 34, the run ends at cycle 25"


@pytest.mark.parametrize("old, new, message", [
    ("[-1, 9, 1, 0, 1, 1, 1, 5, 6]", "[-1, 9, 1, 0, 1, 1, 1, 5]", "not a sequencer stimulus"),
    ("[-1, 9, 1, 0, 1, 1, 1, 5, 6]", "[-1, 9, 1, 0, 1, 1, 2, 5, 6]", "balance 2"),
    ("[-1, 9, 1, 0, 1, 1, 1, 5, 6]", "[-1, 9, 1, 0, 1, 1, 1, 32, 6]", "code_fix 32"),
    ("[-1, 9, 1, 0, 1, 1, 1, 5, 6]", "[-1, 9, 1, 0, 1, 1, 1, 5, 256]", "width_fix 256"),
    ('[60, -30, "lo"]', '[10, -30, "lo"]', "out of order"),
    ('[60, -30, "lo"]', '[70, -30, "lo"]', "outside the run"),
    ('[60, -30, "lo"]', '[60, -30, "low"]', "'low'"),
    ('[60, -30, "lo"]', '[60, -30]', "not a sequencer stimulus"),
    ('[60, -30, "lo"]', '[60, "x", "lo"]', "not a sequencer stimulus"),
    (',\n "steps": [\n  [11, 30, "hi"],\n  [60, -30, "lo"]\n ]', "", "not a sequencer stimulus"),
])
def test_garbled_balance_fails(tmp_path, balance_trace, old, new, message):
    text = BALANCE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "stimulus.json"
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasureError, match=message):
        sequence.run_checks(path, balance_trace)


@pytest.mark.parametrize("name", ["hi", "lo", "ch", "status_hi", "shortc", "sense"])
def test_missing_balance_column_fails(tmp_path, balance_trace, name):
    data = read(balance_trace)
    names = [column for column in sequence.COLUMNS if column != name]
    path = tmp_path / "trace.txt"
    np.savetxt(path, np.column_stack([data[column] for column in names]), fmt="%.9e",
               header=" ".join(names), comments="")
    with pytest.raises(MeasureError, match=f"no column '{name}'"):
        sequence.run_checks(BALANCE, path)


# the reference's sense and correction rules

def answers(*planned):
    """The answers of a pulse's senses in order, then within the window."""
    def answer(pulse, cycle):
        index = len(pulse.senses)
        return sequence.ANSWERS[planned[index]] if index < len(planned) else (0, 0)
    return answer


def balanced(code_fix=5, width_fix=6, short=1, balance=1):
    return [(-1, Settings(9, 1, 0, 1, short, balance, code_fix, width_fix))]


def test_reference_correction_pins():
    # the pulse from cycle 7 senses on the edge of cycle 20 and reads hi
    expected = reference(stimulus(balanced(), [(4, 6)]), answers("hi"))
    pulse, = expected.pulses
    assert pulse.senses == [(20, 1, 0), (36, 0, 0)]
    assert pulse.corrections == [(1, "cathodic", 20, 32)]
    status = [(pin.status_hi, pin.status_lo) for pin in expected.pins]
    assert status[19] == (0, 0) and set(status[20:36]) == {(1, 0)} and status[36] == (0, 0)
    assert short_pins(expected.pins[18:37]) == [(0, 0, 0, 1, 0, 1, 1)] * 2 + [
        (0, 0, 0, 0, 0, 1, 0)] + [(0, 0, 0, 0, 5, 1, 0)] * 4 + [(1, 0, 0, 0, 5, 1, 0)] * 6 + [
        (0, 0, 0, 0, 5, 1, 0), (0, 0, 0, 0, 0, 1, 0), (0, 0, 1, 1, 0, 1, 0)] + [
        (0, 0, 0, 1, 0, 1, 1)] * 2 + [(0, 0, 1, 1, 0, 0, 0)]


def test_reference_correction_after_lo_is_anodic():
    expected = reference(stimulus(balanced(), [(4, 6)]), answers("lo"))
    pulse, = expected.pulses
    assert pulse.corrections == [(1, "anodic", 20, 32)]
    assert [pin.anod for pin in expected.pins[24:32]] == [0] + [1] * 6 + [0]
    assert not any(pin.cath for pin in expected.pins[20:36])


def test_reference_stops_after_four_corrections():
    expected = reference(stimulus(balanced(), [(4, 6)], cycles=100), answers(*["hi"] * 9))
    pulse, = expected.pulses
    assert len(pulse.corrections) == sequence.FIX_LIMIT
    assert pulse.end == 20 + 4 * 16
    assert pulse.sensed[-1] == (84, 1, 0)
    assert expected.pins[84] == dataclasses.replace(sequence.IDLE, status_hi=1)


@pytest.mark.parametrize("planned", [("hi", "lo"), ("lo", "hi")])
def test_reference_follows_each_answer(planned):
    expected = reference(stimulus(balanced(), [(4, 6)], cycles=80), answers(*planned))
    pulse, = expected.pulses
    assert [polarity for _, polarity, _, _ in pulse.corrections] == [
        "cathodic" if answer == "hi" else "anodic" for answer in planned]


@pytest.mark.parametrize("settings, answer", [
    (balanced(balance=0), (1, 0)), (balanced(balance=0), (0, 1)), (balanced(), (1, 1)),
    (balanced(), (0, 0))])
def test_reference_no_correction(settings, answer):
    expected = reference(stimulus(settings, [(4, 6)]), lambda pulse, cycle: answer)
    pulse, = expected.pulses
    assert pulse.corrections == [] and pulse.end == 20
    assert (expected.pins[20].status_hi, expected.pins[20].status_lo) == answer
    assert expected.pins[20].busy == 0


def test_reference_correction_without_a_short():
    expected = reference(stimulus(balanced(short=0), [(4, 6)]), answers("hi"))
    pulse, = expected.pulses
    assert pulse.senses == [(19, 1, 0), (34, 0, 0)]
    assert "correction 1 short" not in {name for name, first, stop in pulse.spans if stop > first}


@pytest.mark.parametrize("code_fix, width_fix, runs", [
    (5, 5, True), (4, 6, False), (20, 20, True), (6, 67, False), (1, 0, False), (31, 255, False)])
def test_reference_packet_limits(code_fix, width_fix, runs):
    for balance in (1, 0):
        settings = balanced(code_fix, width_fix, balance=balance)
        expected = reference(stimulus(settings, [(4, 6)]))
        assert bool(expected.pulses) == (runs or not balance)
        assert expected.refused == ([] if runs or not balance else [7])
        assert settings[0][1].packet_ok == (runs or not balance)


def test_reference_status_holds_until_the_next_sense_and_clears_in_reset():
    planned = {7: (0, 1), 30: (1, 1)}
    expected = reference(stimulus(balanced(balance=0), [(4, 6), (27, 28), (50, 51)],
                                  [(45, 45)], cycles=80),
                         lambda pulse, cycle: planned.get(pulse.start, (0, 0)))
    status = [(pin.status_hi, pin.status_lo) for pin in expected.pins]
    assert [pulse.start for pulse in expected.pulses] == [7, 30, 53]
    assert set(status[:20]) == {(0, 0)} and set(status[20:43]) == {(0, 1)}
    assert set(status[43:45]) == {(1, 1)} and set(status[45:66]) == {(0, 0)}


def test_reference_reset_in_a_correction():
    # the reset in cycle 26 cuts the first correction's cathodic phase
    expected = reference(stimulus(balanced(), [(4, 6)], [(26, 26)]), answers("hi"))
    pulse, = expected.pulses
    assert pulse.cut == 26 and sequence.phase_name(pulse, 26) == "correction 1 cathodic"
    assert pulse.sensed == [(20, 1, 0)]
    assert expected.pins[26] == sequence.IDLE and expected.pins[27] == sequence.IDLE


def test_reference_sleeps_after_the_last_sense():
    expected = reference(stimulus(balanced(), [(4, 6)], standby=[(10, 1)]), answers("lo"))
    pulse, = expected.pulses
    assert pulse.end == 36
    assert expected.pins[35].sleep == 0 and expected.pins[35].sense == 1
    assert expected.pins[36] == sequence.ASLEEP


def test_trigger_in_a_correction_is_ignored():
    expected = reference(stimulus(balanced(), [(4, 6), (20, 21), (30, 31)]), answers("hi"))
    assert [pulse.start for pulse in expected.pulses] == [7]
    assert [sequence.phase_name(pulse, cycle) for cycle, pulse in expected.ignored] == [
        "correction 1 lead", "correction 1 short"]


def test_packet_constants_match_the_rtl():
    rtl = (ROOT / "rtl" / "cuastim_sequencer.sv").read_text()
    found = dict(re.findall(r"localparam logic \[\d+:0\] (\w+) = \d+'d(\d+);", rtl))
    for name in ("SENSE_CYCLES", "FIX_LIMIT", "PACKET_MIN", "PACKET_MAX"):
        assert int(found[name]) == getattr(sequence, name), name


# the bench's own cases that rest on the comparator

def test_coverage_of_the_balance_case(balance_trace):
    stimulus = Stimulus.load(BALANCE)
    data = sequence.read_trace(balance_trace, stimulus)
    found = {check.name: check.passed for check in seqbench.coverage(stimulus, data)}
    assert found == {
        "the run holds a sense out of the window with balancing off": True,
        "the run holds cathodic and anodic corrections": False,
        "the run holds 4 corrections, the last sense still out of the window": False,
        "the run holds a correction with a zero short width": False,
        "the run holds asleep after a pulse with a correction": False,
        "the run holds a reset in a correction": False,
    }
