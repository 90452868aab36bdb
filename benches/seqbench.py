#!/usr/bin/env python3
"""Self-checking bench of the sequencer RTL in d_cosim on Icarus, driving the channel model."""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuastim_measure import MeasureError  # noqa: E402
from cuastim_measure.sequence import (  # noqa: E402
    FIELDS, FILL_CYCLES, LEVEL, PERIOD, SETTLE_CYCLES, WAKE_CYCLES, Settings, Stimulus,
    change_time, edge, end_time, reference, reset_fall, reset_rise, run_checks)
from cuastim_measure.spice import SimulationError, run, stage_sequencer  # noqa: E402

OSDI = ROOT / "build/model/cuastim_channel.osdi"
EDGE = 5e-9
RESISTANCE = 1000
CAPACITANCE = 100e-9

# ngspice waits forever when Icarus can't open its file, and a good run takes
# about ten seconds
TIMEOUT_S = 300

SHOWN_FAILURES = 20


class Script:
    """Stimulus built up cycle by cycle."""

    def __init__(self, settings, reset_cycles=3):
        self.cycle = reset_cycles + 2
        self.stimulus = Stimulus(0, reset_cycles, [(-1, settings)])

    def wait(self, cycles):
        self.cycle += cycles

    def set(self, code, cath, gap, anod, short):
        self.stimulus.settings.append((self.cycle, Settings(code, cath, gap, anod, short)))
        self.wait(2)

    def standby(self, level):
        self.stimulus.standby.append((self.cycle, level))
        self.wait(2)

    def trigger(self, high=3):
        """Rise now, and return the cycle at which a pulse would start."""
        self.stimulus.triggers.append((self.cycle, self.cycle + high))
        return self.cycle + 3

    def ignored(self, high, code, cath, gap, anod, short):
        """Rise now, inside a pulse, with every setting changed the cycle before."""
        self.stimulus.settings.append((self.cycle - 1, Settings(code, cath, gap, anod, short)))
        self.trigger(high)

    def held_from_power_up(self, until):
        """Hold the trigger high from time zero, through the power-on reset, until a cycle."""
        if self.stimulus.triggers:
            raise ValueError("the trigger held from power-up must be the first")
        self.stimulus.triggers.append((-1, until))
        self.cycle = max(self.cycle, until)

    def fire(self, idle=6):
        """Trigger a pulse with the present settings and wait until it is over."""
        start = self.trigger()
        self.cycle = self.started(start).spans[-1][2] + idle
        return start

    def started(self, start):
        """The pulse that the stimulus so far starts at a cycle, awake or from standby."""
        so_far = dataclasses.replace(self.stimulus, cycles=start + 1)
        for pulse in reference(so_far).pulses:
            if pulse.start == start:
                return pulse
        raise ValueError(f"no pulse starts at cycle {start}")

    def pulse(self, code, cath, gap, anod, short):
        self.set(code, cath, gap, anod, short)
        return self.fire()

    def reset(self, cycles=2):
        self.stimulus.resets.append((self.cycle, self.cycle + cycles - 1))
        self.wait(cycles + 2)

    def finish(self, idle=8):
        self.stimulus.cycles = self.cycle + idle
        self.stimulus.validate()
        return self.stimulus


