#!/usr/bin/env python3
"""Residual electrode voltage over a train of full-scale pulses, on the Verilog-A model.

The sequencer runs in d_cosim with its channel-bench widths, triggered once
every period, and drives the model, the electrode and BALEN. The model takes
its parameters from a model bench run, and its anodic source ratio is set so
that the phase mismatch of one pulse equals the worst mean +- 3 sigma of the
phase_mismatch row at tt.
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
from cuastim_measure.channel import phase_currents  # noqa: E402
from cuastim_measure.figures import mismatch_pct  # noqa: E402
from cuastim_measure.model import cards  # noqa: E402
from cuastim_measure.spice import SimulationError, run, stage_sequencer  # noqa: E402
from cuastim_measure.train import residuals, summary, worst_mismatch  # noqa: E402
from cuastim_measure.wrdata import read  # noqa: E402

OSDI = ROOT / "build/model/cuastim_channel.osdi"
LOAD = 3500
CODE = 31
WIDTHS = {"wcath": 50, "wgap": 10, "wanod": 50, "wshort": 20}
PERIOD_US = 150
FIRST_TRIGGER_US = 5
VDD18 = 1.8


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


def deck(parameters, k_anod, pulses, save_step):
    sources, nodes = [], []
    for name, width in WIDTHS.items():
        names, levels = bits(name, width)
        nodes += names
        sources += [f"V{node} {node} 0 {level * VDD18}" for node, level in zip(names, levels)]
    end_us = FIRST_TRIGGER_US + pulses * PERIOD_US
    return f"""\
pulse train on the channel model
.include sequencer.inc

VDDH vddh 0 5
VCLK clk 0 pwl({clock(end_us)})
VRST rst_n 0 pwl(0 0 3u 0 3.005u {VDD18})
VTRIG trigger 0 pulse(0 {VDD18} {FIRST_TRIGGER_US}u 5n 5n 5u {PERIOD_US}u)
VCODE code 0 {VDD18 if CODE else 0}
{chr(10).join(sources)}

xseq clk rst_n trigger code code code code code
+ {" ".join(nodes)}
+ 0 cath anod short d0 d1 d2 d3 d4 busy cuastim_seq_core

NDUT vddh vint ch ref d0 d1 d2 d3 d4 cath anod 0 channel

* BALEN
SBC ch 0 short 0 balen
SBR ref 0 short 0 balen
{cards(dict(parameters, k_anod=k_anod), VDD18 / 2)}

* electrode
RE ref mid {LOAD}
VPROBE mid mid2 0
CE mid2 ch 100n

.control
pre_osdi {OSDI}
set num_threads=1
save v(mid2) v(ch) v(short) v(cath) v(anod) vprobe#branch
tran {save_step}u {end_us}u 0 1u
linearize
let v_cap = v(mid2) - v(ch)
let ie = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata train.txt v_cap ie short cath anod
.endc
.end
"""


def simulate(directory, parameters, k_anod, pulses, save_step):
    try:
        stage_sequencer(directory)
        run(directory, f"train_{pulses}", deck(parameters, k_anod, pulses, save_step), ["train.txt"])
    except SimulationError as error:
        sys.exit(f"pulse_train: {error}")
    return read(directory / "train.txt", ["time", "v_cap", "ie", "short", "cath", "anod"])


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
    parser.add_argument("--command", default="make train")
    args = parser.parse_args(argv)
    if not OSDI.is_file():
        sys.exit(f"pulse_train: {OSDI} is missing, run 'make model' first")

    try:
        parameters = json.loads((args.model_run / "parameters.json").read_text())
        target = worst_mismatch(args.mismatch_values.read_text())
    except (OSError, ValueError, MeasureError) as error:
        sys.exit(f"pulse_train: {error}")

    # one pulse gives the model's own mismatch, which the anodic ratio then tops up
    args.out.mkdir(parents=True, exist_ok=True)
    single = args.out / "single"
    single.mkdir(exist_ok=True)
    simulate(single, parameters, parameters["k_anod"], 1, 0.1)
    try:
        currents = phase_currents(single / "train.txt")
    except MeasureError as error:
        sys.exit(f"pulse_train: {error}")
    own = mismatch_pct(currents["cath"], currents["anod"]) / 100
    extra = target / 100 - own
    k_anod = parameters["k_anod"] * (2 - extra) / (2 + extra)

    data = simulate(args.out, parameters, k_anod, args.pulses, 0.5)
    try:
        values = residuals(data["time"], data["v_cap"], data["short"], VDD18 / 2)
        if values.size != args.pulses:
            raise MeasureError(f"{values.size} pulses ran, {args.pulses} were triggered")
        found = summary(values)
    except MeasureError as error:
        sys.exit(f"pulse_train: {error}")

    (args.out / "residuals.txt").write_text("".join(f"{value:.6e}\n" for value in values))
    if args.plot:
        plot(values, args.plot,
             f"Residual electrode voltage, {args.pulses} pulses, model at tt, "
             f"mismatch {target:+.2f} %")

    millivolt = lambda value: f"{value * 1e3:+.3f} mV"  # noqa: E731
    print(f"""\
# Residual electrode voltage over {args.pulses} pulses

Generated by tools/pulse_train.py from `{args.command}`. The log of every
residual is build output ({args.out / "residuals.txt"}).

The Verilog-A model runs at tt with the parameters that the model bench
extracted in the same make run. The sequencer (rtl/cuastim_sequencer.sv in
d_cosim) drives it with code {CODE}, cathodic and anodic widths of
{WIDTHS["wcath"]} us, a {WIDTHS["wgap"]} us gap and a {WIDTHS["wshort"]} us short, triggered every
{PERIOD_US} us, into {LOAD / 1e3:g} kOhm in series with 100 nF. BALEN ({parameters["r_balen"]:.0f} Ohm
a side, from the model bench's block simulation) closes after each pulse
until the next one starts.

The phase mismatch is the worst mean +- 3 sigma of the phase_mismatch row at
tt in the same make run ({target:+.3f} %). One pulse of the model alone gives
{own * 100:+.3f} %, so the anodic source ratio is scaled by
{k_anod / parameters["k_anod"]:.6f} to reach it.

| Pulse | Residual |
|---|---|
| 1 | {millivolt(found["first"])} |
| 10 | {millivolt(found["tenth"])} |
| {found["pulses"]} | {millivolt(found["last"])} |
| worst ({found["worst_pulse"]}) | {millivolt(found["worst"])} |
""")


if __name__ == "__main__":
    main()
