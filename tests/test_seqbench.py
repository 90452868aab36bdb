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

spec = importlib.util.spec_from_file_location("seqbench", ROOT / "benches" / "seqbench.py")
seqbench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seqbench)

HIGH = 1.8
STEP = 10e-6
EDGE = 1e-9
QUARTER = 0.25e-6
VINT = 2.1

# cath, anod, short, dac, busy, sleep
IDLE = (0, 0, 1, 0, 0, 0)
ASLEEP = (0, 0, 1, 0, 0, 1)


def pulse_levels(start, code, cath, gap, anod, short, wake=False, after=IDLE):
    """(time, pins) at the first edge of every phase, then idle."""
    if wake:
        order = [(sequence.WAKE_CYCLES, (0, 0, 1, 0, 1, 0)),
                 (1, (0, 0, 0, 0, 1, 0)),
                 (2, (0, 0, 0, 31, 1, 0)),
                 (1, (0, 0, 0, 0, 1, 0)),
                 (sequence.SETTLE_CYCLES, (0, 0, 1, 0, 1, 0)),
                 (1, (0, 0, 0, 0, 1, 0))]
    else:
        order = [(1, (0, 0, 0, 0, 1, 0))]
    order += [(4, (0, 0, 0, code, 1, 0)),
              (cath, (1, 0, 0, code, 1, 0)),
              (max(gap, 1), (0, 0, 0, code, 1, 0)),
              (anod, (0, 1, 0, code, 1, 0)),
              (1, (0, 0, 0, code, 1, 0)),
              (1, (0, 0, 0, 0, 1, 0)),
              (short, (0, 0, 1, 0, 1, 0))]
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
    # cycle 51 wakes it, and the reset in cycle 58 cuts the wake
    cut = reset_fall(58)
    levels += [level for level in pulse_levels(54, 5, 2, 0, 2, 1, wake=True) if level[0] < cut]
    levels.append((cut, IDLE))

    # standby_en rises again in cycle 61, the trigger in cycle 64 wakes the channel
    levels.append((edge(62), ASLEEP))
    levels += pulse_levels(67, 5, 2, 0, 2, 1, wake=True, after=ASLEEP)

    # a reset while asleep, asleep again on the first edge after it
    return levels + [(reset_fall(105), IDLE), (edge(106), ASLEEP)]


CASES = {STIMULUS: (short_levels, 38), STANDBY: (standby_levels, 109)}


