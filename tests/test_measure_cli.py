import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cuastim_measure.__main__ import main
from cuastim_measure.wrdata import read

ROOT = Path(__file__).resolve().parents[1]
EDGE = 1e-9


class Levels:
    """A piecewise-constant signal with 1 ns edges centred on each change."""

    def __init__(self, initial=0.0):
        self.points = [(0.0, initial)]

    def at(self, time, value):
        last = self.points[-1][1]
        self.points += [(time - EDGE / 2, last), (time + EDGE / 2, value)]
        return self

    def pulse(self, start, end, value, rest=0.0):
        return self.at(start, value).at(end, rest)

    def breaks(self):
        return [time for time, _ in self.points]

    def __call__(self, time):
        times, values = zip(*self.points)
        return np.interp(time, times, values)


def logic(*intervals):
    control = Levels()
    for start, end in intervals:
        control.pulse(start, end, 1.8)
    return control


def write(path, end, columns, step=0.1e-6):
    grid = [np.arange(0.0, end, step), [end]]
    grid += [signal.breaks() for signal in columns.values() if isinstance(signal, Levels)]
    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0) & (time <= end)]
    lines = [" time           " + "".join(f" {name:<15}" for name in columns)]
    table = [time] + [signal(time) for signal in columns.values()]
    for row in zip(*table):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def run(capsys, *args):
    code = main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures_of(out):
    pairs = [line.split(" = ") for line in out.splitlines()]
    return [(name, float(value)) for name, value in pairs]


def values(out, name):
    return [value for found, value in figures_of(out) if found == name]


def fails(capsys, *args, message):
    code, out, err = run(capsys, *args)
    assert code != 0
    assert out == ""
    assert message in err


# load

CATH = (10e-6, 60e-6)
ANOD = (70e-6, 120e-6)
LOADS = (0, 1000, 2000, 3500, 5000, 7000)


def write_load(directory, load, cath, anod, vint=(2.0, 2.3)):
    # each phase opens with 10 us at another level, which the last-40-us mean must skip
    ie = Levels().at(CATH[0], 2 * cath).at(CATH[0] + 10e-6, cath).at(CATH[1], 0.0)
    ie.at(ANOD[0], 0.5 * anod).at(ANOD[0] + 10e-6, anod).at(ANOD[1], 0.0)
    rail = Levels(1.0).at(CATH[0], 4.0).at(CATH[0] + 10e-6, vint[0]).at(CATH[1], 1.0)
    rail.at(ANOD[0], 4.0).at(ANOD[0] + 10e-6, vint[1]).at(ANOD[1], 1.0)
    write(directory / f"load_{load}.txt", 130e-6,
          {"ie": ie, "vint": rail, "cath": logic(CATH), "anod": logic(ANOD)})


def load_currents():
    cath = {load: 310e-6 * (1 + 0.01 * index) for index, load in enumerate(LOADS)}
    anod = {load: -300e-6 * (1 - 0.02 * index) for index, load in enumerate(LOADS)}
    return cath, anod


def test_load(tmp_path, capsys):
    cath, anod = load_currents()
    for load in LOADS:
        write_load(tmp_path, load, cath[load], anod[load])
    code, out, err = run(capsys, "load", tmp_path)
    assert code == 0, err

    others = [load for load in LOADS if load != 3500]
    expected = [100 * (cath[load] / cath[3500] - 1) for load in others]
    expected += [100 * (anod[load] / anod[3500] - 1) for load in others]
    assert values(out, "ierr_pct") == pytest.approx(expected, abs=1e-4)
    assert values(out, "vint_1k_v") == pytest.approx([2.0, 2.3], abs=1e-5)
    assert [name for name, _ in figures_of(out)] == ["ierr_pct"] * 10 + ["vint_1k_v"] * 2


def test_load_missing_file_fails(tmp_path, capsys):
    cath, anod = load_currents()
    for load in LOADS:
        if load != 5000:
            write_load(tmp_path, load, cath[load], anod[load])
    fails(capsys, "load", tmp_path, message="load_5000.txt: file not found")


