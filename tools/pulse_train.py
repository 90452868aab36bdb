#!/usr/bin/env python3
"""Residual electrode voltage over a train of full-scale pulses, on the Verilog-A model.

The sequencer runs in d_cosim with its channel-bench widths, triggered once
every period, and drives the model, the electrode and BALEN. The model takes
its parameters from a model bench run. The imbalance is set as a gain on the
anodic current into the electrode (g_anod) so that the pulses carry the worst
mean +- 3 sigma of the phase_mismatch row at tt once the residual has settled.
The gain is applied after the loop, where its monitors do not see it.

With --standby the sequencer's standby_en is high, so the model sleeps after
every short and the next trigger wakes it. The wake makes the sequence about
20 cycles longer, so it needs a longer period than the default.

With --balance and no mismatch values, the tool runs instead four trains for
the residual monitor: a weakened short (a resistance in series with each
BALEN switch), a trigger period that holds four corrections, an imbalance of
+IMBALANCE and -IMBALANCE percent, each with balance_en low and high. It
reads the residual and the status at every sense, and the corrections of
every pulse, and prints the record of the four runs.
"""

import argparse
import json
import sys
import textwrap
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuastim_measure import MeasureError  # noqa: E402
from cuastim_measure.model import cards  # noqa: E402
from cuastim_measure.spice import SimulationError, run, stage_sequencer  # noqa: E402
from cuastim_measure.train import (FIX_LIMIT, balance_pulses, balance_summary,  # noqa: E402
                                   imbalance_pct, pulse_charges, residuals, slept,
                                   steady_gain, steady_imbalance, summary, worst_mismatch)
from cuastim_measure.wrdata import read  # noqa: E402

OSDI = ROOT / "build/model/cuastim_channel.osdi"
LOAD = 3500
CODE = 31
WIDTHS = {"wcath": 50, "wgap": 10, "wanod": 50, "wshort": 20}
PERIOD_US = 150
FIRST_TRIGGER_US = 5
VDD18 = 1.8
CAPACITANCE = 100e-9
# margin of each phase's charge window around its control
GUARD = 0.5e-6

# g_anod calibration: trains from rest, each read over its last pulses
CALIBRATION_PULSES = 100
CALIBRATION_TAIL = 20
CALIBRATION_RUNS = 6
CALIBRATION_TOLERANCE = 0.002

# balance trains: the pulse, its short and sense and four corrections take 287 cycles
BALANCE_PERIOD_US = 400
BALANCE_PULSES = 500
BALANCE_SERIES = 100e3
BALANCE_IMBALANCE = 1.5
CODE_FIX = 4
WIDTH_FIX = 8
WINDOW = 0.02
SENSE_LEAD = 0.1e-6
# status readings this close to a trip point are not judged
TRIP_TOLERANCE = 1e-3


def bits(name, value, width=8):
    return [f"{name}{bit}" for bit in range(width)], [(value >> bit) & 1 for bit in range(width)]


# The clock is a NOR gate closed on itself, which toggles every 500 ns once
# its hold input falls at 1 ns, so it rises 0.501 us past every whole
# microsecond. The edges of an analog clock are breakpoints that cost about
# ten time points each, and made the train twelve times slower.
# ngspice lowers trtol to 1 in a deck with XSPICE devices, and then rejected
# steps that spanned a clock edge after Icarus had run past it (a time
# reversal in the shim). The usual 7 left none, and a reversal fails the run.
CLOCK = """\
.options xtrtol=7
aclock [clock_hold clk] clk clock_ring
.model clock_ring d_nor(rise_delay=500n fall_delay=500n)
aclock_hold [clock_hold] clock_start
.model clock_start d_source(input_file="clock_hold.txt")
"""
CLOCK_HOLD = "0 1s\n1e-9 0s\n"


