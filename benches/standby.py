#!/usr/bin/env python3
"""Standby between pulses, with the sequencer in d_cosim, one pulse of widths 50, 10, 50 and 20 us into 3.5 kOhm and 100 nF.

cycle: with standby_en high the channel falls asleep when reset ends, wakes
on the trigger, runs the pulse at code 31 and falls asleep again, for the
supply current asleep and the charge of one whole cycle.

wake: codes 1 and 31, each with standby_en high and low from the same
trigger, for the first pulse after a wake against an awake one.
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuastim_measure import MeasureError  # noqa: E402
from cuastim_measure import standby  # noqa: E402
from cuastim_measure.phases import integral, mean_over  # noqa: E402
from cuastim_measure.spice import SimulationError, run, stage_sequencer  # noqa: E402
from cuastim_measure.wrdata import read  # noqa: E402

RL = 3500
CODES = (31, 1)
# the trigger leaves V_INT time to fall and the standby window after it
TRIGGER_US = 80
# after the trigger the pulse from standby and its short end by about 165 us,
# then V_INT falls and the second standby window follows
CYCLE_STOP_US = TRIGGER_US + 250
PULSE_STOP_US = TRIGGER_US + 150
JOBS = 4
# the transient's largest step; --at tstep=... overrides (runs/bench_step.md)
TSTEP = os.environ.get("SIGNOFF_TSTEP", "50n")
# the sequencer's output buffers, from the kit's cell library
KIT_CELL = "sky130_fd_sc_hd__buf_2"
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COLUMNS = ["time", "isupply", "ie", "vint", "cath", "anod", "sleep"]


def deck(code, standby_en, stop_us, header, netlist):
    levels = " ".join("{vdd18}" if code >> bit & 1 else "0" for bit in range(5))
    return f"""\
channel standby cycle, code {code}, standby_en {standby_en}
.include {header}
.include {netlist}
.include sequencer.inc
.include kit_cells.spice
.include {ROOT}/benches/reference.inc
.include {ROOT}/spice/cuastim_channel.spice
.include {ROOT}/benches/wire_load.inc

.param rl={RL}

* supplies and references
vdd vddh 0 {{vdd}}
v18 vdd18 0 {{vdd18}}
vref vref_source 0 1.2
rref vref_source vref 1k
vbench vbench 0 {{vdd}}
xreference vddh vbench iref 0 cuastim_bench_reference

* clock rises at 0.5 us and every 1 us after
vclk clk_source 0 pulse(0 {{vdd18}} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 3u 0 3.005u {{vdd18}})
rrst rst_source rst_n 1k
vtrig trig_source 0 pwl(0 0 {TRIGGER_US}u 0 {TRIGGER_US}.005u {{vdd18}} {TRIGGER_US + 5}u {{vdd18}}
+ {TRIGGER_US + 5}.005u 0)
rtrig trig_source trigger 1k

* code {code} and standby_en {standby_en}, each pin through 1 kOhm
{chr(10).join(f"vc{bit} c{bit}_source 0 {level}{chr(10)}rc{bit} c{bit}_source c{bit} 1k"
              for bit, level in enumerate(levels.split()))}
vstandby standby_source 0 {"{vdd18}" if standby_en else "0"}
rstandby standby_source standby_en 1k

xseq clk rst_n trigger c0 c1 c2 c3 c4 standby_en 0 hi lo vdd18 0 cath anod shortc shortr
+ d0 d1 d2 d3 d4 busy sleep sense status_hi status_lo
+ cuastim_seq_drive wcath=50 wgap=10 wanod=50 wshort=20
xdut vddh vdd18 0 vref iref ch ref vint d0 d1 d2 d3 d4 cath anod shortc shortr sleep sense hi lo cuastim_channel

* electrode, discharged at the start as after a long short. Without this the
* operating point, taken before the sequencer asserts short, leaves a few mV
* on it at fast_hot that then flows out through BALEN over every window
re ref mid {{rl}}
vprobe mid mid2 0
ce mid2 ch 100n
* the electrode starts discharged: both its nodes float at the operating point, where
* the switches' leakage alone would place them and leave the capacitor charged
.ic v(ch)=0 v(ref)=0
.ic v(ch)=0 v(ref)=0 v(mid)=0 v(mid2)=0

