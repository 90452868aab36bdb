#!/usr/bin/env python3
"""Datasheet plots from the waveform files of the channel's sign-off benches."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cuastim_measure import MeasureError, figures
from cuastim_measure.channel import (LOADS, STABILITY_LOADS, one_window,
                                      phase_currents, signed)
from cuastim_measure.phases import mean_over
from cuastim_measure.wrdata import read

SIZE = (7, 4)
DPI = 80
WINDOW = 40e-6
CODES = range(1, 32)
POLARITIES = {"cath": ("cathodic", "-"), "anod": ("anodic", "--")}
BENCHES = ("channel", "load", "stability", "linearity", "model", "standby")
STANDBY_RUN = "asleep_31/standby.txt"


class Runs:
    """Corner folders of every bench, gathered from one or more run folders."""

    def __init__(self, folders):
        self.folders = folders
        self.notes = []
        self.corners = {}
        for folder in folders:
            for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
                for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
                    found = self.corners.setdefault(bench.name, {})
                    if corner.name in found:
                        self.notes.append(
                            f"{bench.name}/{corner.name} is in more than one run folder, "
                            f"using {found[corner.name]}")
                        continue
                    found[corner.name] = corner

        # one colour per corner in every plot, typical first
        names = sorted({name for bench in BENCHES for name in self.corners.get(bench, {})},
                       key=lambda name: (name != "tt", name))
        cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
        self.colours = {name: cycle[index % len(cycle)] for index, name in enumerate(names)}

    def complete(self, bench, files):
        """Return {corner: folder} for the corners that hold every one of files."""
        found = {}
        for corner, folder in self.corners.get(bench, {}).items():
            missing = [name for name in files if not (folder / name).is_file()]
            if not missing:
                found[corner] = folder
            elif len(missing) < len(files):
                self.notes.append(
                    f"{bench}/{corner} lacks {', '.join(missing)}, so it is left out")
        return dict(sorted(found.items(), key=lambda item: (item[0] != "tt", item[0])))

    def view(self):
        # signoff names a schematic netlist CELL.schematic.spice and an extracted one CELL.spice
        views = set()
        for folder in self.folders:
            for netlist in (folder.parent / "netlists").glob("*.spice"):
                parts = netlist.name.split(".")
                views.add(parts[1] if len(parts) == 3 else "extracted")
        if not views:
            return "netlists of unknown view"
        return " and ".join(sorted(views)) + " netlists"


def figure(title, rows=1, columns=1, sharex=True):
    fig, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, sharex=sharex,
                             squeeze=False)
    fig.suptitle(title, fontsize=11)
    return fig, axes.ravel()


def footnote(fig, runs, bench, corners, extra=""):
    text = f"{runs.view()}, {bench} bench, corners {', '.join(corners)}{extra}"
    fig.text(0.01, 0.01, text, fontsize=7, color="0.3")


def save(fig, path):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def channel_plot(runs, path):
    corners = runs.complete("channel", ["channel.txt", "channel_drive.txt"])
    if not corners:
        return None
    fig, (current, supply) = figure("Sequenced biphasic pulses", rows=2)
    for corner, folder in corners.items():
        colour = runs.colours[corner]
        pulses = read(folder / "channel.txt", ["time", "ie", "cath", "anod"])
        drive = read(folder / "channel_drive.txt", ["time", "vint"])
        current.plot(pulses["time"] * 1e6, pulses["ie"] * 1e6, color=colour, lw=0.8,
                     label=corner)
        supply.plot(drive["time"] * 1e6, drive["vint"], color=colour, lw=0.8)
    current.set_ylabel("electrode current (uA)")
    supply.set_ylabel("V_INT (V)")
    supply.set_xlabel("time (us)")
    current.legend(fontsize=7, loc="upper right")
    for axis in (current, supply):
        axis.grid(alpha=0.3)
    footnote(fig, runs, "channel", corners)
    save(fig, path)
    return corners


def load_plot(runs, path):
    files = [f"load_{load}.txt" for load in LOADS]
    corners = runs.complete("load", files)
    if not corners:
        return None
    fig, (current, supply) = figure("Phase current and V_INT against electrode resistance",
                                    columns=2)
    loads = np.array(LOADS) / 1e3
    for corner, folder in corners.items():
        measured = {polarity: ([], []) for polarity in POLARITIES}
        for name in files:
            data = read(folder / name, ["time", "ie", "vint", "cath", "anod"])
            for polarity, (currents, rails) in measured.items():
                start, end = one_window(data, polarity, folder / name)
                currents.append(figures.phase_current(
                    data["time"], signed(data, polarity), start, end, WINDOW))
                rails.append(mean_over(data["time"], data["vint"], end - WINDOW, end))
        for polarity, (currents, rails) in measured.items():
            label, style = POLARITIES[polarity]
            current.plot(loads, np.array(currents) * 1e6, style, marker="o", ms=3,
                         color=runs.colours[corner], label=f"{corner} {label}")
            supply.plot(loads, rails, style, marker="o", ms=3, color=runs.colours[corner])
    current.set_ylabel("phase current (uA)")
    supply.set_ylabel("V_INT (V)")
    for axis in (current, supply):
        axis.set_xlabel("R_E (kOhm)")
        axis.grid(alpha=0.3)
    current.legend(fontsize=7)
    footnote(fig, runs, "load", corners, ", means over the last 40 us of each phase")
    save(fig, path)
    return corners


def loop_plot(runs, path):
    files = [f"stability_{load}.txt" for load in STABILITY_LOADS]
    corners = runs.complete("stability", files)
    if not corners:
        return None
    fig, (magnitude, phase) = figure("Regulator loop gain", rows=2)
    styles = dict(zip(STABILITY_LOADS, ("-", "--", ":", "-.")))
    for corner, folder in corners.items():
        for load, name in zip(STABILITY_LOADS, files):
            data = read(folder / name, ["frequency", "lg_db", "lg_deg"])
            if any(np.iscomplexobj(data[key]) for key in data):
                raise MeasureError(f"{folder / name}: expected real columns")
            degrees = data["lg_deg"] - 360.0 * np.round(data["lg_deg"][0] / 360.0)
            degrees = np.degrees(np.unwrap(np.radians(degrees)))
            label = f"{corner}, {load / 1e3:g} kOhm"
            try:
                margin = figures.phase_margin(data["frequency"],
                                              (data["lg_db"], data["lg_deg"]))
                label += f", PM {margin:.0f} deg"
            except MeasureError:
                pass
            colour = runs.colours[corner]
            magnitude.semilogx(data["frequency"], data["lg_db"], styles[load],
                               color=colour, lw=1, label=label)
            phase.semilogx(data["frequency"], degrees, styles[load], color=colour, lw=1)
    magnitude.axhline(0, color="0.5", lw=0.6)
    phase.axhline(-180, color="0.5", lw=0.6)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=6, loc="lower left", ncol=2)
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    footnote(fig, runs, "stability", corners)
    save(fig, path)
    return corners


def linearity_plot(runs, path):
    corners = runs.complete("linearity", ["linearity_codes.txt"])
    if not corners:
        return None
    fig, (differential, integral) = figure("DAC linearity, end-point fit", rows=2)
    codes = np.array(CODES)
    for corner, folder in corners.items():
        # the bench's joined per-code currents, each polarity in its own direction
        name = folder / "linearity_codes.txt"
        data = read(name, ["code", "cath"])
        if not np.array_equal(data["code"], codes):
            raise MeasureError(f"{name}: codes are not 1 to 31 in order")
        for polarity, (label, style) in POLARITIES.items():
            if polarity not in data:
                continue
            dnl, inl = figures.linearity_profile(data[polarity])
            colour = runs.colours[corner]
            differential.plot(codes[1:], dnl, style, marker="o", ms=2.5, color=colour,
                              label=f"{corner} {label}")
            integral.plot(codes, inl, style, marker="o", ms=2.5, color=colour)
    differential.set_ylabel("DNL (LSB)")
    integral.set_ylabel("INL (LSB)")
    integral.set_xlabel("code")
    differential.legend(fontsize=7)
    for axis in (differential, integral):
        axis.axhline(0, color="0.5", lw=0.6)
        axis.grid(alpha=0.3)
    footnote(fig, runs, "linearity", corners)
    save(fig, path)
    return corners


def model_plot(runs, path):
    files = [f"{kind}_{load}.txt" for kind in ("model", "transistors") for load in LOADS]
    corners = runs.complete("model", files)
    if not corners:
        return None
    fig, (current, error) = figure("Verilog-A model against transistors, code 31", columns=2)
    loads = np.array(LOADS) / 1e3
    for corner, folder in corners.items():
        model = [phase_currents(folder / f"model_{load}.txt") for load in LOADS]
        transistors = [phase_currents(folder / f"transistors_{load}.txt") for load in LOADS]
        for polarity, (label, style) in POLARITIES.items():
            ours = np.array([entry[polarity] for entry in model])
            theirs = np.array([entry[polarity] for entry in transistors])
            colour = runs.colours[corner]
            current.plot(loads, theirs * 1e6, style, marker="o", ms=3, color=colour,
                         label=f"{corner} {label}")
            current.plot(loads, ours * 1e6, style, marker="x", ms=4, lw=0, color=colour)
            error.plot(loads, 100 * (ours - theirs) / theirs, style, marker="o", ms=3,
                       color=colour)
    current.set_ylabel("phase current (uA), o transistors, x model")
    error.set_ylabel("model - transistors (%)")
    for axis in (current, error):
        axis.set_xlabel("R_E (kOhm)")
        axis.grid(alpha=0.3)
    current.legend(fontsize=7)
    footnote(fig, runs, "model", corners, ", Verilog-A model with parameters from the same corner")
    save(fig, path)
    return corners


def standby_plot(runs, path):
    corners = runs.complete("standby", [STANDBY_RUN])
    if not corners:
        return None
    fig, (supply, rail) = figure("Supply current over one cycle with standby, code 31, 3.5 kOhm",
                                 rows=2)
    for corner, folder in corners.items():
        data = read(folder / STANDBY_RUN, ["time", "isupply", "vint", "sleep"])
        colour = runs.colours[corner]
        # the floor keeps the log axis readable where the current is a few pA, and
        # hides the brief return of charge into VDDH at the wake edge
        supply.semilogy(data["time"] * 1e6, np.maximum(data["isupply"], 1e-11) * 1e6,
                        color=colour, lw=0.8, label=corner)
        rail.plot(data["time"] * 1e6, data["vint"], color=colour, lw=0.8)
        rail.plot(data["time"] * 1e6, data["sleep"], color=colour, lw=0.6, ls=":")
    supply.set_ylabel("current from VDDH (uA)")
    rail.set_ylabel("V_INT, sleep (dotted) (V)")
    rail.set_xlabel("time (us)")
    supply.legend(fontsize=7, loc="upper right")
    for axis in (supply, rail):
        axis.grid(alpha=0.3)
    footnote(fig, runs, "standby", corners, ", asleep from reset, one wake and pulse")
    save(fig, path)
    return corners


# output -> (function, bench files it needs at a corner)
PLOTS = {
    "channel.png": (channel_plot, "channel/CORNER/channel.txt and channel_drive.txt"),
    "load.png": (load_plot, "load/CORNER/load_R.txt for every R"),
    "loop.png": (loop_plot, "stability/CORNER/stability_0.txt and stability_7000.txt"),
    "linearity.png": (linearity_plot, "linearity/CORNER/linearity_codes.txt"),
    "model.png": (model_plot, "model/CORNER/model_R.txt and transistors_R.txt for every R"),
    "standby.png": (standby_plot, f"standby/CORNER/{STANDBY_RUN}"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/plots.py")
    parser.add_argument("rundirs", nargs="+", type=Path, metavar="RUNDIR",
                        help="spec folder of a signoff run or sim")
    parser.add_argument("outdir", type=Path, metavar="OUTDIR")
    args = parser.parse_args(argv)

    for folder in args.rundirs:
        if not folder.is_dir():
            print(f"plots: {folder} is not a folder", file=sys.stderr)
            return 2
    runs = Runs(args.rundirs)
    args.outdir.mkdir(parents=True, exist_ok=True)

    made, failed = [], []
    for name, (function, needs) in PLOTS.items():
        path = args.outdir / name
        try:
            corners = function(runs, path)
        except MeasureError as error:
            plt.close("all")
            print(f"plots: {name} failed: {error}", file=sys.stderr)
            failed.append(name)
            continue
        if corners is None:
            print(f"skipped {name}: no {needs}")
        else:
            size = path.stat().st_size / 1e3
            print(f"made {path} ({', '.join(corners)}, {size:.0f} kB)")
            made.append(name)
    for note in runs.notes:
        print(f"note: {note}")

    if failed:
        return 1
    if not made:
        print("plots: no bench results to plot", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
