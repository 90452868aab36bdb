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
    ANSWERS, COLUMNS, FIELDS, FILL_CYCLES, FIX_LIMIT, LEVEL, PERIOD, SETTLE_CYCLES,
    WAKE_CYCLES, Check, Settings, Stimulus, change_time, check, comparator, edge, end_time,
    phase_name, read_trace, reference, reset_fall, reset_rise)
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
    """Stimulus built up cycle by cycle.

    The answers that each pulse's senses are planned to read set the length
    of the pulse that the script waits for. Every sense reads within the
    window unless planned otherwise.
    """

    def __init__(self, settings, reset_cycles=3):
        self.cycle = reset_cycles + 2
        self.stimulus = Stimulus(0, reset_cycles, [(-1, settings)])
        self.plans = {}

    def wait(self, cycles):
        self.cycle += cycles

    def set(self, *values):
        self.stimulus.settings.append((self.cycle, Settings(*values)))
        self.wait(2)

    def answer(self, pulse, cycle):
        plan = self.plans.get(pulse.start, [])
        index = len(pulse.senses)
        return ANSWERS[plan[index]] if index < len(plan) else (0, 0)

    def standby(self, level):
        self.stimulus.standby.append((self.cycle, level))
        self.wait(2)

    def trigger(self, high=3):
        """Rise now, and return the cycle at which a pulse would start."""
        self.stimulus.triggers.append((self.cycle, self.cycle + high))
        return self.cycle + 3

    def ignored(self, high, *values):
        """Rise now, inside a pulse, with every setting changed the cycle before."""
        self.stimulus.settings.append((self.cycle - 1, Settings(*values)))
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
        for pulse in reference(so_far, self.answer).pulses:
            if pulse.start == start:
                return pulse
        raise ValueError(f"no pulse starts at cycle {start}")

    def pulse(self, *values):
        self.set(*values)
        return self.fire()

    def sensed(self, answers, millivolts=None, where="gap", idle=6):
        """Trigger a pulse whose senses are planned to read answers, and wait until it is over.

        A step of millivolts lands in the first gap cycle, where the electrode
        floats, or in the last cycle of the first sense, where only the
        sampling edge that ends the sense can see it.
        """
        start = self.trigger()
        self.plans[start] = list(answers)
        pulse = self.started(start)
        if millivolts is not None:
            at = pulse.span("gap")[0] if where == "gap" else pulse.span("sense")[1] - 1
            self.stimulus.steps.append((at, millivolts, answers[0]))
        self.cycle = pulse.end + idle
        return start

    def reset(self, cycles=2):
        self.stimulus.resets.append((self.cycle, self.cycle + cycles - 1))
        self.wait(cycles + 2)

    def finish(self, idle=8):
        self.stimulus.cycles = self.cycle + idle
        self.stimulus.validate()
        return self.stimulus


def stimulus():
    return plan().stimulus


def plan():
    """The bench's script, its stimulus finished, with the answers planned for its senses."""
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

    # triggers seen in the lead, cathodic, anodic and sense, and one seen as the
    # sense ends, after new settings
    script.set(12, 20, 2, 20, 5)
    start = script.fire(idle=0)
    for offset, high, values in ((2, 3, (25, 3, 1, 7, 2, 1, 9, 40)),
                                 (10, 3, (6, 9, 4, 2, 9, 1, 20, 3)),
                                 (30, 3, (30, 2, 6, 5, 1, 1, 4, 30)),
                                 (51, 1, (17, 6, 3, 4, 3, 1, 31, 255)),
                                 (53, 1, (3, 7, 1, 3, 2, 1, 6, 7))):
        script.cycle = start + offset
        script.ignored(high, *values)
    script.cycle = start + 60

    # a trigger that rises in the anodic phase and falls after the pulse
    script.set(12, 20, 2, 20, 5)
    start = script.trigger()
    script.cycle = start + 33
    script.ignored(30, 8, 7, 5, 9, 6, 1, 7, 30)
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
    for offset in (0, 2, 6, 8, 11, 13, 14, 16, 18, 19, 30):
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

    residual(script)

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
        for (offset, high), values in zip(offsets, ((25, 3, 1, 7, 2, 1, 9, 40),
                                                    (6, 9, 4, 2, 9, 1, 20, 3),
                                                    (30, 2, 6, 5, 1, 1, 4, 30),
                                                    (3, 4, 5, 4, 1, 1, 31, 255))):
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

    # from standby with a correction, asleep again after the sense that follows it
    script.standby(1)
    script.wait(10)
    script.set(10, 5, 2, 5, 2, 1, 10, 20)
    script.sensed(["hi", "within"], millivolts=RESIDUAL["standby"])
    script.finish()
    return script