def stimulus():
    # settings that would run a pulse from power-up
    script = Script(Settings(31, 5, 2, 5, 3))

    # trigger held high from power-up, then a normal one
    script.held_from_power_up(10)
    script.wait(2)
    script.fire()

    # width sets, from the smallest to the largest
    script.pulse(31, 1, 0, 1, 0)
    script.pulse(1, 1, 1, 1, 1)
    script.pulse(31, 2, 0, 3, 1)
    script.pulse(16, 5, 3, 2, 4)
    script.pulse(21, 16, 1, 16, 8)
    script.pulse(31, 50, 10, 50, 20)
    script.pulse(3, 128, 2, 127, 128)
    script.pulse(10, 255, 255, 255, 255)

    # a zero phase width refuses the pulse
    for widths in ((0, 2, 5, 3), (5, 2, 0, 3), (0, 0, 0, 0)):
        script.set(20, *widths)
        script.trigger()
        script.wait(12)

    # triggers in the lead, cathodic, anodic and last short cycle, after new settings
    script.set(12, 20, 2, 20, 5)
    start = script.fire(idle=0)
    for offset, high, values in ((2, 3, (25, 3, 1, 7, 2)), (10, 3, (6, 9, 4, 2, 9)),
                                 (30, 3, (30, 2, 6, 5, 1)), (51, 1, (17, 6, 3, 4, 3))):
        script.cycle = start + offset
        script.ignored(high, *values)
    script.cycle = start + 60

    # a trigger that rises in the anodic phase and falls after the pulse
    script.set(12, 20, 2, 20, 5)
    start = script.trigger()
    script.cycle = start + 33
    script.ignored(30, 8, 7, 5, 9, 6)
    script.cycle = start + 70

    # settings changed in the lead, anodic and short phases take effect at the next trigger
    script.set(12, 10, 3, 12, 4)
    start = script.trigger()
    for offset, values in ((2, (27, 2, 1, 3, 1)), (22, (5, 0, 0, 0, 0)),
                           (33, (27, 3, 2, 2, 2))):
        script.cycle = start + offset
        script.set(*values)
    script.cycle = start + 45
    script.fire()

    # reset in every phase, then in idle
    script.set(20, 3, 2, 3, 3)
    for offset in (0, 2, 6, 8, 11, 13, 14, 16, 30):
        start = script.trigger()
        script.cycle = start + offset
        script.reset()
        script.wait(4)
    script.fire()

    # trigger held through a reset in the cathodic phase, one rising inside a reset
    script.set(9, 4, 1, 4, 2)
    rise = script.cycle
    start = script.trigger(high=20)
    script.cycle = start + 6
    script.reset()
    script.cycle = rise + 20 + 2
    script.fire()
    fall = script.cycle
    script.reset(cycles=3)
    script.cycle = fall + 1
    script.trigger(high=10)
    script.cycle = fall + 11 + 2
    script.fire()

    # standby_en raised while idle and awake, then pulses from standby at several codes
    # and widths, with a zero short width among them
    script.standby(1)
    script.wait(10)
    for values in ((31, 1, 0, 1, 0), (1, 1, 1, 1, 1), (0, 2, 1, 2, 1), (16, 5, 3, 2, 4),
                   (7, 30, 0, 30, 0), (31, 50, 10, 50, 20)):
        script.pulse(*values)

    # a trigger seen on the first edge asleep wakes the channel at once
    script.set(9, 3, 1, 3, 2)
    script.fire(idle=0)
    script.cycle -= 2
    script.fire()

    # triggers seen in the wake, its release, the fill, its dead cycle and the
    # settling short, after new settings, over two pulses because a trigger must
    # be seen low between two rises; each is seen three cycles after it rises
    wake, fill, settle = WAKE_CYCLES, WAKE_CYCLES + 1, WAKE_CYCLES + 1 + FILL_CYCLES + 1
    for offsets in (((2, 3), (wake - 3, 1), (settle - 4, 1), (settle - 1, 2)),
                    ((fill - 3, 2), (settle + SETTLE_CYCLES - 3, 1))):
        script.set(12, 6, 2, 6, 3)
        start = script.fire(idle=0)
        end = script.cycle
        for (offset, high), values in zip(offsets, ((25, 3, 1, 7, 2), (6, 9, 4, 2, 9),
                                                    (30, 2, 6, 5, 1), (3, 4, 5, 4, 1))):
            script.cycle = start + offset
            script.ignored(high, *values)
        script.cycle = end + 6

    # reset in each wake state and in the lead after the settling short, then asleep in idle
    script.set(20, 3, 2, 3, 3)
    for offset in (0, wake // 2, wake - 1, wake, fill, fill + 1, fill + FILL_CYCLES,
                   settle, settle + SETTLE_CYCLES - 1, settle + SETTLE_CYCLES,
                   settle + SETTLE_CYCLES + 1):
        start = script.trigger()
        script.cycle = start + offset
        script.reset()
        script.wait(4)
    script.reset()
    script.wait(4)
    script.fire()

    # a refused trigger leaves the channel asleep
    script.set(20, 0, 2, 5, 3)
    script.trigger()
    script.wait(12)

    # standby_en lowered while asleep: asleep until a trigger, awake after its pulse
    script.standby(0)
    script.wait(6)
    script.pulse(14, 4, 2, 4, 2)
    script.fire()

    # standby_en raised in an awake pulse, then lowered in a pulse from standby
    start = script.fire(idle=0)
    end = script.cycle
    script.cycle = start + 6
    script.standby(1)
    script.cycle = end + 6
    start = script.fire(idle=0)
    end = script.cycle
    script.cycle = start + 10
    script.standby(0)
    script.cycle = end + 6
    script.fire()

    # standby_en high for two cycles while idle
    script.standby(1)
    script.standby(0)
    script.wait(10)
    script.fire()
    return script.finish()


def pwl(points):
    """PWL text of (time, level) steps, each with a 5 ns edge."""
    words, level = ["0", f"{points[0][1]:g}"], points[0][1]
    for time, new in points[1:]:
        if new != level:
            words += [f"{time:.9g}", f"{level:g}", f"{time + EDGE:.9g}", f"{new:g}"]
            level = new
    return "pwl(" + " ".join(words) + ")"