def test_load_reversed_reference_fails(tmp_path, capsys):
    cath, anod = load_currents()
    for load in LOADS:
        write_load(tmp_path, load, -cath[load], -anod[load])
    fails(capsys, "load", tmp_path, message="sign")


# settle

def test_settle(tmp_path, capsys):
    time = np.arange(0, 130e-6, 10e-9)
    ie = np.zeros_like(time)
    cath = (time >= CATH[0]) & (time <= CATH[1])
    anod = (time >= ANOD[0]) & (time <= ANOD[1])
    ie[cath] = 310e-6 * (1 - np.exp(-(time[cath] - CATH[0]) / 1e-6))
    ie[anod] = -305e-6 * (1 - np.exp(-(time[anod] - ANOD[0]) / 0.5e-6))
    vint = np.full_like(time, 3.0)
    vint[(time > CATH[0] + 0.05e-6) & (time < CATH[0] + 2e-6)] = 2.7
    vint[(time > ANOD[0] + 0.05e-6) & (time < ANOD[0] + 2e-6)] = 2.9

    columns = {"ie": ie, "vint": vint, "cath": logic(CATH)(time), "anod": logic(ANOD)(time)}
    lines = [" time " + " ".join(columns)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns.values())]
    (tmp_path / "settle.txt").write_text("\n".join(lines) + "\n")

    code, out, err = run(capsys, "settle", tmp_path)
    assert code == 0, err
    assert values(out, "t_settle_us") == pytest.approx([math.log(20), 0.5 * math.log(20)], rel=2e-3)
    assert values(out, "vint_droop_v") == pytest.approx([0.3, 0.1], rel=1e-3)


def test_settle_open_phase_fails(tmp_path, capsys):
    write(tmp_path / "settle.txt", 100e-6, {
        "ie": Levels().pulse(*CATH, 310e-6), "vint": Levels(3.0),
        "cath": logic(CATH), "anod": Levels().at(ANOD[0], 1.8)})
    fails(capsys, "settle", tmp_path, message="still above")


# mismatch

@pytest.mark.parametrize("cath, anod", [(310e-6, -305e-6), (305e-6, -310e-6)])
def test_mismatch(tmp_path, capsys, cath, anod):
    write(tmp_path / "mismatch.txt", 130e-6, {
        "ie": Levels().pulse(*CATH, cath).pulse(*ANOD, anod),
        "cath": logic(CATH), "anod": logic(ANOD), "vint": Levels(2.1)})
    code, out, err = run(capsys, "mismatch", tmp_path)
    assert code == 0, err
    expected = 100 * (abs(cath) - abs(anod)) / 307.5e-6
    assert values(out, "mismatch_pct") == pytest.approx([expected], abs=1e-4)


# V_INT steps up 5 us into each phase, which the last 40 us of a 50 us phase must not see
@pytest.mark.parametrize("cath_v, anod_v", [(2.5, 2.3), (2.3, 2.5)])
def test_mismatch_rail_is_higher_phase(tmp_path, capsys, cath_v, anod_v):
    vint = (Levels(2.1).at(CATH[0], 3.0).at(CATH[0] + 5e-6, cath_v).at(CATH[1], 2.1)
            .at(ANOD[0], 3.0).at(ANOD[0] + 5e-6, anod_v).at(ANOD[1], 2.1))
    write(tmp_path / "mismatch.txt", 130e-6, {
        "ie": Levels().pulse(*CATH, 310e-6).pulse(*ANOD, -310e-6),
        "cath": logic(CATH), "anod": logic(ANOD), "vint": vint})
    code, out, err = run(capsys, "mismatch", tmp_path)
    assert code == 0, err
    assert values(out, "vint_v") == pytest.approx([2.5], abs=1e-3)


def test_mismatch_without_rail_fails(tmp_path, capsys):
    write(tmp_path / "mismatch.txt", 130e-6, {
        "ie": Levels().pulse(*CATH, 310e-6).pulse(*ANOD, -305e-6),
        "cath": logic(CATH), "anod": logic(ANOD)})
    fails(capsys, "mismatch", tmp_path, message="vint")


