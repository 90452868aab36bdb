"""Command line: python3 -m cuastim_measure BENCH DIR [options].

Each bench reads its wrdata files from DIR and prints its figures as
'name = value' lines. Any input that can't give a trustworthy figure ends the
run with a message on stderr and a non-zero exit, before anything is printed.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, dac, figures, level_shifter, precharge, regulator
from .phases import integral, mean_over
from .channel import (FULL_SCALE, LOADS, OP_CURRENT_TOLERANCE, OP_LOAD_TOLERANCE,
                      REFERENCE_LOAD, SOURCE_RATIO, STABILITY_LOADS, STABILITY_PHASES, TAIL,
                      about, decode, linearity_group, one_window, phase_windows, signed,
                      slot_codes)
from .residual import off_current, trip_points
from .wrdata import read

def _load(directory, args):
    currents = {"cath": {}, "anod": {}}
    vint_1k = []
    for load in LOADS:
        path = directory / f"load_{load}.txt"
        data = read(path, ["time", "ie", "vint", "cath", "anod"])
        for polarity in ("cath", "anod"):
            start, end = one_window(data, polarity, path)
            with about(path):
                current = figures.phase_current(
                    data["time"], signed(data, polarity), start, end)
                if load == 1000:
                    vint_1k.append(mean_over(data["time"], data["vint"], end - 40e-6, end))
            currents[polarity][load] = current

    lines = []
    for polarity in ("cath", "anod"):
        reference = currents[polarity][REFERENCE_LOAD]
        if not reference > 0:
            raise MeasureError(
                f"{polarity} current at {REFERENCE_LOAD} ohm is {reference:.6g} A "
                "in its own direction, so the sign or the drive is wrong")
        errors = figures.current_error_pct(currents[polarity], REFERENCE_LOAD)
        lines += [("ierr_pct", errors[load]) for load in LOADS if load != REFERENCE_LOAD]
    lines += [("vint_1k_v", value) for value in vint_1k]
    return lines


def _settle(directory, args):
    path = directory / "settle.txt"
    data = read(path, ["time", "ie", "vint", "cath", "anod"])
    settle, sag = [], []
    for polarity in ("cath", "anod"):
        start, end = one_window(data, polarity, path)
        settle.append(figures.settle_time(data["time"], signed(data, polarity), start, end))
        sag.append(figures.droop(data["time"], data["vint"], start))
    return ([("t_settle_us", value * 1e6) for value in settle]
            + [("vint_droop_v", value) for value in sag])


def _mismatch(directory, args):
    path = directory / "mismatch.txt"
    data = read(path, ["time", "ie", "cath", "anod", "vint"])
    windows = [one_window(data, polarity, path) for polarity in ("cath", "anod")]
    cath, anod = (figures.phase_current(data["time"], data["ie"], *window) for window in windows)
    if not (cath > 0 and anod < 0):
        raise MeasureError(
            f"{path}: cathodic current {cath:.6g} A and anodic current {anod:.6g} A "
            "must be positive and negative")
    return [("mismatch_pct", figures.mismatch_pct(cath, anod)),
            ("vint_v", figures.rail_high(data["time"], data["vint"], windows))]


def _phase_means(data, path, other):
    """(polarity, electrode current in its own direction, mean of other) over each phase's window."""
    means = []
    for polarity in ("cath", "anod"):
        start, end = one_window(data, polarity, path)
        current = figures.phase_current(data["time"], signed(data, polarity), start, end)
        means.append((polarity, current, figures.phase_current(data["time"], data[other], start, end)))
    return means


def _core(directory, args):
    path = directory / "core.txt"
    data = read(path, ["time", "ie", "idac", "cath", "anod"])
    lines = []
    for polarity, current, reference in _phase_means(data, path, "idac"):
        with about(f"{path}: {polarity}"):
            lines.append(("ierr_pct", figures.ratio_error_pct(current, reference, SOURCE_RATIO)))
    return lines


# a lead-in code may read this far from the same code in its own group
LEAD_IN_TOLERANCE_LSB = 0.05
LINEARITY_COLUMNS = ["time", "ie", "cath", "anod"] + [f"d{bit}" for bit in range(5)]