# steps of the residual in mV, from the electrode's 180 us time constant while
# shorted (1 kOhm and BALEN's two 400 Ohm in series with 100 nF), each packet
# moving it by code_fix x width_fix x 0.1 mV, and every planned answer at least
# 5 mV from a trip point
RESIDUAL = {"sample": 35, "anodic": -55, "cathodic": 57, "no short": -39, "limit": -85,
            "flip": 80, "cancel": -40, "standby": 35}


def residual(script):
    """Senses and corrections, on residuals that steps of the series source impose."""
    # a step in the sense's last cycle, seen only by the edge that ends the sense,
    # with balancing off and a packet that is not checked
    script.set(10, 5, 2, 5, 2, 0, 31, 255)
    script.sensed(["hi"], RESIDUAL["sample"], where="sense")

    # corrections of both signs, the second at the largest packet
    script.set(10, 5, 2, 5, 2, 1, 10, 20)
    script.sensed(["lo", "within"], RESIDUAL["anodic"])
    script.set(10, 5, 2, 5, 2, 1, 20, 20)
    script.sensed(["hi", "within"], RESIDUAL["cathodic"])

    # a zero short width, the sense straight after each dead cycle
    script.set(10, 5, 2, 5, 0, 1, 10, 20)
    script.sensed(["lo", "within"], RESIDUAL["no short"])

    # four corrections at the smallest packet leave the residual out of the window,
    # with triggers seen in the sense, in the first correction's lead, the second's
    # anodic phase and the last sense's last cycle
    script.set(10, 5, 2, 5, 2, 1, 5, 5)
    start = script.sensed(["lo"] * (FIX_LIMIT + 1), RESIDUAL["limit"], idle=0)
    end = script.cycle
    for offset, high, values in ((18, 2, (25, 3, 1, 7, 1, 0, 9, 40)),
                                 (22, 3, (6, 9, 4, 2, 9, 0, 20, 3)),
                                 (43, 3, (30, 2, 6, 1, 1, 0, 4, 30)),
                                 (83, 2, (3, 4, 5, 4, 3, 0, 31, 255))):
        script.cycle = start + offset
        script.ignored(high, *values)
    script.cycle = end + 6

    # reset in the sense and in each state of an anodic correction, at the
    # smallest packet so that the residual stays below the window throughout
    script.set(20, 3, 2, 3, 3, 1, 5, 5)
    for offset in (18, 19, 20, 22, 26, 30, 31, 33, 35, 36):
        start = script.trigger()
        script.plans[start] = ["lo"] * (FIX_LIMIT + 1)
        script.cycle = start + offset
        script.reset()
        script.wait(4)

    # the residual turned high with balancing off, then reset in a cathodic correction
    script.set(10, 5, 2, 5, 2, 0, 5, 5)
    script.sensed(["hi"], RESIDUAL["flip"])
    script.set(20, 3, 2, 3, 3, 1, 5, 5)
    start = script.trigger()
    script.plans[start] = ["hi"] * (FIX_LIMIT + 1)
    script.cycle = start + 26
    script.reset()
    script.wait(4)

    # packets of 0.24 and 4.02 nC refuse the pulse, 0.25 and 4 nC ran above
    for code_fix, width_fix in ((4, 6), (6, 67)):
        script.set(10, 5, 2, 5, 2, 1, code_fix, width_fix)
        script.trigger()
        script.wait(12)

    # back inside the window
    script.set(10, 5, 2, 5, 2, 0, 5, 5)
    script.sensed(["within"], RESIDUAL["cancel"])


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

    for field in FIELDS:
        for bit, node in enumerate(setting_nodes(field)):
            points = [(max(change_time(cycle), 0.0),
                       LEVEL * ((getattr(value, field) >> bit) & 1))
                      for cycle, value in stimulus.settings]
            lines.append(f"v{node} {node} 0 {pwl(points)}")

    changes = stimulus.standby
    if not changes or changes[0][0] >= 0:
        changes = [(-1, 0)] + changes
    points = [(max(change_time(cycle), 0.0), LEVEL * level) for cycle, level in changes]
    lines.append(f"vstandby_en standby_en 0 {pwl(points)}")

    # a rise of the residual is a fall of the source, which sits in series
    # with the electrode's capacitor on its CH side
    points, level = [(0.0, 0.0)], 0.0
    for cycle, millivolts, _ in stimulus.steps:
        level -= millivolts / 1000
        points.append((change_time(cycle), round(level, 6)))
    lines.append(f"vresidual plate ch {pwl(points)}")
    return "\n".join(lines)