def deck(parameters, g_anod, pulses, standby=False, period_us=PERIOD_US, balance=False,
         series=0.0):
    sources, nodes = [], []
    fields = [(name, width, 8) for name, width in WIDTHS.items()]
    fields += [("code_fix", CODE_FIX, 5), ("width_fix", WIDTH_FIX, 8)]
    for name, value, size in fields:
        names, levels = bits(name, value, size)
        nodes.append(names)
        sources += [f"V{node} {node} 0 {level * VDD18}" for node, level in zip(names, levels)]
    widths, (code_fix, width_fix) = nodes[:4], nodes[4:]
    end_us = FIRST_TRIGGER_US + pulses * period_us
    balen = dict(parameters, g_anod=g_anod, r_balen=parameters["r_balen"] + series)
    return f"""\
pulse train on the channel model
.include sequencer.inc

VDDH vddh 0 5
{CLOCK}VRST rst_n 0 pwl(0 0 3u 0 3.005u {VDD18})
VTRIG trigger 0 pulse(0 {VDD18} {FIRST_TRIGGER_US}u 5n 5n 5u {period_us}u)
VCODE code 0 {VDD18 if CODE else 0}
VSTANDBY standby_en 0 {VDD18 if standby else 0}
VBALANCE balance_en 0 {VDD18 if balance else 0}
{chr(10).join(sources)}

xseq clk rst_n trigger code code code code code
+ {" ".join(sum(widths, []))}
+ standby_en balance_en {" ".join(code_fix)} {" ".join(width_fix)} hi lo
+ 0 cath anod shortc shortr d0 d1 d2 d3 d4 busy sleep sense status_hi status_lo cuastim_seq_logic

NDUT vddh vint ch ref d0 d1 d2 d3 d4 cath anod sleep sense hi lo 0 channel

* BALEN, its on resistance with {series:g} Ohm in series
SBC ch 0 shortc 0 balen
SBR ref 0 shortr 0 balen
{cards(balen, VDD18 / 2)}

* electrode
RE ref mid {LOAD}
VPROBE mid mid2 0
CE mid2 ch {CAPACITANCE:g}

.control
pre_osdi {OSDI}
set num_threads=1
save v(mid2) v(ch) v(shortr) v(cath) v(anod) v(sleep) v(sense) v(status_hi) v(status_lo)
+ v(busy) vprobe#branch
tran 0.5u {end_us}u 0 1u
* the running charge into the electrode, on the simulator's own time points,
* which are written as they are
let q = integ(i(vprobe))
let v_cap = v(mid2) - v(ch)
let v_ch = v(ch)
* SHORTR opens once a pulse and once a correction, SHORTC a second time for each sense
let short = v(shortr)
let ie = i(vprobe)
set wr_singlescale
set wr_vecnames
* twelve digits keep the 1 ns edges apart past 100 ms
set numdgt=12
wrdata train.txt v_cap v_ch ie q short cath anod sleep sense status_hi status_lo busy
.endc
.end
"""


COLUMNS = ["time", "v_cap", "v_ch", "ie", "q", "short", "cath", "anod", "sleep", "sense",
           "status_hi", "status_lo", "busy"]


def simulate(directory, parameters, g_anod, pulses, standby=False, period_us=PERIOD_US,
             balance=False, series=0.0):
    text = deck(parameters, g_anod, pulses, standby, period_us, balance, series)
    try:
        stage_sequencer(directory)
        (directory / "clock_hold.txt").write_text(CLOCK_HOLD)
        run(directory, f"train_{pulses}", text, ["train.txt"])
    except SimulationError as error:
        sys.exit(f"pulse_train: {error}")
    return read(directory / "train.txt", COLUMNS)


def imbalances(data):
    """Imbalance of each pulse from its charges, in percent, and the charges."""
    q_cath, q_anod = pulse_charges(data["time"], data["q"], data["cath"], data["anod"],
                                   data["short"], VDD18 / 2, GUARD)
    return imbalance_pct(q_cath, q_anod), q_cath, q_anod


def pulse_imbalances(data, balance):
    """Imbalance of each pulse in percent, from its own phases (corrections left out)."""
    if not balance:
        return imbalances(data)[0]
    pulses = balance_pulses(data, VDD18 / 2, GUARD, lead=SENSE_LEAD)
    return imbalance_pct([pulse["q_cath"] for pulse in pulses],
                         [pulse["q_anod"] for pulse in pulses])