def test_mismatch_wrong_sign_fails(tmp_path, capsys):
    write(tmp_path / "mismatch.txt", 130e-6, {
        "ie": Levels().pulse(*CATH, 310e-6).pulse(*ANOD, 305e-6),
        "cath": logic(CATH), "anod": logic(ANOD), "vint": Levels(2.1)})
    fails(capsys, "mismatch", tmp_path, message="positive and negative")


def test_mismatch_two_pulses_fail(tmp_path, capsys):
    write(tmp_path / "mismatch.txt", 200e-6, {
        "ie": Levels(), "cath": logic(CATH, (140e-6, 190e-6)), "anod": logic(ANOD),
        "vint": Levels(2.1)})
    fails(capsys, "mismatch", tmp_path, message="expected one cath phase, found 2")


# core

def write_core(path, cath, anod, idac=31e-6, columns=("ie", "idac", "cath", "anod")):
    # each phase opens 10 us away from its final value, which the last-40-us mean must skip
    ie = Levels().at(CATH[0], 0.5 * cath).at(CATH[0] + 10e-6, cath).at(CATH[1], 0.0)
    ie.at(ANOD[0], 2 * anod).at(ANOD[0] + 10e-6, anod).at(ANOD[1], 0.0)
    signals = {"ie": ie, "idac": Levels().at(5e-6, idac),
               "cath": logic(CATH), "anod": logic(ANOD)}
    write(path / "core.txt", 130e-6, {name: signals[name] for name in columns})


@pytest.mark.parametrize("cath, anod", [(313.1e-6, -303.8e-6), (303.8e-6, -313.1e-6)])
def test_core(tmp_path, capsys, cath, anod):
    write_core(tmp_path, cath, anod)
    code, out, err = run(capsys, "core", tmp_path)
    assert code == 0, err
    expected = [100 * (cath / 310e-6 - 1), 100 * (-anod / 310e-6 - 1)]
    assert values(out, "ierr_pct") == pytest.approx(expected, abs=2e-3)


def test_core_follows_idac(tmp_path, capsys):
    write_core(tmp_path, 310e-6, -310e-6, idac=15.5e-6)
    code, out, err = run(capsys, "core", tmp_path)
    assert code == 0, err
    assert values(out, "ierr_pct") == pytest.approx([100.0, 100.0], abs=2e-3)


def test_core_reversed_current_fails(tmp_path, capsys):
    write_core(tmp_path, -310e-6, 310e-6)
    fails(capsys, "core", tmp_path, message="must both be positive")


def test_core_missing_idac_fails(tmp_path, capsys):
    write_core(tmp_path, 310e-6, -310e-6, columns=("ie", "cath", "anod"))
    fails(capsys, "core", tmp_path, message="idac")


# linearity

GROUPS = ((1, 8), (9, 16), (17, 24), (25, 31))
GROUPS_ARG = "1-8,9-16,17-24,25-31"
SLOT = 111e-6


def group_slots(first, last):
    return ([first - 1] if first > 1 else []) + list(range(first, last + 1))


def write_group(directory, first, last, cath_currents, anod_currents=None, slots=None,
                lead_in=0.0, cathodic=True):
    """A group file as the bench writes it: one 111 us slot per code, the lead-in first.

    Each phase opens 10 us away from its final value, which the last-40-us mean must
    skip; lead_in adds that many amperes to the lead-in's currents.
    """
    slots = group_slots(first, last) if slots is None else slots
    ie, cath, anod = Levels(), Levels(), Levels()
    bits = [Levels() for _ in range(5)]
    for index, code in enumerate(slots):
        start = index * SLOT
        extra = lead_in if first > 1 and index == 0 else 0.0
        for bit in range(5):
            if code >> bit & 1:
                bits[bit].pulse(start + 3e-6, start + 109e-6, 1.8)
        if cathodic:
            current = cath_currents[code - 1] + extra
            ie.at(start + 7e-6, 0.8 * current).at(start + 17e-6, current)
            ie.at(start + 57e-6, 0.0)
            cath.pulse(start + 7e-6, start + 57e-6, 1.8)
        if anod_currents is not None:
            current = anod_currents[code - 1] - extra
            ie.at(start + 58e-6, 1.2 * current).at(start + 68e-6, current)
            ie.at(start + 108e-6, 0.0)
            anod.pulse(start + 58e-6, start + 108e-6, 1.8)
    columns = {"ie": ie, "cath": cath, "anod": anod}
    columns.update({f"d{bit}": bits[bit] for bit in range(5)})
    path = directory / f"linearity_{first:02d}_{last:02d}.txt"
    write(path, len(slots) * SLOT + 1e-6, columns, step=1e-6)
    return path