def sources(stimulus):
    # the clock is a PWL because ngspice stepped 25 ns past some rising edges
    # of a PULSE clock in this deck, so Icarus saw those edges late
    words = ["0 0"]
    for cycle in range(stimulus.cycles + 1):
        rise = edge(cycle)
        fall = rise + PERIOD / 2
        words.append(f"+ {rise:.9g} 0 {rise + EDGE:.9g} {LEVEL} "
                     f"{fall:.9g} {LEVEL} {fall + EDGE:.9g} 0")
    lines = ["vclk clk 0 pwl(" + "\n".join(words) + ")"]

    points = [(0.0, 0.0), (reset_rise(stimulus.reset_until), LEVEL)]
    for fall, rise in stimulus.resets:
        points += [(reset_fall(fall), 0.0), (reset_rise(rise), LEVEL)]
    lines.append(f"vrst rst_n 0 {pwl(points)}")

    # a trigger from cycle -1 is high from time zero
    held = bool(stimulus.triggers) and stimulus.triggers[0][0] < 0
    points = [(0.0, LEVEL if held else 0.0)]
    for rise, fall in stimulus.triggers:
        if rise >= 0:
            points.append((change_time(rise), LEVEL))
        points.append((change_time(fall), 0.0))
    lines.append(f"vtrigger trigger 0 {pwl(sorted(points))}")

    widths = {"code": 5, "cath": 8, "gap": 8, "anod": 8, "short": 8}
    for field in FIELDS:
        for bit in range(widths[field]):
            points = [(max(change_time(cycle), 0.0),
                       LEVEL * ((getattr(value, field) >> bit) & 1))
                      for cycle, value in stimulus.settings]
            node = f"c{bit}" if field == "code" else f"w{field}{bit}"
            lines.append(f"v{node} {node} 0 {pwl(points)}")

    changes = stimulus.standby
    if not changes or changes[0][0] >= 0:
        changes = [(-1, 0)] + changes
    points = [(max(change_time(cycle), 0.0), LEVEL * level) for cycle, level in changes]
    lines.append(f"vstandby_en standby_en 0 {pwl(points)}")
    return "\n".join(lines)


def deck(stimulus):
    pins = " ".join([f"c{bit}" for bit in range(5)]
                    + [f"w{field}{bit}" for field in FIELDS[1:] for bit in range(8)])
    return f"""\
sequencer on the channel model, self-checking
.include seqmodel.inc

vdd vddh 0 5
{sources(stimulus)}

xdut clk rst_n trigger {pins}
+ standby_en vddh vint ch ref 0 cath anod short d0 d1 d2 d3 d4 busy sleep cuastim_seq_model
.model cuastim_seq_channel cuastim_channel

* electrode
re ref mid {RESISTANCE}
vprobe mid mid2 0
ce mid2 ch {CAPACITANCE:g}

.control
set num_threads=1
pre_osdi {OSDI}
save cath anod short d0 d1 d2 d3 d4 busy sleep vint vprobe#branch v.xdut.vpin_ch#branch
+ v.xdut.vpin_ref#branch
tran 20n {end_time(stimulus):.9g} 0 250n
let ie = i(vprobe)
let ich = i(v.xdut.vpin_ch)
let iref = i(v.xdut.vpin_ref)
set wr_singlescale
set wr_vecnames
wrdata seqbench.txt cath anod short d0 d1 d2 d3 d4 busy sleep ie ich iref vint
.endc
.end
"""


def simulate(directory, stimulus):
    """Write the deck and its stimulus in directory and run it."""
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing, run 'make model' first")
    stage_sequencer(directory)
    (directory / "stimulus.json").write_text(stimulus.to_json())
    run(directory, "seqbench", deck(stimulus), ["seqbench.txt"], timeout=TIMEOUT_S)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stimulus", type=Path,
                        help="a stimulus.json to run in place of the bench's own")
    arguments = parser.parse_args()
    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seqbench")).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.stimulus:
            simulate(directory, Stimulus.load(arguments.stimulus))
        else:
            simulate(directory, stimulus())
        checks = run_checks(directory / "stimulus.json", directory / "seqbench.txt")
    except (SimulationError, MeasureError) as error:
        sys.exit(f"seqbench: {error}")

    failed = [check for check in checks if not check.passed]
    for check in failed[:SHOWN_FAILURES]:
        sys.stderr.write(f"failed: {check.name}: {check.detail}\n")
    if len(failed) > SHOWN_FAILURES:
        sys.stderr.write(f"failed: {len(failed) - SHOWN_FAILURES} more\n")
    sys.stderr.write(f"seqbench made {len(checks)} checks\n")
    print(f"failures = {len(failed)}")


if __name__ == "__main__":
    main()