def ideal_trace(case=STIMULUS):
    """A case as ideal pins, electrode current and V_INT, in the bench's wrdata columns.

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
    cath, anod, short, dac, busy, sleep = pins.T

    data = {"time": time, "cath": HIGH * cath, "anod": HIGH * anod, "short": HIGH * short}
    for bit in range(5):
        data[f"d{bit}"] = HIGH * ((dac >> bit) & 1)
    data["busy"] = HIGH * busy
    data["sleep"] = HIGH * sleep

    # signs as the bench's probes read them, cathodic positive in ie
    data["ie"] = STEP * dac * (cath - anod)
    data["ich"] = -data["ie"]
    data["iref"] = data["ie"].copy()
    data["vint"] = VINT * (1 - sleep)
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
    assert len(checks) == 26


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
    found = failed(edited(tmp_path, drop))
    assert len(found) == 2
    assert found[0].name.endswith("cathodic") and "cycle 11 reads" in found[0].detail
    assert found[1].name.endswith("cathodic charge")
    assert cycles_off(found[1]) == pytest.approx(-1.0, abs=0.1)


def test_late_anodic_edge_is_counted(tmp_path):
    def late(data):
        inside = between(data, *cycles(15, 16))
        data["anod"][inside] = 1.8
        data["ie"][inside] = -50e-6
    found = failed(edited(tmp_path, late))
    assert len(found) == 2
    assert found[0].name.endswith("trail") and "cycle 15 reads" in found[0].detail
    assert found[1].name.endswith("anodic charge")
    assert cycles_off(found[1]) == pytest.approx(1.0, abs=0.1)


def test_cath_and_anod_together_is_counted(tmp_path):
    def overlap(data):
        data["anod"][between(data, *cycles(11, 12))] = 1.8
    found = failed(edited(tmp_path, overlap))
    assert "cath and anod never together" in names(found)


def test_short_overlapping_dac_is_counted(tmp_path):
    def overlap(data):
        data["short"][between(data, *cycles(15, 16))] = 1.8
    found = failed(edited(tmp_path, overlap))
    assert "trail" in names(found)
    assert found[-2].name == "short never with a non-zero dac"
    assert "15.5" in found[-2].detail
    assert found[-1].name == SHORT_RULE and "rises at 15.5" in found[-1].detail


# edge rules, with the first pulse's release in cycle 5 and dead cycle in 16

SHORT_RULE = "short rises only after a whole cycle with dac at zero"
DAC_RULE = "dac rises only after a whole cycle with short low"


def test_dead_cycle_dropped_is_counted(tmp_path):
    def early(data):
        data["short"][between(data, *cycles(16, 17))] = 1.8
    found = failed(edited(tmp_path, early))
    assert [check.name for check in found][-1] == SHORT_RULE
    assert "dead" in names(found)
    assert "short never with a non-zero dac" not in names(found)
    assert "16.5" in found[-1].detail and "0.5 ns after dac" in found[-1].detail


def test_short_late_in_the_dead_cycle_is_counted(tmp_path):
    # the mid-cycle samples still read the dead cycle, so only the edge rule sees it
    def late(data):
        data["short"][between(data, edge(16) + 0.75e-6, edge(17))] = 1.8
    found = failed(edited(tmp_path, late))
    assert [check.name for check in found] == [SHORT_RULE]
    assert "rises at 17.25" in found[0].detail


def test_dac_early_in_the_release_cycle_is_counted(tmp_path):
    def early(data):
        inside = between(data, edge(5) + 0.75e-6, edge(6))
        for bit in (0, 2):
            data[f"d{bit}"][inside] = 1.8
    found = failed(edited(tmp_path, early))
    assert [check.name for check in found] == [DAC_RULE]


def test_unresolved_edge_is_counted(tmp_path):
    def sparse(data):
        keep = ~between(data, edge(17) - 0.2e-6, edge(17) + 0.2e-6)
        for name in data:
            data[name] = data[name][keep]
    found = failed(edited(tmp_path, sparse))
    assert [check.name for check in found] == [SHORT_RULE]
    assert "not resolved" in found[0].detail


def test_short_at_a_reset_is_not_an_edge_fault(trace):
    # the reset in cycle 34 closes the switches as it turns the dac off
    stimulus = Stimulus.load(STIMULUS)
    data = sequence.read_trace(trace, stimulus)
    rises = data["time"][np.flatnonzero(np.diff((data["short"] > 0.9).astype(int)) > 0) + 1]
    assert any(abs(at - reset_fall(34)) < 1e-9 for at in rises)
    found = [check for check in sequence.check(stimulus, data) if check.name == SHORT_RULE]
    assert found[0].passed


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


def test_reference_smallest_pulse():
    expected = reference(stimulus([(-1, Settings(9, 1, 0, 1, 0))], [(4, 6)]))
    assert [pulse.start for pulse in expected.pulses] == [7]
    pins = [(pins.cath, pins.anod, pins.short, pins.dac, pins.busy) for pins in expected.pins[7:19]]
    assert pins == [(0, 0, 0, 0, 1)] + [(0, 0, 0, 9, 1)] * 4 + [
        (1, 0, 0, 9, 1), (0, 0, 0, 9, 1), (0, 1, 0, 9, 1), (0, 0, 0, 9, 1),
        (0, 0, 0, 0, 1), (0, 0, 1, 0, 0), (0, 0, 1, 0, 0)]


@pytest.mark.parametrize("widths", [(0, 1, 1, 1), (1, 1, 0, 1), (0, 0, 0, 0)])
def test_reference_refuses_zero_phase(widths):
    expected = reference(stimulus([(-1, Settings(9, *widths))], [(4, 6)]))
    assert expected.pulses == [] and expected.refused == [7]
    assert set(expected.pins) == {sequence.IDLE}


def test_reference_ignores_trigger_in_pulse_and_in_its_last_cycle():
    # the pulse takes cycles 7 to 24
    settings = [(-1, Settings(9, 3, 2, 3, 3))]
    expected = reference(stimulus(settings, [(4, 6), (10, 11), (22, 23)]))
    assert [pulse.end for pulse in expected.pulses] == [25]
    assert [cycle for cycle, _ in expected.ignored] == [13, 25]
    expected = reference(stimulus(settings, [(4, 6), (23, 24)]))
    assert [pulse.start for pulse in expected.pulses] == [7, 26]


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

    # the pulse takes cycles 7 to 24, so a reset in cycle 25 finds it over
    expected = reference(stimulus([(-1, Settings(9, 3, 2, 3, 3))], [(4, 6)], [(25, 26)]))
    assert expected.pulses[0].cut is None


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


# the trigger seen in the first wake is checked until the next pulse, in cycle 54
IN_WAKE = "trigger seen at cycle 15 during pulse 1 at cycle 9 from standby (code 5, widths 2/0/2/1)"


def standby_failed(tmp_path, change):
    return failed(edited(tmp_path, change, STANDBY), STANDBY)


def test_standby_case_passes(standby_trace):
    checks = sequence.run_checks(STANDBY, standby_trace)
    assert [check for check in checks if not check.passed] == []
    assert len(checks) == 50
    assert checks[-3].name == "V_INT below 0.1 V after 8 cycles asleep"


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
        "sleep never with short low"]
    assert "19.5" in found[-1].detail


def test_sleep_with_the_fill_is_counted(tmp_path):
    def fill(data):
        data["sleep"][between(data, *cycles(20, 22))] = HIGH
    found = standby_failed(tmp_path, fill)
    assert [check.name for check in found][-2:] == ["sleep never with a non-zero dac",
                                                     "sleep never with short low"]


@pytest.mark.parametrize("first, stop, phase", [(18, 19, "wake"), (19, 20, "wake release")])
def test_short_wake_is_counted(tmp_path, first, stop, phase):
    # the wake one cycle short, so the release, or the fill, comes a cycle early
    def early(data):
        inside = between(data, *cycles(first, stop))
        data["short"][inside] = 0.0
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
    assert found[0].detail == ("cycle 20 reads cath 0 anod 0 short 0 dac 5 busy 1 sleep 0, "
                               "expected cath 0 anod 0 short 0 dac 31 busy 1 sleep 0")


def test_sleep_dropped_with_standby_en_is_counted(tmp_path):
    # standby_en falls in cycle 46, and sleep must hold until the trigger
    def dropped(data):
        data["sleep"][between(data, *cycles(47, 54))] = 0.0
        data["vint"][between(data, *cycles(47, 54))] = VINT
    found = standby_failed(tmp_path, dropped)
    assert [check.name for check in found] == ["idle from cycle 44 to 53", IN_WAKE,
                                                "V_INT below 0.1 V after 8 cycles asleep"]
    assert "cycle 47 reads" in found[0].detail


def test_no_sleep_after_reset_is_counted(tmp_path):
    def awake(data):
        data["sleep"][data["time"] > reset_rise(105)] = 0.0
    found = standby_failed(tmp_path, awake)
    assert [check.name for check in found] == ["idle from cycle 106 to 108"]


def test_sleep_under_reset_is_counted(tmp_path):
    def held(data):
        data["sleep"][between(data, edge(105), reset_rise(105))] = HIGH
    found = standby_failed(tmp_path, held)
    assert [check.name for check in found] == ["reset at cycle 105 pins"]
    assert found[0].detail == "sleep not at the reset level"


def test_vint_left_up_in_sleep_is_counted(tmp_path):
    def up(data):
        data["vint"][:] = VINT
    found = standby_failed(tmp_path, up)
    assert [check.name for check in found] == ["V_INT below 0.1 V after 8 cycles asleep"]
    assert "2.100 V in cycle 53, asleep from cycle 44" in found[0].detail


@pytest.mark.parametrize("old, new, message", [
    ('"standby": [\n  [3, 1],', '"standby": [\n  [3, 2],', "not a 0 or 1"),
    ('[46, 0],', '[2, 0],', "out of order"),
    ('[61, 1]', '[109, 1]', "outside the run"),
    ('[61, 1]', '[61]', "not a sequencer stimulus"),
    (',\n "standby": [\n  [3, 1],\n  [46, 0],\n  [61, 1]\n ]', "", "not a sequencer stimulus"),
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
    # a trigger rising in cycle 103 starts a pulse that the run does not hold
    text = STANDBY.read_text().replace("[64, 66]", "[64, 66],\n  [103, 104]")
    text = text.replace('"resets": [\n  [58, 58],\n  [105, 105]', '"resets": [\n  [58, 58]')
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
    pins = [(pins.cath, pins.anod, pins.short, pins.dac, pins.busy, pins.sleep)
            for pins in expected.pins]
    assert pins[:7] == [IDLE, IDLE] + [ASLEEP] * 5
    wake, settle = sequence.WAKE_CYCLES, sequence.SETTLE_CYCLES
    pulse, = expected.pulses
    assert pulse.wake and pulse.start == 7 and pulse.end == 7 + wake + settle + 14
    assert pins[7:7 + wake + settle + 15] == [(0, 0, 1, 0, 1, 0)] * wake + [
        (0, 0, 0, 0, 1, 0), (0, 0, 0, 31, 1, 0), (0, 0, 0, 31, 1, 0), (0, 0, 0, 0, 1, 0)] + [
        (0, 0, 1, 0, 1, 0)] * settle + [(0, 0, 0, 0, 1, 0)] + [
        (0, 0, 0, 9, 1, 0)] * 4 + [
        (1, 0, 0, 9, 1, 0), (0, 0, 0, 9, 1, 0), (0, 1, 0, 9, 1, 0), (0, 0, 0, 9, 1, 0),
        (0, 0, 0, 0, 1, 0), ASLEEP]


def test_reference_standby_en_low_never_sleeps():
    expected = reference(stimulus([(-1, Settings(9, 3, 2, 3, 3))], [(4, 6), (30, 31)],
                                  [(40, 41)]))
    assert not any(pins.sleep for pins in expected.pins)
    assert not any(pulse.wake for pulse in expected.pulses)


@pytest.mark.parametrize("short, asleep", [(3, 25), (0, 22)])
def test_reference_sleeps_as_idle_begins(short, asleep):
    # the pulse from cycle 7 ends after its short, or after the dead cycle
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
def bench():
    return seqbench.stimulus()


def test_bench_stimulus_covers_its_cases(bench):
    expected = reference(bench)
    whole = [pulse for pulse in expected.pulses if pulse.cut is None and not pulse.wake]
    for field, required in (("cath", {1, 255}), ("gap", {0, 1, 255}),
                            ("anod", {1, 255}), ("short", {0, 1, 255})):
        assert required <= {getattr(pulse.settings, field) for pulse in whole}
    cut = {sequence.phase_name(pulse, pulse.cut) for pulse in expected.pulses
           if pulse.cut and not pulse.wake}
    assert cut == {"release", "lead", "cathodic", "gap", "anodic", "trail", "dead", "short"}
    assert len(expected.refused) == 4
    assert len(expected.ignored) >= 8
    assert any(cycle == pulse.span("short")[1] for cycle, pulse in expected.ignored)


def test_bench_stimulus_covers_standby(bench):
    expected = reference(bench)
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


def test_bench_stimulus_moves_standby_en_idle_asleep_and_in_pulses(bench):
    expected = reference(bench)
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
    assert bench.cycles < 3800


def test_bench_stimulus_changes_settings_before_ignored_triggers(bench):
    changes = dict(bench.settings)
    ignored = reference(bench).ignored
    assert len(ignored) >= 8
    for cycle, pulse in ignored:
        # seen three cycles after it rises
        changed = changes.get(cycle - 3 - 1)
        assert changed is not None, f"no settings change before the trigger seen at {cycle}"
        assert all(getattr(changed, field) != getattr(pulse.settings, field)
                   for field in sequence.FIELDS), (cycle, changed, pulse.settings)


def test_bench_stimulus_holds_the_trigger_through_power_up_and_resets(bench):
    expected = reference(bench)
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
    assert "+ standby_en vddh vint ch ref 0 cath anod short d0 d1 d2 d3 d4 busy sleep" in text
    assert "wrdata seqbench.txt cath anod short d0 d1 d2 d3 d4 busy sleep ie ich iref vint" in text


def test_bench_standby_en_source():
    # low from time zero, up in cycle 3 and down in cycle 7, each a 5 ns edge half a cycle in
    line = seqbench.sources(Stimulus(12, 1, [(-1, Settings(9, 1, 0, 1, 0))],
                                     standby=[(3, 1), (7, 0)])).splitlines()[-1]
    assert line == ("vstandby_en standby_en 0 pwl(0 0 4e-06 0 4.005e-06 1.8 "
                    "8e-06 1.8 8.005e-06 0)")
    line = seqbench.sources(Stimulus(12, 1, [(-1, Settings(9, 1, 0, 1, 0))],
                                     standby=[(-1, 1)])).splitlines()[-1]
    assert line == "vstandby_en standby_en 0 pwl(0 1.8)"