def linearity_file(first, last):
    return f"{linearity_group(first, last)}.txt"


def _group_currents(data, polarity, path, first, last):
    """{code: current} of one group's phases in slot order, or None with no such phase.

    The slots hold the lead-in code first - 1 (for first > 1), then first to last.
    """
    found = phase_windows(data, polarity, path)
    if not found:
        return None
    expected = slot_codes(first, last)
    codes = [decode(data, (start + end) / 2) for start, end in found]
    if codes != expected:
        raise MeasureError(
            f"{path}: {polarity} phases read codes {codes}, expected {expected}")
    currents = {}
    for code, (start, end) in zip(codes, found):
        with about(path):
            currents[code] = figures.phase_current(
                data["time"], signed(data, polarity), start, end)
    return currents


def _lead_in_shifts(groups, joined):
    """(group, lead-in code, its shift in LSB from the same code in its own group)."""
    lsb = (joined[-1] - joined[0]) / 30
    return [((first, last), first - 1, (currents[first - 1] - joined[first - 2]) / lsb)
            for (first, last), currents in groups if first > 1]


def _linearity(directory, args):
    """Figures of each polarity over the joined groups; the per-code currents go to
    linearity_codes.txt for the datasheet's plot."""
    if not args.groups:
        raise MeasureError("linearity needs --groups, the code groups of the bench")
    files = [(group, directory / linearity_file(*group)) for group in args.groups]
    data = {group: read(path, LINEARITY_COLUMNS) for group, path in files}
    lines, table = [], {}
    for polarity in ("cath", "anod"):
        groups = [(group, _group_currents(data[group], polarity, path, *group))
                  for group, path in files]
        absent = [path for (_, currents), (_, path) in zip(groups, files) if currents is None]
        if len(absent) == len(files) and polarity == "anod":
            continue
        if absent:
            phase = "cathodic" if polarity == "cath" else "anodic"
            raise MeasureError(f"{absent[0]}: no {phase} phase")
        joined = figures.join_code_groups(
            [{code: current for code, current in currents.items() if first <= code <= last}
             for (first, last), currents in groups])
        dnl, inl = figures.linearity(joined)
        shifts = _lead_in_shifts(groups, joined)
        for _, code, shift in shifts:
            print(f"cuastim_measure linearity: {polarity} lead-in at code {code} reads "
                  f"{shift:+.5f} LSB from the same code in its own group", file=sys.stderr)
        for group, code, shift in shifts:
            if not abs(shift) <= LEAD_IN_TOLERANCE_LSB:
                raise MeasureError(
                    f"{directory / linearity_file(*group)}: {polarity} lead-in at code {code} "
                    f"reads {shift:+.4f} LSB from the same code in its own group, beyond "
                    f"{LEAD_IN_TOLERANCE_LSB} LSB, so a code's current depends on its group")
        lines += [("dnl_lsb", dnl), ("inl_lsb", inl)]
        table[polarity] = joined
    _write_codes(directory / "linearity_codes.txt", table)
    return lines