def calibrate(directory, parameters, target, **setting):
    """g_anod that carries target percent in steady state, and the reading of every train."""
    directory.mkdir(parents=True, exist_ok=True)

    def measure(g_anod):
        data = simulate(directory, parameters, g_anod, CALIBRATION_PULSES, **setting)
        each = pulse_imbalances(data, setting.get("balance", False))
        if each.size != CALIBRATION_PULSES:
            raise MeasureError(f"calibration: {each.size} pulses ran, "
                               f"{CALIBRATION_PULSES} were triggered")
        return steady_imbalance(each, CALIBRATION_TAIL, CALIBRATION_TOLERANCE)

    return steady_gain(measure, target, CALIBRATION_TOLERANCE, CALIBRATION_RUNS)


def plot(values, path, title):
    fig, axis = plt.subplots(figsize=(7, 3), dpi=80)
    axis.plot(np.arange(1, values.size + 1), values * 1e3, lw=0.8)
    axis.set_xlabel("pulse")
    axis.set_ylabel("residual after short (mV)")
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def mismatch_train(args, parameters):
    try:
        target = worst_mismatch(args.mismatch_values.read_text())
    except (OSError, MeasureError) as error:
        sys.exit(f"pulse_train: {error}")

    mode = args.standby, args.period
    try:
        g_anod, readings = calibrate(args.out / "calibration", parameters, target,
                                     standby=args.standby, period_us=args.period)
    except MeasureError as error:
        sys.exit(f"pulse_train: {error}")

    data = simulate(args.out, parameters, g_anod, args.pulses, *mode)
    try:
        values = residuals(data["time"], data["v_cap"], data["short"], VDD18 / 2)
        each, q_cath, q_anod = imbalances(data)
        asleep = slept(data["time"], data["sleep"], data["short"], VDD18 / 2)
        for name, found in (("residuals", values), ("charges", each), ("sleeps", asleep)):
            if found.size != args.pulses:
                raise MeasureError(f"{found.size} pulses ran by their {name}, "
                                   f"{args.pulses} were triggered every {args.period} us")
        sleeps = int(np.count_nonzero(asleep))
        if sleeps != (args.pulses if args.standby else 0):
            raise MeasureError(f"the model slept after {sleeps} of {args.pulses} pulses "
                               f"with standby_en {'high' if args.standby else 'low'}")
        found = summary(values)
    except MeasureError as error:
        sys.exit(f"pulse_train: {error}")
    carried = float(np.mean(each))
    net = float(np.mean(q_cath - q_anod))

    (args.out / "residuals.txt").write_text("".join(f"{value:.6e}\n" for value in values))
    (args.out / "charges.txt").write_text(
        "pulse q_cath q_anod imbalance_pct\n"
        + "".join(f"{number} {cath:.9e} {anod:.9e} {pct:.5f}\n" for number, (cath, anod, pct)
                  in enumerate(zip(q_cath, q_anod, each), start=1)))
    if args.plot:
        plot(values, args.plot,
             f"Residual electrode voltage, {args.pulses} pulses, model at tt, "
             f"imbalance {carried:+.2f} % (measured)")

    millivolt = lambda value: f"{value * 1e3:+.3f} mV"  # noqa: E731
    standby_note = "" if not args.standby else f"""

standby_en is high, so the model's SLEEP rose after the short of each of the
{sleeps} pulses, and each trigger woke it before the lead."""
    print(f"""\
# Residual electrode voltage over {args.pulses} pulses

Generated by tools/pulse_train.py from `{args.command}`. The log of every
residual is build output ({args.out / "residuals.txt"}).

The Verilog-A model runs at tt with the parameters that the model bench
extracted in the same make run. The sequencer (rtl/cuastim_sequencer.sv in
d_cosim) drives it with code {CODE}, cathodic and anodic widths of
{WIDTHS["wcath"]} us, a {WIDTHS["wgap"]} us gap and a {WIDTHS["wshort"]} us short, triggered every
{args.period} us, into {LOAD / 1e3:g} kOhm in series with 100 nF. BALEN ({parameters["r_balen"]:.0f} Ohm
a side, from the model bench's block simulation) closes after each pulse
until the next one starts.{standby_note}

The imbalance requested is the worst mean +- 3 sigma of the phase_mismatch
row at tt in the same make run ({target:+.3f} %). The anodic phase's current
into the electrode is scaled by g_anod after the loop, where the loop's
monitors cannot see it. The gain is set on trains of {CALIBRATION_PULSES} pulses from rest,
each read over its last {CALIBRATION_TAIL} pulses, where the residual has settled. The
trains carried {", ".join(f"{found:+.4f} %" for _, found in readings)} in turn, the first at
g_anod = 1 and the last at g_anod = {g_anod:.6f}.

The pulses carry an imbalance of {carried:+.3f} % (cathodic less anodic
charge over their mean, from the charge of each pulse, the mean over
{each.size} pulses, {np.min(each):+.3f} to {np.max(each):+.3f} %), or {net * 1e12:+.1f} pC a pulse,
against {target:+.3f} % requested. Each pulse's log is build output
({args.out / "charges.txt"}).

| Pulse | Residual |
|---|---|
| 1 | {millivolt(found["first"])} |
| 10 | {millivolt(found["tenth"])} |
| {found["pulses"]} | {millivolt(found["last"])} |
| worst ({found["worst_pulse"]}) | {millivolt(found["worst"])} |
""")


