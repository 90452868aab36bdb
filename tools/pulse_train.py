#!/usr/bin/env python3
"""Residual electrode voltage over a train of full-scale pulses, on the Verilog-A model.

The sequencer runs in d_cosim with its channel-bench widths, triggered once
every period, and drives the model, the electrode and BALEN. The model takes
its parameters from a model bench run. The imbalance is set as a gain on the
anodic current into the electrode (g_anod) so that one pulse carries the worst
mean +- 3 sigma of the phase_mismatch row at tt. The gain is applied after the
loop, where its monitors do not see it.

With --standby the sequencer's standby_en is high, so the model sleeps after
every short and the next trigger wakes it. The wake makes the sequence about
20 cycles longer, so it needs a longer period than the default.
"""

import argparse
import json
import sys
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
from cuastim_measure.train import (anodic_gain, imbalance_pct, pulse_charges, residuals,  # noqa: E402
                                   slept, summary, worst_mismatch)
from cuastim_measure.wrdata import read  # noqa: E402

OSDI = ROOT / "build/model/cuastim_channel.osdi"
LOAD = 3500
CODE = 31
WIDTHS = {"wcath": 50, "wgap": 10, "wanod": 50, "wshort": 20}
PERIOD_US = 150
FIRST_TRIGGER_US = 5
VDD18 = 1.8
# margin of each phase's charge window around its control
GUARD = 0.5e-6


def bits(name, value):
    return [f"{name}{bit}" for bit in range(8)], [(value >> bit) & 1 for bit in range(8)]


def clock(end_us):
    """Rising edges at every half microsecond past a whole one, as PWL points.

    ngspice steps past some edges of a PULSE source, so Icarus would see
    those edges late. A PWL's corners are breakpoints, so none is missed.
    """
    points = ["0 0"]
    for cycle in range(int(end_us) + 1):
        rise = cycle + 0.5
        points.append(f"{rise}u 0 {rise + 0.005}u {VDD18} {rise + 0.5}u {VDD18} {rise + 0.505}u 0")
    return " ".join(points)


def deck(parameters, g_anod, pulses, save_step, standby=False, period_us=PERIOD_US):
    sources, nodes = [], []
    for name, width in WIDTHS.items():
        names, levels = bits(name, width)
        nodes += names
        sources += [f"V{node} {node} 0 {level * VDD18}" for node, level in zip(names, levels)]
    end_us = FIRST_TRIGGER_US + pulses * period_us
    return f"""\
pulse train on the channel model
.include sequencer.inc

VDDH vddh 0 5
VCLK clk 0 pwl({clock(end_us)})
VRST rst_n 0 pwl(0 0 3u 0 3.005u {VDD18})
VTRIG trigger 0 pulse(0 {VDD18} {FIRST_TRIGGER_US}u 5n 5n 5u {period_us}u)
VCODE code 0 {VDD18 if CODE else 0}
VSTANDBY standby_en 0 {VDD18 if standby else 0}
{chr(10).join(sources)}

* balance_en low, so the residual is sensed and reported but never corrected
xseq clk rst_n trigger code code code code code
+ {" ".join(nodes)}
+ standby_en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hi lo
+ 0 cath anod shortc shortr d0 d1 d2 d3 d4 busy sleep sense status_hi status_lo cuastim_seq_core

NDUT vddh vint ch ref d0 d1 d2 d3 d4 cath anod sleep sense hi lo 0 channel

* BALEN
SBC ch 0 shortc 0 balen
SBR ref 0 shortr 0 balen
{cards(dict(parameters, g_anod=g_anod), VDD18 / 2)}

* electrode
RE ref mid {LOAD}
VPROBE mid mid2 0
CE mid2 ch 100n

.control
pre_osdi {OSDI}
set num_threads=1
save v(mid2) v(ch) v(shortr) v(cath) v(anod) v(sleep) vprobe#branch
tran {save_step}u {end_us}u 0 1u
* the running charge into the electrode, on the simulator's own time points
let q = integ(i(vprobe))
linearize
let v_cap = v(mid2) - v(ch)
* SHORTR opens once a pulse, SHORTC a second time for the sense
let short = v(shortr)
let ie = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata train.txt v_cap ie q short cath anod sleep
.endc
.end
"""


def simulate(directory, parameters, g_anod, pulses, save_step, standby, period_us):
    text = deck(parameters, g_anod, pulses, save_step, standby, period_us)
    try:
        stage_sequencer(directory)
        run(directory, f"train_{pulses}", text, ["train.txt"])
    except SimulationError as error:
        sys.exit(f"pulse_train: {error}")
    return read(directory / "train.txt",
                ["time", "v_cap", "ie", "q", "short", "cath", "anod", "sleep"])


def imbalances(data):
    """Imbalance of each pulse from its charges, in percent, and the charges."""
    q_cath, q_anod = pulse_charges(data["time"], data["q"], data["cath"], data["anod"],
                                   data["short"], VDD18 / 2, GUARD)
    return imbalance_pct(q_cath, q_anod), q_cath, q_anod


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/pulse_train.py")
    parser.add_argument("model_run", type=Path, help="model bench folder with parameters.json")
    parser.add_argument("mismatch_values", type=Path, help="values.csv of a mismatch bench run")
    parser.add_argument("--out", type=Path, default=ROOT / "build/train/run")
    parser.add_argument("--pulses", type=int, default=1000)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--standby", action="store_true",
                        help="run with standby_en high, so that the model sleeps between pulses")
    parser.add_argument("--period", type=int, default=PERIOD_US, help="trigger period in us")
    parser.add_argument("--command", default="make train")
    args = parser.parse_args(argv)
    if not args.period > 0:
        parser.error(f"period {args.period} us is not positive")
    if not OSDI.is_file():
        sys.exit(f"pulse_train: {OSDI} is missing, run 'make model' first")

    try:
        parameters = json.loads((args.model_run / "parameters.json").read_text())
        target = worst_mismatch(args.mismatch_values.read_text())
    except (OSError, ValueError, MeasureError) as error:
        sys.exit(f"pulse_train: {error}")

    # anodic gain from one pulse of the model alone, corrected from a second pulse
    # because the anodic phase's larger drop on the electrode moves the loop a little
    args.out.mkdir(parents=True, exist_ok=True)
    single = args.out / "single"
    single.mkdir(exist_ok=True)
    mode = args.standby, args.period
    try:
        own = float(imbalances(simulate(single, parameters, 1.0, 1, 0.1, *mode))[0][0])
        g_anod = anodic_gain(own, target)
        first = float(imbalances(simulate(single, parameters, g_anod, 1, 0.1, *mode))[0][0])
        g_anod *= anodic_gain(first, target)
    except MeasureError as error:
        sys.exit(f"pulse_train: {error}")

    data = simulate(args.out, parameters, g_anod, args.pulses, 0.5, *mode)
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
row at tt in the same make run ({target:+.3f} %). One pulse of the model
alone carries {own:+.3f} %, so the anodic phase's current into the electrode
is scaled by {g_anod:.6f} (g_anod), after the loop, where the loop's monitors
cannot see it (one pulse with the first estimate of that gain carried
{first:+.3f} %, and the gain was corrected from it).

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


if __name__ == "__main__":
    main()