def _write_codes(path, table):
    """Per-code currents in the wrdata layout: code, then each polarity in its own direction."""
    names = ["code"] + list(table)
    rows = [" ".join(f"{name:<17}" for name in names)]
    for index in range(31):
        values = [float(index + 1)] + [table[polarity][index] for polarity in table]
        rows.append(" ".join(f"{value: .10e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def _operating_point(path):
    """ie of a stability operating point, once FB is found in regulation."""
    data = read(path, ["vfb", "vref", "ie"])
    if len(data["ie"]) != 1:
        raise MeasureError(f"{path}: expected one operating-point row, found {len(data['ie'])}")
    vfb, vref, ie = (float(data[name][0]) for name in ("vfb", "vref", "ie"))
    if abs(vfb - vref) > 0.02:
        raise MeasureError(
            f"{path}: operating point has vfb - vref = {vfb - vref:.4g} V, beyond 20 mV, "
            "so the loop is not in regulation")
    return ie


def _stability(directory, args):
    # check every operating point before any margin is reported
    cases = []
    for prefix, sign in STABILITY_PHASES:
        unloaded, *loaded = (f"{prefix}{load}" for load in STABILITY_LOADS)
        path = directory / f"op_{unloaded}.txt"
        reference = _operating_point(path)
        if abs(reference - sign * FULL_SCALE) > OP_CURRENT_TOLERANCE * FULL_SCALE:
            raise MeasureError(
                f"{path}: operating point has ie = {reference * 1e6:.4g} uA, "
                f"not within {OP_CURRENT_TOLERANCE:.0%} of {sign * 310:+.0f} uA")

        # at high load the loop holds the source at the edge of saturation, 10 dI short
        # of the current at 0 Ohm, which itself moves with the corner
        for case in loaded:
            path = directory / f"op_{case}.txt"
            ie = _operating_point(path)
            if abs(ie - reference) > OP_LOAD_TOLERANCE * abs(reference):
                raise MeasureError(
                    f"{path}: operating point has ie = {ie * 1e6:.4g} uA, not within "
                    f"{OP_LOAD_TOLERANCE:.0%} of {reference * 1e6:.4g} uA, the current at "
                    f"{STABILITY_LOADS[0]} ohm")
        cases += [unloaded] + loaded

    lines = []
    for case in cases:
        path = directory / f"stability_{case}.txt"
        data = read(path, ["frequency", "lg_db", "lg_deg"])
        if any(np.iscomplexobj(data[name]) for name in ("frequency", "lg_db", "lg_deg")):
            raise MeasureError(f"{path}: frequency, lg_db and lg_deg must be real vectors")
        try:
            margin = figures.phase_margin(data["frequency"], (data["lg_db"], data["lg_deg"]))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}")
        lines.append(("pm_deg", margin))
    return lines


def _startup(directory, args):
    path = directory / "startup.txt"
    data = read(path, ["time", "vint", "ie", "vddh"])
    rising = np.flatnonzero(data["vddh"] > 0.1)
    if rising.size == 0 or rising[0] == 0:
        raise MeasureError(f"{path}: vddh does not rise through 0.1 V within the data")
    index = rising[0]
    t0, t1 = data["time"][index - 1], data["time"][index]
    v0, v1 = data["vddh"][index - 1], data["vddh"][index]
    ramp_start = t0 + (0.1 - v0) * (t1 - t0) / (v1 - v0)
    t_start, q_stray = figures.startup(data["time"], data["vint"], data["ie"], ramp_start)
    return [("t_start_us", t_start * 1e6), ("q_stray_pc", q_stray * 1e12)]


def _supply(directory, args):
    path = directory / "supply.txt"
    data = read(path, ["time", "isupply", "ie", "cath", "anod"])
    return [("iq_ua", (supply - abs(stimulus)) * 1e6)
            for _, stimulus, supply in _phase_means(data, path, "isupply")]


def _channel(directory, args):
    path = directory / "channel.txt"
    data = read(path, ["time", "ie", "cath", "anod"])
    time = data["time"]
    phases = sorted(
        [(start, end, polarity)
         for polarity in ("cath", "anod")
         for start, end in phase_windows(data, polarity, path)])
    if len(phases) != 2 * len(args.codes):
        raise MeasureError(
            f"{path}: found {len(phases)} phases for {len(args.codes)} pulses")
    expected = ["cath", "anod"] * len(args.codes)
    if [polarity for _, _, polarity in phases] != expected:
        raise MeasureError(f"{path}: phases are not in cathodic, anodic order")
    for (_, end, _), (start, _, _) in zip(phases, phases[1:]):
        if start <= end:
            raise MeasureError(f"{path}: phases overlap at {start:.6g} s")

    lines = []
    starts = [start for start, _, _ in phases]
    for index, (start, end, polarity) in enumerate(phases):
        # the tail collects charge still flowing after the control falls
        later = [edge for edge in starts if edge > end]
        stop = min([end + TAIL] + later)
        charge = integral(time, signed(data, polarity), start, stop)
        code = args.codes[index // 2]
        lines.append(("qerr_pct", figures.charge_error_pct(charge, code, args.width_us * 1e-6)))
    return lines


def _precharge(directory, args):
    data = read(directory / "precharge.txt",
                ["time", "v_cap", "imposed", "sense", "cath", "anod", "status_hi", "status_lo"])
    return precharge.measure(data)


def _residual(directory, args):
    data = read(directory / "residual.txt", ["time", "ch", "en", "hi", "lo", "ivddh", "ivdd18"])
    trips = trip_points(data)
    off = off_current(data)
    for name, (up, down) in trips.items():
        print(f"cuastim_measure residual: {name} trips at {up * 1e3:+.3f} mV on the way up "
              f"and {down * 1e3:+.3f} mV on the way down", file=sys.stderr)
    return [("trip_hi_mv", 1e3 * sum(trips["hi"]) / 2),
            ("trip_lo_mv", 1e3 * sum(trips["lo"]) / 2),
            ("off_na", 1e9 * off)]


def _dac(directory, args):
    data = read(directory / "dac.txt", dac.COLUMNS)
    dnl, inl = dac.linearity(dac.code_currents(data))
    return [("inl_lsb", inl), ("dnl_lsb", dnl)]
def _regulator(directory, args):
    error, settle = regulator.rest(read(directory / "regulator.txt", ["time", "vint", "vref", "vddh"]))
    return [("vint_err_pct", error), ("t_settle_us", settle * 1e6)]
def _level_shifter(directory, args):
    data = read(directory / "level_shifter.txt", level_shifter.COLUMNS)
    rise, fall = level_shifter.delays(data)
    high, low = level_shifter.static_currents(data)
    print(f"cuastim_measure level_shifter: OUT rises {rise * 1e9:.3f} ns and falls "
          f"{fall * 1e9:.3f} ns after IN; {high * 1e9:.4f} nA with IN high and "
          f"{low * 1e9:.4f} nA with IN low", file=sys.stderr)
    return [("delay_ns", 1e9 * max(rise, fall)), ("static_na", 1e9 * max(high, low))]


# bench -> (function, the file named in its errors when it reads only one)
BENCHES = {
    "load": (_load, None),
    "settle": (_settle, "settle.txt"),
    "mismatch": (_mismatch, "mismatch.txt"),
    "core": (_core, "core.txt"),
    "linearity": (_linearity, None),
    "stability": (_stability, None),
    "startup": (_startup, "startup.txt"),
    "supply": (_supply, "supply.txt"),
    "channel": (_channel, "channel.txt"),
    "precharge": (_precharge, "precharge.txt"),
    "residual": (_residual, "residual.txt"),
    "dac": (_dac, "dac.txt"),
    "regulator": (_regulator, "regulator.txt"),
    "level_shifter": (_level_shifter, "level_shifter.txt"),
}


def _codes(text):
    try:
        codes = [int(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"codes must be integers separated by commas: {text}")
    if not codes or any(not 1 <= code <= 31 for code in codes):
        raise argparse.ArgumentTypeError(f"codes must lie in 1 to 31: {text}")
    return codes


def _groups(text):
    """Code groups 'FIRST-LAST,FIRST-LAST,...' of the linearity bench."""
    groups = []
    for part in text.split(","):
        try:
            first, last = (int(code) for code in part.split("-"))
        except ValueError:
            raise argparse.ArgumentTypeError(f"groups must read FIRST-LAST,...: {text}")
        if not 1 <= first <= last <= 31:
            raise argparse.ArgumentTypeError(f"group {part} is not within 1 to 31 in order")
        groups.append((first, last))
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuastim_measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("directory", type=Path)
    parser.add_argument("--codes", type=_codes, default=[31, 16],
                        help="pulse codes of the channel bench, in order")
    parser.add_argument("--width-us", type=float, default=50.0,
                        help="phase width of the channel bench")
    parser.add_argument("--groups", type=_groups,
                        help="code groups of the linearity bench, FIRST-LAST,..., each in "
                             "linearity_FIRST_LAST.txt")
    args = parser.parse_args(argv)

    function, single_file = BENCHES[args.bench]
    try:
        with about(args.directory / (single_file or "")):
            lines = function(args.directory, args)
    except MeasureError as error:
        print(f"cuastim_measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        if not np.isfinite(value):
            print(f"cuastim_measure {args.bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