def write_groups(directory, cath_currents, anod_currents=None, groups=GROUPS):
    return [write_group(directory, first, last, cath_currents, anod_currents)
            for first, last in groups]


def bowed(scale):
    codes = np.arange(1, 32)
    return scale * (codes * 10e-6 + 1e-8 * (codes - 1) * (31 - codes))


def stepped(scale):
    currents = np.arange(1, 32) * 10e-6
    currents[15:30] += 3e-6
    return scale * currents


def test_linearity_joins_groups(tmp_path, capsys):
    write_groups(tmp_path, bowed(1.0), stepped(-1.0))
    code, out, err = run(capsys, "linearity", tmp_path, "--groups", GROUPS_ARG)
    assert code == 0, err
    assert figures_of(out) == [
        ("dnl_lsb", pytest.approx(0.029, abs=1e-5)), ("inl_lsb", pytest.approx(0.225, abs=1e-5)),
        ("dnl_lsb", pytest.approx(0.3, abs=1e-5)), ("inl_lsb", pytest.approx(0.3, abs=1e-5))]
    # each lead-in is read against its code in the group before
    for lead_in in (8, 16, 24):
        assert f"cath lead-in at code {lead_in} reads +0.00000 LSB" in err
        assert f"anod lead-in at code {lead_in} reads +0.00000 LSB" in err

    # the joined per-code currents, each polarity in its own direction, for the plot
    table = read(tmp_path / "linearity_codes.txt", ["code", "cath", "anod"])
    assert table["code"] == pytest.approx(np.arange(1, 32))
    assert table["cath"] == pytest.approx(bowed(1.0), rel=1e-5)
    assert table["anod"] == pytest.approx(stepped(1.0), rel=1e-5)


def test_linearity_uneven_groups(tmp_path, capsys):
    groups = ((1, 1), (2, 20), (21, 31))
    write_groups(tmp_path, stepped(1.0), groups=groups)
    code, out, err = run(capsys, "linearity", tmp_path, "--groups", "1-1,2-20,21-31")
    assert code == 0, err
    assert figures_of(out) == [("dnl_lsb", pytest.approx(0.3, abs=1e-5)),
                               ("inl_lsb", pytest.approx(0.3, abs=1e-5))]


def test_linearity_one_group_as_one_run(tmp_path, capsys):
    write_groups(tmp_path, bowed(1.0), groups=((1, 31),))
    code, out, err = run(capsys, "linearity", tmp_path, "--groups", "1-31")
    assert code == 0, err
    assert values(out, "inl_lsb") == pytest.approx([0.225], abs=1e-5)
    assert "lead-in" not in err


def test_linearity_cathodic_only(tmp_path, capsys):
    write_groups(tmp_path, stepped(1.0))
    code, out, err = run(capsys, "linearity", tmp_path, "--groups", GROUPS_ARG)
    assert code == 0, err
    assert figures_of(out) == [("dnl_lsb", pytest.approx(0.3, abs=1e-5)),
                               ("inl_lsb", pytest.approx(0.3, abs=1e-5))]
    assert read(tmp_path / "linearity_codes.txt", ["code", "cath"]).keys() == {"code", "cath"}


def test_linearity_missing_group_fails(tmp_path, capsys):
    paths = write_groups(tmp_path, bowed(1.0), stepped(-1.0))
    paths[2].unlink()
    fails(capsys, "linearity", tmp_path, "--groups", GROUPS_ARG,
          message="linearity_17_24.txt: file not found")
    assert not (tmp_path / "linearity_codes.txt").exists()


