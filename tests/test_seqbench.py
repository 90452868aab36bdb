import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from cuastim_measure import MeasureError
from cuastim_measure import sequence
from cuastim_measure.sequence import Settings, Stimulus, edge, reference, reset_fall
from cuastim_measure.wrdata import read

ROOT = Path(__file__).resolve().parents[1]
STIMULUS = ROOT / "tests" / "cases" / "seqbench" / "short.json"

spec = importlib.util.spec_from_file_location("seqbench", ROOT / "benches" / "seqbench.py")
seqbench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seqbench)

HIGH = 1.8
STEP = 10e-6
EDGE = 1e-9
QUARTER = 0.25e-6

# cath, anod, short, dac, busy
IDLE = (0, 0, 1, 0, 0)


def pulse_levels(start, code, cath, gap, anod, short):
    """(time, pins) at the first edge of every phase, then idle."""
    order = [(1, (0, 0, 0, 0, 1)),
             (4, (0, 0, 0, code, 1)),
             (cath, (1, 0, 0, code, 1)),
             (max(gap, 1), (0, 0, 0, code, 1)),
             (anod, (0, 1, 0, code, 1)),
             (1, (0, 0, 0, code, 1)),
             (1, (0, 0, 0, 0, 1)),
             (short, (0, 0, 1, 0, 1))]
    levels, cycle = [], start
    for length, pins in order:
        if length:
            levels.append((edge(cycle), pins))
        cycle += length
    return levels + [(edge(cycle), IDLE)]


def short_levels():
    # a trigger rising in cycle k starts a pulse at k + 3, behind two
    # synchronising flops and the edge detect
    first = pulse_levels(2 + 3, 5, 2, 0, 2, 1)

    # the trigger in cycle 20 meets a zero cathodic width and starts nothing

    # the reset clears the outputs a quarter cycle into cycle 34, in the cathodic phase
    cut = reset_fall(34)
    second = [level for level in pulse_levels(26 + 3, 7, 1, 0, 1, 0) if level[0] < cut]
    return [(0.0, IDLE)] + first + second + [(cut, IDLE)]


def ideal_trace():
    """short.json as ideal pins and electrode current, in the bench's wrdata columns.

    Every change falls on a quarter cycle, and each quarter cycle is sampled
    half an edge before and after, so a change is a 1 ns ramp centred on its edge.
    """
    levels = short_levels()
    changes = [time for time, _ in levels]
    quarters = np.arange(1, round(edge(38) / QUARTER) + 1) * QUARTER
    time = np.sort(np.concatenate(([0.0], quarters - EDGE / 2, quarters + EDGE / 2)))
    pins = np.array([levels[np.searchsorted(changes, moment, side="right") - 1][1]
                     for moment in time])
    cath, anod, short, dac, busy = pins.T

    data = {"time": time, "cath": HIGH * cath, "anod": HIGH * anod, "short": HIGH * short}
    for bit in range(5):
        data[f"d{bit}"] = HIGH * ((dac >> bit) & 1)
    data["busy"] = HIGH * busy

    # signs as the bench's probes read them, cathodic positive in ie
    data["ie"] = STEP * dac * (cath - anod)
    data["ich"] = -data["ie"]
    data["iref"] = data["ie"].copy()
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


def edited(tmp_path, change):
    data = ideal_trace()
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
    assert len(checks) == 24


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
    with pytest.raises(MeasureError, match="no column 'iref'"):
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

def stimulus(settings, triggers, resets=(), cycles=60):
    return Stimulus(cycles, 1, settings, list(triggers), list(resets))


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


# the bench's own stimulus

def test_bench_stimulus_covers_its_cases():
    expected = reference(seqbench.stimulus())
    whole = [pulse for pulse in expected.pulses if pulse.cut is None]
    for field, required in (("cath", {1, 255}), ("gap", {0, 1, 255}),
                            ("anod", {1, 255}), ("short", {0, 1, 255})):
        assert required <= {getattr(pulse.settings, field) for pulse in whole}
    cut = {sequence.phase_name(pulse, pulse.cut) for pulse in expected.pulses if pulse.cut}
    assert cut == {"release", "lead", "cathodic", "gap", "anodic", "trail", "dead", "short"}
    assert len(expected.refused) == 3
    assert len(expected.ignored) >= 4
    assert any(cycle == pulse.span("short")[1] for cycle, pulse in expected.ignored)


def test_bench_stimulus_changes_settings_before_ignored_triggers():
    bench = seqbench.stimulus()
    changes = dict(bench.settings)
    ignored = reference(bench).ignored
    assert len(ignored) >= 4
    for cycle, pulse in ignored:
        # seen three cycles after it rises
        changed = changes.get(cycle - 3 - 1)
        assert changed is not None, f"no settings change before the trigger seen at {cycle}"
        assert all(getattr(changed, field) != getattr(pulse.settings, field)
                   for field in sequence.FIELDS), (cycle, changed, pulse.settings)


def test_bench_stimulus_holds_the_trigger_through_power_up_and_resets():
    bench = seqbench.stimulus()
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


def test_bench_deck_settings():
    text = seqbench.deck(seqbench.stimulus())
    assert "set num_threads=1" in text
    assert "pulse(" not in text.lower()
    # the trigger is high from time zero
    assert "vtrigger trigger 0 pwl(0 1.8 " in text