.control
set num_threads=1
save vprobe#branch vdd#branch vint cath anod sleep shortc shortr
tran {TSTEP} {stop_us}u 0 {TSTEP}
let ie = i(vprobe)
let isupply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata standby.txt isupply ie vint cath anod sleep
rusage trantime
.endc
.end
"""


def kit_cell(name=KIT_CELL):
    """Text of one subcircuit of the kit's cell library."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / KIT_LIBRARY
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if line.lower().startswith(f".subckt {name} "):
            inside = True
        if inside:
            lines.append(line)
            if line.lower().startswith(".ends"):
                return "\n".join(lines) + "\n"
    raise SimulationError(f"{path} holds no complete subcircuit {name}")


def runs(mode):
    """(name, code, standby_en, stop) of every run of a mode."""
    if mode == "cycle":
        return [("asleep_31", 31, 1, CYCLE_STOP_US)]
    return [(f"{'asleep' if standby_en else 'awake'}_{code}", code, standby_en, PULSE_STOP_US)
            for code in CODES for standby_en in (1, 0)]


def simulate(directory, name, code, standby_en, stop_us, header, netlist):
    """Run one deck in its own folder; return (name, seconds, error message or None)."""
    folder = directory / name
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        stage_sequencer(folder)
        (folder / "kit_cells.spice").write_text(kit_cell())
        run(folder, name, deck(code, standby_en, stop_us, header, netlist), ["standby.txt"])
    except SimulationError as error:
        return name, time.monotonic() - start, str(error)
    return name, time.monotonic() - start, None


def cycle_figures(directory):
    data = read(directory / "asleep_31" / "standby.txt", COLUMNS)
    found = standby.asleep(data)
    if "cycle_c" not in found:
        raise MeasureError("the channel did not fall asleep again after its pulse")
    lines = [f"standby_ua = {current * 1e6:.4f}" for current in found["standby"]]
    lines.append(f"electrode_pc = {found['electrode_pc']:.3f}")
    lines.append(f"wake_us = {(found['pulse'] - found['wake']) * 1e6:.3f}")
    lines.append(f"cycle_nc = {found['cycle_c'] * 1e9:.4f}")
    for rate, current in standby.averages(found["cycle_c"], max(found["standby"])).items():
        lines.append(f"average_{rate}hz_ua = {current * 1e6:.4f}")
    return lines


def wake_figures(directory):
    lines = []
    for code in CODES:
        asleep = read(directory / f"asleep_{code}" / "standby.txt", COLUMNS)
        awake = read(directory / f"awake_{code}" / "standby.txt", COLUMNS)
        after_wake = standby.phase_charges(asleep["time"], asleep["ie"], asleep["cath"], asleep["anod"])
        reference = standby.phase_charges(awake["time"], awake["ie"], awake["cath"], awake["anod"])
        if len(after_wake) != 1 or len(reference) != 1:
            raise MeasureError(f"code {code}: expected one pulse in each run, found "
                               f"{len(after_wake)} and {len(reference)}")
        for phase, charge, charge_awake in zip(("cath", "anod"), after_wake[0], reference[0]):
            error = standby.charge_error_pct(charge, charge_awake)
            lines.append(f"qerr_pct = {error:.4f}")
            sys.stderr.write(f"code {code} {phase}: {charge * 1e9:.4f} nC after a wake, "
                             f"{charge_awake * 1e9:.4f} nC awake\n")
        if code == 31:
            lines.append(f"awake_100hz_ua = {awake_mean(awake, 100) * 1e6:.4f}")
    return lines


def awake_mean(data, rate):
    """Mean supply current of a train at rate without standby: idle current plus each pulse's extra charge."""
    trigger, stop = TRIGGER_US * 1e-6, float(data["time"][-1])
    idle = mean_over(data["time"], data["isupply"], trigger - standby.STANDBY_WINDOW, trigger)
    extra = integral(data["time"], data["isupply"], trigger, stop) - idle * (stop - trigger)
    return idle + extra * rate


FIGURES = {"cycle": cycle_figures, "wake": wake_figures}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(FIGURES)}")
    mode = sys.argv[1]
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    directory.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(
            lambda item: simulate(directory, *item, header, netlist), runs(mode)))
    for name, seconds, error in results:
        sys.stderr.write(f"standby: {name} ran {seconds:.1f} s{', failed' if error else ''}\n")
    failed = [(name, error) for name, _, error in results if error]
    for name, _ in failed:
        log = directory / name / f"{name}.log"
        if log.is_file():
            sys.stderr.write(f"--- end of {log}\n{log.read_text()[-3000:]}\n")
    if failed:
        sys.exit("standby: " + "; ".join(error for _, error in failed))

    try:
        lines = FIGURES[mode](directory)
    except MeasureError as error:
        sys.exit(f"standby: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