def test_linearity_garbled_group_fails(tmp_path, capsys):
    paths = write_groups(tmp_path, bowed(1.0), stepped(-1.0))
    lines = paths[1].read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    paths[1].write_text("\n".join(lines) + "\n")
    fails(capsys, "linearity", tmp_path, "--groups", GROUPS_ARG,
          message="linearity_09_16.txt:301: non-numeric cell")


def test_linearity_truncated_group_fails(tmp_path, capsys):
    # ngspice stopped after the group's fifth slot
    paths = write_groups(tmp_path, bowed(1.0), stepped(-1.0))
    lines = paths[3].read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 5 * SLOT]
    paths[3].write_text("\n".join(lines[:1] + kept) + "\n")
    fails(capsys, "linearity", tmp_path, "--groups", GROUPS_ARG,
          message="expected [24, 25, 26, 27, 28, 29, 30, 31]")


def test_linearity_group_without_lead_in_fails(tmp_path, capsys):
    write_groups(tmp_path, bowed(1.0), stepped(-1.0))
    write_group(tmp_path, 9, 16, bowed(1.0), stepped(-1.0), slots=list(range(9, 17)))
    fails(capsys, "linearity", tmp_path, "--groups", GROUPS_ARG,
          message="linearity_09_16.txt: cath phases read codes [9, 10")


def test_linearity_group_without_cathodic_phase_fails(tmp_path, capsys):
    write_groups(tmp_path, bowed(1.0), stepped(-1.0))
    write_group(tmp_path, 17, 24, bowed(1.0), stepped(-1.0), cathodic=False)
    fails(capsys, "linearity", tmp_path, "--groups", GROUPS_ARG,
          message="linearity_17_24.txt: no cathodic phase")


def test_linearity_groups_must_cover_every_code(tmp_path, capsys):
    write_groups(tmp_path, bowed(1.0))
    fails(capsys, "linearity", tmp_path, "--groups", "1-8,9-16,17-24",
          message="no group holds codes [25, 26, 27, 28, 29, 30, 31]")


def test_linearity_lead_in_off_its_group_fails(tmp_path, capsys):
    write_groups(tmp_path, bowed(1.0), stepped(-1.0))
    # a tenth of an LSB more at code 16 when it leads group 17 to 24 in
    write_group(tmp_path, 17, 24, bowed(1.0), stepped(-1.0), lead_in=1e-6)
    fails(capsys, "linearity", tmp_path, "--groups", GROUPS_ARG,
          message="linearity_17_24.txt: cath lead-in at code 16 reads +0.1000 LSB")


def test_linearity_lead_in_within_tolerance(tmp_path, capsys):
    write_groups(tmp_path, bowed(1.0), stepped(-1.0))
    write_group(tmp_path, 17, 24, bowed(1.0), stepped(-1.0), lead_in=0.4e-6)
    code, out, err = run(capsys, "linearity", tmp_path, "--groups", GROUPS_ARG)
    assert code == 0, err
    assert "cath lead-in at code 16 reads +0.04000 LSB" in err


def test_linearity_missing_bit_column_fails(tmp_path, capsys):
    write(tmp_path / "linearity_01_31.txt", 100e-6, {
        "ie": Levels(), "cath": logic(CATH), "anod": Levels(),
        "d0": Levels(), "d1": Levels(), "d2": Levels(), "d3": Levels()})
    fails(capsys, "linearity", tmp_path, "--groups", "1-31", message="no column 'd4'")


def test_linearity_needs_groups(tmp_path, capsys):
    write_groups(tmp_path, bowed(1.0))
    fails(capsys, "linearity", tmp_path, message="needs --groups")


@pytest.mark.parametrize("text", ["1-8,9", "0-8", "9-8", "1-8,9-32", "a-b"])
def test_linearity_bad_groups_argument(tmp_path, capsys, text):
    with pytest.raises(SystemExit):
        main(["linearity", str(tmp_path), "--groups", text])
    assert "--groups" in capsys.readouterr().err


# stability