def measured(data, balance, trip):
    pulses = balance_pulses(data, VDD18 / 2, GUARD, lead=SENSE_LEAD)
    return pulses, balance_summary(pulses, balance, *trip, TRIP_TOLERANCE)


def balance_trains(args, parameters):
    """The four balance trains, each with its log, and their figures."""
    missing = [name for name in ("v_trip_hi", "v_trip_lo") if name not in parameters]
    if missing:
        sys.exit(f"pulse_train: {args.model_run / 'parameters.json'} has no "
                 f"{' or '.join(missing)}, so it comes from a model bench without the comparator")
    trip = parameters["v_trip_hi"], parameters["v_trip_lo"]
    setting = dict(period_us=args.period, series=args.series)
    runs = []
    for sign in (1, -1):
        target = sign * args.imbalance
        # with balancing, which holds the residual near the window within a few pulses
        try:
            g_anod, readings = calibrate(args.out / f"calibration{target:+g}", parameters,
                                         target, balance=True, **setting)
        except MeasureError as error:
            sys.exit(f"pulse_train: {error}")

        for balance in (False, True):
            name = f"imbalance{target:+g}_balance_{'on' if balance else 'off'}"
            directory = args.out / name
            directory.mkdir(parents=True, exist_ok=True)
            started = time.monotonic()
            data = simulate(directory, parameters, g_anod, args.pulses, balance=balance,
                            **setting)
            seconds = time.monotonic() - started
            try:
                pulses, found = measured(data, balance, trip)
                if found["pulses"] != args.pulses:
                    raise MeasureError(f"{found['pulses']} pulses ran, {args.pulses} were "
                                       f"triggered every {args.period} us")
            except MeasureError as error:
                sys.exit(f"pulse_train: {name}: {error}")
            (directory / "senses.txt").write_text(
                "pulse time residual status_hi status_lo next\n"
                + "".join(f"{number} {moment:.9e} {residual:.6e} {hi} {lo} "
                          f"{(pulse['corrections'] + ['-'])[index]}\n"
                          for number, pulse in enumerate(pulses, start=1)
                          for index, (moment, residual, (hi, lo)) in enumerate(pulse["senses"])))
            runs.append({"name": name, "target": target, "balance": balance, "g_anod": g_anod,
                         "readings": readings, "seconds": seconds, "found": found,
                         "senses": [(moment, residual) for pulse in pulses
                                    for moment, residual, _ in pulse["senses"]]})
    return runs, trip