def setting_nodes(field):
    """Bench nodes of a setting's bits, bit 0 first."""
    if field == "balance":
        return ["balance_en"]
    prefix = {"code": "c", "code_fix": "cf", "width_fix": "wfix"}.get(field, f"w{field}")
    return [f"{prefix}{bit}" for bit in range(5 if field.startswith("code") else 8)]


def deck(stimulus):
    widths = " ".join(node for field in FIELDS[:5] for node in setting_nodes(field))
    balance = " ".join(node for field in FIELDS[5:] for node in setting_nodes(field))
    return f"""\
sequencer on the channel model, self-checking
.include seqmodel.inc

vdd vddh 0 5
{sources(stimulus)}

xdut clk rst_n trigger {widths}
+ standby_en {balance}
+ vddh vint ch ref 0 cath anod shortc shortr d0 d1 d2 d3 d4 busy sleep
+ sense status_hi status_lo hi lo cuastim_seq_model
.model cuastim_seq_channel cuastim_channel

* electrode, with the residual's steps in series with its capacitor
re ref mid {RESISTANCE}
vprobe mid mid2 0
ce mid2 plate {CAPACITANCE:g}

.control
set num_threads=1
pre_osdi {OSDI}
save cath anod shortc shortr d0 d1 d2 d3 d4 busy sleep sense status_hi status_lo hi lo ch
+ vint vprobe#branch v.xdut.vpin_ch#branch v.xdut.vpin_ref#branch
tran 20n {end_time(stimulus):.9g} 0 250n
let ie = i(vprobe)
let ich = i(v.xdut.vpin_ch)
let iref = i(v.xdut.vpin_ref)
set wr_singlescale
set wr_vecnames
wrdata seqbench.txt {" ".join(COLUMNS[1:])}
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


def coverage(stimulus, data):
    """Cases of the bench's own stimulus that rest on the comparator's answers, as it gave them."""
    expected = reference(stimulus, comparator(data))
    whole = [pulse for pulse in expected.pulses if pulse.cut is None]
    polarities = {polarity for pulse in whole for _, polarity, _, _ in pulse.corrections}
    cases = {
        "a sense out of the window with balancing off":
            any(not pulse.settings.balance and hi != lo
                for pulse in whole for _, hi, lo in pulse.sensed),
        "cathodic and anodic corrections": polarities == {"cathodic", "anodic"},
        f"{FIX_LIMIT} corrections, the last sense still out of the window":
            any(len(pulse.corrections) == FIX_LIMIT and pulse.sensed[-1][1] != pulse.sensed[-1][2]
                for pulse in whole),
        "a correction with a zero short width":
            any(pulse.corrections and not pulse.settings.short for pulse in whole),
        "asleep after a pulse with a correction":
            any(pulse.corrections and expected.pins[pulse.end].sleep for pulse in whole
                if pulse.end < stimulus.cycles),
        "a reset in a correction":
            any(pulse.cut is not None and phase_name(pulse, pulse.cut).startswith("correction")
                for pulse in expected.pulses),
    }
    return [Check(f"the run holds {case}", held, "" if held else "not found")
            for case, held in cases.items()]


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
        ran = Stimulus.load(directory / "stimulus.json")
        data = read_trace(directory / "seqbench.txt", ran)
        checks = check(ran, data)
        if not arguments.stimulus:
            checks += coverage(ran, data)
    except (SimulationError, MeasureError) as error:
        sys.exit(f"seqbench: {error}")

    failed = [found for found in checks if not found.passed]
    for found in failed[:SHOWN_FAILURES]:
        sys.stderr.write(f"failed: {found.name}: {found.detail}\n")
    if len(failed) > SHOWN_FAILURES:
        sys.stderr.write(f"failed: {len(failed) - SHOWN_FAILURES} more\n")
    sys.stderr.write(f"seqbench made {len(checks)} checks\n")
    print(f"failures = {len(failed)}")


if __name__ == "__main__":
    main()