def write_stability(directory, case, poles, vfb=1.2, vref=1.2, ie=None):
    """One operating point and loop gain; case is the load, with anod_ before it for the
    anodic phase, whose electrode current is negative."""
    if ie is None:
        ie = -310e-6 if str(case).startswith("anod_") else 310e-6
    freq = np.logspace(0, 9, 451)
    loop = np.full(freq.shape, 1000, dtype=complex)
    for pole in poles:
        loop /= 1 + 1j * freq / pole
    lines = [" frequency       lg_db           lg_deg"]
    lines += [f" {f:.8e} {20 * math.log10(abs(g)): .8e} {math.degrees(np.angle(g)): .8e}"
              for f, g in zip(freq, loop)]
    (directory / f"stability_{case}.txt").write_text("\n".join(lines) + "\n")
    (directory / f"op_{case}.txt").write_text(
        f" vdd             vfb             vref            ie\n"
        f" {5.0: .8e} {vfb: .8e} {vref: .8e} {ie: .8e}\n")


def write_all(directory, poles=None, currents=None, **point):
    """Both phases at 0 and 7 kOhm; poles maps a case to its poles and currents a case to
    its ie, and point applies to the anodic phase at 7 kOhm."""
    poles = poles or {}
    currents = currents or {}
    for case in (0, 7000, "anod_0", "anod_7000"):
        extra = dict(point) if case == "anod_7000" else {}
        if case in currents:
            extra["ie"] = currents[case]
        write_stability(directory, case, poles.get(case, (1e3, 1e6)), **extra)


def margin(poles):
    low, high = 1.0, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        gain = 1000 / math.prod(abs(1 + 1j * middle / pole) for pole in poles)
        low, high = (middle, high) if gain > 1 else (low, middle)
    return 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles)


@pytest.mark.parametrize("low_case", [7000, "anod_7000"])
def test_stability(tmp_path, capsys, low_case):
    # the lower margin in either phase, so that the worst is not tied to one phase
    write_all(tmp_path, {low_case: (1e3, 3e5)})
    code, out, err = run(capsys, "stability", tmp_path)
    assert code == 0, err
    found = values(out, "pm_deg")
    assert len(found) == 4
    assert margin((1e3, 1e6)) - margin((1e3, 3e5)) > 10
    assert min(found) == pytest.approx(margin((1e3, 3e5)), abs=0.1)
    assert max(found) == pytest.approx(margin((1e3, 1e6)), abs=0.1)


@pytest.mark.parametrize("point, message", [
    ({"vfb": 1.23}, "not in regulation"),
    ({"vfb": 1.17}, "not in regulation"),
    ({"ie": -275e-6}, "op_anod_7000.txt"),
    ({"ie": -345e-6}, "op_anod_7000.txt"),
    ({"ie": 310e-6}, "op_anod_7000.txt"),
])
def test_stability_operating_point_fails(tmp_path, capsys, point, message):
    write_all(tmp_path, **point)
    fails(capsys, "stability", tmp_path, message=message)


def test_stability_cathodic_sign_fails(tmp_path, capsys):
    write_all(tmp_path)
    write_stability(tmp_path, 0, (1e3, 1e6), ie=-310e-6)
    fails(capsys, "stability", tmp_path, message="op_0.txt")


@pytest.mark.parametrize("case, ie", [
    (0, 275e-6), (0, 345e-6), (0, 0.0), ("anod_0", -275e-6), ("anod_0", 310e-6), ("anod_0", 0.0),
])
def test_stability_unloaded_point_against_full_scale(tmp_path, capsys, case, ie):
    # the 7 kOhm point follows the 0 Ohm one, so a dead or reversed channel fails at 0 Ohm
    loaded = 7000 if case == 0 else "anod_7000"
    write_all(tmp_path, currents={case: ie, loaded: ie})
    fails(capsys, "stability", tmp_path, message=f"op_{case}.txt")