def balance_plot(runs, path):
    fig, axes = plt.subplots(2, 1, figsize=(7, 4), dpi=80, sharex=True)
    for axis, sign in zip(axes, (1, -1)):
        for entry in (entry for entry in runs if np.sign(entry["target"]) == sign):
            moments, values = np.array(entry["senses"]).T
            axis.plot(moments * 1e3, values * 1e3, lw=0.8,
                      label=f"balance_en {'high' if entry['balance'] else 'low'}")
            axis.set_title(f"imbalance {entry['target']:+.1f} %", fontsize=9)
        for edge, label in ((WINDOW, "window"), (-WINDOW, None)):
            axis.axhline(edge * 1e3, color="k", ls="--", lw=0.6, label=label)
        axis.set_ylabel("residual (mV)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8, loc="best")
    axes[-1].set_xlabel("time (ms)")
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def paragraphs(*texts):
    return "\n\n".join(textwrap.fill(" ".join(text.split()), 76) for text in texts)


def balance_record(args, parameters, runs, trip):
    millivolt = lambda value: f"{value * 1e3:+.2f} mV"  # noqa: E731
    r_balen = parameters["r_balen"]
    tau = (2 * (r_balen + args.series) + LOAD) * CAPACITANCE
    packet = CODE_FIX * parameters["i_lsb"] * parameters["k_cath"] * WIDTH_FIX * 1e-6
    rows = []
    for entry in runs:
        found = entry["found"]
        rows.append(
            f"| {entry['target']:+.1f} % | {'high' if entry['balance'] else 'low'} "
            f"| {found['imbalance_pct']:+.3f} % | {millivolt(found['first'])} "
            f"| {millivolt(found['tenth'])} | {millivolt(found['last'])} "
            f"| {millivolt(found['worst'])} ({found['worst_pulse']}) | {found['corrections']} "
            f"| {found['full']} | {entry['seconds']:.0f} s |")
    calibration = " ".join(
        f"For {entry['target']:+.1f} % the model carried {entry['readings'][0][1]:+.4f} % at "
        f"g_anod = 1, and after {len(entry['readings'])} trains g_anod = "
        f"{entry['g_anod']:.6f} carries {entry['readings'][-1][1]:+.4f} %."
        for entry in runs if not entry["balance"])
    errors = sum(entry["found"]["status_errors"] + entry["found"]["correction_errors"]
                 for entry in runs)

    off = [entry["found"] for entry in runs if not entry["balance"]]
    on = [entry["found"] for entry in runs if entry["balance"]]
    worst_on = max(abs(found["worst"]) for found in on)
    least_off = min(abs(found["last"]) for found in off)
    settled = max(abs(found["last_tenth_change"]) for found in off)
    if worst_on < 2 * WINDOW and least_off > 2 * WINDOW:
        verdict = (f"With balancing the residual stays within {worst_on * 1e3:.1f} mV at "
                   f"every sense of both trains, the window plus about one pulse's "
                   f"imbalance. Without it the residual after the last pulse is "
                   f"{least_off * 1e3:.0f} mV or more, {least_off / WINDOW:.1f} times the "
                   f"window, and it moved by at most {settled * 1e3:.2f} mV over the last "
                   f"{args.pulses // 10} pulses.")
    else:
        verdict = (f"These runs do not show the monitor bounding the residual: the worst "
                   f"residual with balancing is {worst_on * 1e3:.1f} mV, and the smallest "
                   f"final residual without it {least_off * 1e3:.1f} mV.")

    drift = " ".join(
        f"For {entry['target']:+.1f} % with balance_en {'high' if entry['balance'] else 'low'} "
        f"the first pulse carries {entry['found']['imbalance_first_pct']:+.3f} % and the last "
        f"{entry['found']['imbalance_last_pct']:+.3f} %." for entry in runs)

    header = f"| Imbalance set | balance_en | Imbalance measured | First sense | " \
             f"After pulse 10 | After pulse {args.pulses} | Worst (pulse) | Corrections | " \
             f"Pulses with four | Run time |"
    return "\n\n".join([
        "# Residual monitor over trains with a weakened short",
        paragraphs(
            f"Generated by tools/pulse_train.py from `{args.command}`. The log of every "
            f"sense (residual, status and the correction that followed) is build output "
            f"({args.out}/RUN/senses.txt).",
            f"The Verilog-A model runs at tt with the parameters that the model bench "
            f"extracted in the same make run. Its comparator trips at "
            f"{trip[0] * 1e3:+.2f} and {trip[1] * 1e3:+.2f} mV, the trip points of "
            f"cuastim_residual alone on the residual bench's ramp. The sequencer "
            f"(rtl/cuastim_sequencer.sv in d_cosim) drives it with code {CODE}, cathodic "
            f"and anodic widths of {WIDTHS['wcath']} us, a {WIDTHS['wgap']} us gap and a "
            f"{WIDTHS['wshort']} us short, triggered every {args.period} us, into "
            f"{LOAD / 1e3:g} kOhm in series with 100 nF. Each BALEN switch "
            f"({r_balen:.0f} Ohm at tt) has {args.series / 1e3:g} kOhm in series, so the "
            f"short discharges the electrode with a time constant of {tau * 1e3:.1f} ms "
            f"while both switches are closed. With balance_en high a correction is code "
            f"{CODE_FIX} for {WIDTH_FIX} us ({packet * 1e12:.0f} pC, "
            f"{packet / CAPACITANCE * 1e3:.1f} mV on 100 nF), and the period holds the "
            f"pulse and {FIX_LIMIT} corrections.",
            f"The imbalance is set on the anodic current into the electrode after the "
            f"loop (g_anod), on trains of {CALIBRATION_PULSES} pulses from rest with "
            f"balance_en high, each read over its last {CALIBRATION_TAIL} pulses, where "
            f"the monitor holds the residual near its window. {calibration} Each sign runs "
            f"{args.pulses} pulses ({args.pulses * args.period * 1e-3:.0f} ms) with "
            f"balance_en low and high.",
            f"The residual is CH against VSS {SENSE_LEAD * 1e6:g} us before SENSE falls, "
            f"the comparator's input where the sequencer latches its status, so a "
            f"cathodic excess reads negative. The imbalance is measured from the charge "
            f"of each pulse's own phases, cathodic less anodic over their mean. A pulse's "
            f"residual is the one at its last sense, after its corrections, and the worst "
            f"is taken over every sense."),
        "\n".join([header, "|---" * 10 + "|"] + rows),
        paragraphs(
            verdict,
            f"A residual takes headroom from the source of one phase and gives it to the "
            f"other. The loop answers by moving V_INT through k_e R1 dI, so each source's "
            f"current moves by k_mon dI, and the imbalance shrinks as the residual grows. "
            f"{drift}",
            f"Status readings that disagree with their residual more than "
            f"{TRIP_TOLERANCE * 1e3:g} mV from a trip point, corrections that do not "
            f"oppose the status before them, and pulses that stop outside the window with "
            f"fewer than {FIX_LIMIT} corrections number {errors} over the four runs."),
    ]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/pulse_train.py")
    parser.add_argument("model_run", type=Path, help="model bench folder with parameters.json")
    parser.add_argument("mismatch_values", type=Path, nargs="?",
                        help="values.csv of a mismatch bench run")
    parser.add_argument("--balance", action="store_true",
                        help="run the four balance trains instead of the mismatch train")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--pulses", type=int)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--standby", action="store_true",
                        help="run with standby_en high, so that the model sleeps between pulses")
    parser.add_argument("--period", type=int, help="trigger period in us")
    parser.add_argument("--series", type=float, default=BALANCE_SERIES,
                        help="resistance in series with each BALEN switch, balance trains")
    parser.add_argument("--imbalance", type=float, default=BALANCE_IMBALANCE,
                        help="imbalance in percent, applied with both signs, balance trains")
    parser.add_argument("--command")
    args = parser.parse_args(argv)
    if args.balance == (args.mismatch_values is not None):
        parser.error("give either the mismatch values or --balance")
    if args.balance and args.standby:
        parser.error("the balance trains run with standby_en low")
    defaults = ((BALANCE_PERIOD_US, BALANCE_PULSES, "build/balance", "make balance-train")
                if args.balance else (PERIOD_US, 1000, "build/train/run", "make train"))
    for name, value in zip(("period", "pulses", "out", "command"), defaults):
        if getattr(args, name) is None:
            setattr(args, name, ROOT / value if name == "out" else value)
    if not args.period > 0:
        parser.error(f"period {args.period} us is not positive")
    if not (args.series >= 0 and 0 < args.imbalance < 100):
        parser.error("the series resistance must not be negative, and the imbalance "
                     "must lie between 0 and 100 %")
    if not OSDI.is_file():
        sys.exit(f"pulse_train: {OSDI} is missing, run 'make model' first")
    try:
        parameters = json.loads((args.model_run / "parameters.json").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"pulse_train: {error}")

    if not args.balance:
        mismatch_train(args, parameters)
        return
    runs, trip = balance_trains(args, parameters)
    if args.plot:
        balance_plot(runs, args.plot)
    sys.stdout.write(balance_record(args, parameters, runs, trip))


if __name__ == "__main__":
    main()