@pytest.mark.parametrize("unloaded, passes", [(-300e-6, True), (-296e-6, True), (-310e-6, False)])
def test_stability_loaded_point_against_its_own_phase(tmp_path, capsys, unloaded, passes):
    # 293.6 uA at 7 kOhm, the crossing of ss, low passives and 4.5 V
    write_all(tmp_path, currents={"anod_0": unloaded}, ie=-293.6e-6)
    if passes:
        code, out, err = run(capsys, "stability", tmp_path)
        assert code == 0, err
        assert len(values(out, "pm_deg")) == 4
    else:
        fails(capsys, "stability", tmp_path, message="op_anod_7000.txt")


@pytest.mark.parametrize("case, unloaded, loaded", [
    (7000, 300e-6, 284e-6), (7000, 300e-6, 316e-6),
    ("anod_7000", -300e-6, -284e-6), ("anod_7000", -300e-6, -316e-6),
])
def test_stability_loaded_point_beyond_5_percent_fails(tmp_path, capsys, case, unloaded, loaded):
    unloaded_case = 0 if case == 7000 else "anod_0"
    write_all(tmp_path, currents={unloaded_case: unloaded, case: loaded})
    fails(capsys, "stability", tmp_path, message=f"op_{case}.txt")
    # 4.7 % either way is held
    inside = unloaded + (loaded - unloaded) * 14 / 16
    write_all(tmp_path, currents={unloaded_case: unloaded, case: inside})
    code, _, err = run(capsys, "stability", tmp_path)
    assert code == 0, err


@pytest.mark.parametrize("currents", [
    {0: 310e-6, 7000: 295e-6, "anod_0": -300e-6, "anod_7000": -293.6e-6},
    {0: 300e-6, 7000: 293.6e-6, "anod_0": -310e-6, "anod_7000": -295e-6},
])
def test_stability_each_phase_has_its_own_reference(tmp_path, capsys, currents):
    # 293.6 uA is within 5 % of its own phase's 300 uA, not of the other phase's 310 uA
    write_all(tmp_path, currents=currents)
    code, _, err = run(capsys, "stability", tmp_path)
    assert code == 0, err


def test_stability_missing_phase_fails(tmp_path, capsys):
    write_all(tmp_path)
    (tmp_path / "op_anod_0.txt").unlink()
    fails(capsys, "stability", tmp_path, message="op_anod_0.txt")


def test_stability_no_crossing_fails(tmp_path, capsys):
    write_all(tmp_path)
    text = (tmp_path / "stability_anod_7000.txt").read_text().splitlines()
    (tmp_path / "stability_anod_7000.txt").write_text("\n".join(text[:200]) + "\n")
    fails(capsys, "stability", tmp_path, message="stability_anod_7000.txt: loop gain never falls")


# start-up

def test_startup(tmp_path, capsys):
    time = np.arange(0, 200e-6, 10e-9)
    vddh = np.clip((time - 10e-6) / 10e-6, 0, 1) * 5.0
    ramp = 10.2e-6
    vint = np.where(time < ramp, 0.0, 2.5 * (1 - np.exp(-(time - ramp) / 5e-6)))
    ie = Levels().pulse(2e-6, 4e-6, 1e-6).pulse(20e-6, 23e-6, 1e-6).pulse(30e-6, 32e-6, -0.5e-6)
    lines = [" time vint ie vddh"]
    lines += [f" {t:.9e} {v:.9e} {i:.9e} {d:.9e}" for t, v, i, d in zip(time, vint, ie(time), vddh)]
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")

    code, out, err = run(capsys, "startup", tmp_path)
    assert code == 0, err
    assert values(out, "t_start_us") == pytest.approx([5 * math.log(50)], rel=1e-3)
    assert values(out, "q_stray_pc") == pytest.approx([4.0], rel=1e-2)


def test_startup_without_ramp_fails(tmp_path, capsys):
    write(tmp_path / "startup.txt", 50e-6, {"vint": Levels(2.5), "ie": Levels(), "vddh": Levels()})
    fails(capsys, "startup", tmp_path, message="0.1 V")


# supply

def test_supply(tmp_path, capsys):
    ie = Levels().pulse(*CATH, 310e-6).pulse(*ANOD, -300e-6)
    supply = Levels(20e-6).at(CATH[0], 900e-6).at(CATH[0] + 10e-6, 460e-6).at(CATH[1], 20e-6)
    supply.at(ANOD[0], 900e-6).at(ANOD[0] + 10e-6, 480e-6).at(ANOD[1], 20e-6)
    write(tmp_path / "supply.txt", 130e-6,
          {"isupply": supply, "ie": ie, "cath": logic(CATH), "anod": logic(ANOD)})
    code, out, err = run(capsys, "supply", tmp_path)
    assert code == 0, err
    assert values(out, "iq_ua") == pytest.approx([150.0, 180.0], abs=0.01)


def test_supply_nan_fails(tmp_path, capsys):
    write(tmp_path / "supply.txt", 130e-6, {
        "isupply": Levels(), "ie": Levels(), "cath": logic(CATH), "anod": logic(ANOD)})
    path = tmp_path / "supply.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[1], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(capsys, "supply", tmp_path, message="NaN")


# channel

PULSES = [(10e-6, 60e-6), (70e-6, 120e-6), (200e-6, 250e-6), (251e-6, 301e-6)]


def channel_columns():
    ie = Levels()
    ie.at(10e-6, 313.1e-6).at(60e-6, 155e-6).at(61e-6, 0.0)
    ie.at(70e-6, -303.8e-6).at(120e-6, 0.0)
    # charge outside the 2 us tail, which must be left out
    ie.at(123e-6, -100e-6).at(130e-6, 0.0)
    # the gap before the next phase cuts this tail to 1 us
    ie.at(200e-6, 160.8e-6).at(250e-6, 80e-6)
    ie.at(251e-6, -157.6e-6).at(301e-6, 0.0)
    cath = logic(PULSES[0], PULSES[2])
    anod = logic(PULSES[1], PULSES[3])
    return {"ie": ie, "cath": cath, "anod": anod}


def test_channel(tmp_path, capsys):
    write(tmp_path / "channel.txt", 320e-6, channel_columns())
    code, out, err = run(capsys, "channel", tmp_path, "--codes", "31,16", "--width-us", "50")
    assert code == 0, err
    assert values(out, "qerr_pct") == pytest.approx([2.0, -2.0, 1.5, -1.5], abs=1e-3)


def test_channel_codes_in_order(tmp_path, capsys):
    write(tmp_path / "channel.txt", 320e-6, channel_columns())
    code, out, err = run(capsys, "channel", tmp_path, "--codes", "16,31")
    assert code == 0, err
    first = 100 * (15.81e-9 / (16 * 10e-6 * 50e-6) - 1)
    assert values(out, "qerr_pct")[0] == pytest.approx(first, abs=1e-3)


def test_channel_from_ngspice(capsys):
    # channel_rc.cir wrote this file from ideal sources with a 0.2 us lag
    code, out, err = run(capsys, "channel", ROOT / "tests" / "cases" / "measure")
    assert code == 0, err
    assert values(out, "qerr_pct") == pytest.approx([1.0, -2.0, -1.0, 0.5], abs=1e-3)


def test_channel_wrong_phase_count_fails(tmp_path, capsys):
    write(tmp_path / "channel.txt", 320e-6, channel_columns())
    fails(capsys, "channel", tmp_path, "--codes", "31,16,8", message="found 4 phases for 3 pulses")


def test_channel_tail_beyond_data_fails(tmp_path, capsys):
    write(tmp_path / "channel.txt", 302e-6, channel_columns())
    fails(capsys, "channel", tmp_path, message="not covered")


# command line as the post script runs it

def test_module_prints_name_value_lines(tmp_path):
    write(tmp_path / "mismatch.txt", 130e-6, {
        "ie": Levels().pulse(*CATH, 310e-6).pulse(*ANOD, -305e-6),
        "cath": logic(CATH), "anod": logic(ANOD), "vint": Levels(2.1)})
    done = subprocess.run([sys.executable, "-m", "cuastim_measure", "mismatch", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "mismatch_pct = 1.62602\nvint_v = 2.1\n"

    (tmp_path / "mismatch.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "cuastim_measure", "mismatch", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "mismatch.txt: file not found" in done.stderr
