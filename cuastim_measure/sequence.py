"""Sequencer pins and electrode charge against a cycle reference from the documented phase order."""

import dataclasses
import json
from pathlib import Path

import numpy as np

from . import MeasureError
from .phases import integral
from .wrdata import read

PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
LEVEL = 1.8
THRESHOLD = 0.9
LEAD_CYCLES = 4

# wake from standby, equal to the RTL's localparams (tests/test_seqbench.py compares them)
WAKE_CYCLES = 10
FILL_CYCLES = 2
FILL_CODE = 31
SETTLE_CYCLES = 8

# residual sense and correction, equal to the RTL's localparams
SENSE_CYCLES = 2
FIX_LIMIT = 4
PACKET_MIN = 25
PACKET_MAX = 400

# the comparator's answer is read this long before the edge that samples it
ANSWER_LEAD = 20e-9

# a mid-cycle level between these is neither a 0 nor a 1
LOW_MAX = 0.3
HIGH_MIN = 1.5

# electrode current per code step, 1 uA DAC LSB times the 10:1 source
STEP = 10e-6

# a tenth of one cycle's charge, so one cycle too many or too few is plain
CHARGE_TOLERANCE = 0.1

# outputs settle within a few ns of an asynchronous reset
RESET_SETTLE = 20e-9
RESET_CURRENT = 1e-6

# an edge is placed only between samples this close, and outputs that change
# on one clock edge may reach their levels this far apart
EDGE_RESOLUTION = 20e-9
EDGE_SKEW = 20e-9

# V_INT falls this low within SLEEP_SETTLE_CYCLES of sleep
SLEEP_VINT = 0.1
SLEEP_SETTLE_CYCLES = 8

COLUMNS = ("time", "cath", "anod", "shortc", "shortr", "d0", "d1", "d2", "d3", "d4", "busy",
           "sleep", "sense", "status_hi", "status_lo", "hi", "lo", "ch", "ie", "ich", "iref",
           "vint")
OUTPUTS = ("cath", "anod", "shortc", "shortr", "busy", "sleep", "sense", "status_hi", "status_lo",
           "d0", "d1", "d2", "d3", "d4")
SHORTS = ("shortc", "shortr")
FIELDS = ("code", "cath", "gap", "anod", "short", "balance", "code_fix", "width_fix")
LIMITS = {"code": 32, "balance": 2, "code_fix": 32}
ANSWERS = {"hi": (1, 0), "lo": (0, 1), "within": (0, 0)}


@dataclasses.dataclass(frozen=True)
class Settings:
    code: int
    cath: int
    gap: int
    anod: int
    short: int
    balance: int = 0
    code_fix: int = 0
    width_fix: int = 0

    @property
    def packet_ok(self):
        """A packet is checked only with balancing on."""
        return not self.balance or PACKET_MIN <= self.code_fix * self.width_fix <= PACKET_MAX

    def __str__(self):
        text = f"code {self.code}, widths {self.cath}/{self.gap}/{self.anod}/{self.short}"
        if self.balance:
            text += f", balancing at code {self.code_fix} for {self.width_fix}"
        return text


@dataclasses.dataclass
class Stimulus:
    """Pin changes in clock cycles.

    Cycle n starts at the clock's rising edge at FIRST_EDGE + n * PERIOD.
    Settings, trigger and standby_en change half a cycle in, a reset falls a
    quarter cycle in and rises three quarters in. rst_n is low from time zero
    until three quarters into cycle reset_until. Settings, the first trigger
    and a standby_en level given at cycle -1 hold from time zero, and
    standby_en is low until its first change.

    A step (cycle, millivolts, answer) raises the residual that CH shows in a
    sense by its millivolts, half a cycle into its cycle, and names the answer
    (hi, lo or within) that the first sense after it is meant to read.
    """

    cycles: int
    reset_until: int
    settings: list
    triggers: list = dataclasses.field(default_factory=list)
    resets: list = dataclasses.field(default_factory=list)
    standby: list = dataclasses.field(default_factory=list)
    steps: list = dataclasses.field(default_factory=list)

    def to_json(self):
        return json.dumps({
            "cycles": self.cycles,
            "reset_until": self.reset_until,
            "settings": [[cycle, *dataclasses.astuple(value)] for cycle, value in self.settings],
            "triggers": [list(pair) for pair in self.triggers],
            "resets": [list(pair) for pair in self.resets],
            "standby": [list(pair) for pair in self.standby],
            "steps": [list(step) for step in self.steps],
        }, indent=1) + "\n"

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: file not found")
        try:
            raw = json.loads(path.read_text())
            stimulus = cls(
                cycles=int(raw["cycles"]),
                reset_until=int(raw["reset_until"]),
                settings=[(int(row[0]), _settings(row[1:])) for row in raw["settings"]],
                triggers=[(int(rise), int(fall)) for rise, fall in raw["triggers"]],
                resets=[(int(fall), int(rise)) for fall, rise in raw["resets"]],
                standby=[(int(cycle), int(level)) for cycle, level in raw["standby"]],
                steps=[(int(cycle), float(millivolts), str(answer))
                       for cycle, millivolts, answer in raw["steps"]],
            )
        except (ValueError, KeyError, TypeError) as error:
            raise MeasureError(f"{path}: not a sequencer stimulus ({error})") from None
        stimulus.validate(path)
        return stimulus

    def validate(self, where="stimulus"):
        if not self.settings or self.settings[0][0] != -1:
            raise MeasureError(f"{where}: the first settings must apply from time zero (cycle -1)")
        cycles = [cycle for cycle, _ in self.settings]
        if cycles != sorted(set(cycles)):
            raise MeasureError(f"{where}: settings changes are not in cycle order")
        for _, value in self.settings:
            if not all(0 <= getattr(value, name) < LIMITS.get(name, 256) for name in FIELDS):
                listed = ", ".join(f"{name} {getattr(value, name)}" for name in FIELDS)
                raise MeasureError(f"{where}: settings out of range ({listed})")
        previous = -2
        for rise, fall in self.triggers:
            if not previous < rise < fall <= self.cycles:
                raise MeasureError(f"{where}: trigger {rise} to {fall} overlaps another "
                                   "or lies outside the run")
            previous = fall
        previous = self.reset_until
        for fall, rise in self.resets:
            if not previous < fall <= rise < self.cycles:
                raise MeasureError(f"{where}: reset {fall} to {rise} overlaps another "
                                   "or lies outside the run")
            previous = rise
        previous = -2
        for cycle, level in self.standby:
            if not previous < cycle < self.cycles or level not in (0, 1):
                raise MeasureError(f"{where}: standby_en change to {level} at cycle {cycle} "
                                   "is out of order, outside the run or not a 0 or 1")
            previous = cycle
        previous = -1
        for cycle, millivolts, answer in self.steps:
            if not previous < cycle < self.cycles or not np.isfinite(millivolts) \
                    or answer not in ANSWERS:
                raise MeasureError(f"{where}: step of {millivolts} mV at cycle {cycle} to "
                                   f"{answer!r} is out of order, outside the run or not "
                                   f"meant to read {', '.join(ANSWERS)}")
            previous = cycle
        if self.cycles <= self.reset_until:
            raise MeasureError(f"{where}: the run ends inside the power-on reset")


def _settings(values):
    if len(values) != len(FIELDS):
        raise ValueError(f"settings row of {len(values)} values, not {len(FIELDS)}")
    return Settings(*(int(value) for value in values))


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def change_time(cycle):
    return edge(cycle) + PERIOD / 2


def reset_fall(cycle):
    return edge(cycle) + PERIOD / 4


def reset_rise(cycle):
    return edge(cycle) + 3 * PERIOD / 4


def end_time(stimulus):
    return edge(stimulus.cycles)


# expected pins
@dataclasses.dataclass(frozen=True)
class Pins:
    cath: int
    anod: int
    shortc: int
    shortr: int
    dac: int
    busy: int
    sleep: int
    sense: int = 0
    status_hi: int = 0
    status_lo: int = 0

    def __str__(self):
        return (f"cath {self.cath} anod {self.anod} shortc {self.shortc} shortr {self.shortr} "
                f"dac {self.dac} busy {self.busy} sleep {self.sleep} sense {self.sense} "
                f"status {self.status_hi}{self.status_lo}")


IDLE = Pins(0, 0, 1, 1, 0, 0, 0)
ASLEEP = Pins(0, 0, 1, 1, 0, 0, 1)


def phases(settings, wake=False):
    """(name, cycles) of one pulse up to its first sense, a zero gap still taking one cycle.

    A pulse started from standby runs the wake, its release, the fill, a dead
    cycle and the settling short before the release.
    """
    first = [("release", 1)]
    if wake:
        first = [("wake", WAKE_CYCLES), ("wake release", 1), ("fill", FILL_CYCLES),
                 ("fill dead", 1), ("settle", SETTLE_CYCLES)] + first
    return first + [("lead", LEAD_CYCLES), ("cathodic", settings.cath),
                    ("gap", max(settings.gap, 1)), ("anodic", settings.anod), ("trail", 1),
                    ("dead", 1), ("short", settings.short), ("sense", SENSE_CYCLES)]


def correction_phases(settings, polarity):
    """(name, cycles) of one correction after a sense, cathodic or anodic, with no gap."""
    return [("release", 1), ("lead", LEAD_CYCLES), (polarity, settings.width_fix),
            ("trail", 1), ("dead", 1), ("short", settings.short), ("sense", SENSE_CYCLES)]


def phase_pins(name, code):
    """Pins of a phase, a correction's (correction N lead) at the code given for it."""
    name = name.split(" ", 2)[2] if name.startswith("correction ") else name
    return {
        "wake": Pins(0, 0, 1, 1, 0, 1, 0),
        "wake release": Pins(0, 0, 0, 0, 0, 1, 0),
        "fill": Pins(0, 0, 0, 0, FILL_CODE, 1, 0),
        "fill dead": Pins(0, 0, 0, 0, 0, 1, 0),
        "settle": Pins(0, 0, 1, 1, 0, 1, 0),
        "release": Pins(0, 0, 0, 0, 0, 1, 0),
        "lead": Pins(0, 0, 0, 0, code, 1, 0),
        "cathodic": Pins(1, 0, 0, 0, code, 1, 0),
        "gap": Pins(0, 0, 0, 0, code, 1, 0),
        "anodic": Pins(0, 1, 0, 0, code, 1, 0),
        "trail": Pins(0, 0, 0, 0, code, 1, 0),
        "dead": Pins(0, 0, 0, 0, 0, 1, 0),
        "short": Pins(0, 0, 1, 1, 0, 1, 0),
        "sense": Pins(0, 0, 0, 1, 0, 1, 0, 1),
    }[name]


def no_residual(pulse, cycle):
    """Comparator answer (hi, lo) of a sense sampled on the edge of cycle: inside the window."""
    return 0, 0


@dataclasses.dataclass
class Pulse:
    """One pulse with its senses and corrections.

    answer(pulse, cycle) gives the comparator's (hi, lo) at the edge that
    ends a sense, the edge that starts cycle, while the pulse's earlier
    senses already stand in pulse.senses. With balancing on, exactly one of
    the two high and fewer than FIX_LIMIT corrections made, a correction
    follows: cathodic after hi, because a cathodic phase lowers CH, and
    anodic after lo.
    """

    number: int
    start: int
    settings: Settings
    wake: bool = False
    answer: object = no_residual
    spans: list = dataclasses.field(default_factory=list)
    # (cycle whose edge samples the comparator, hi, lo), in order
    senses: list = dataclasses.field(default_factory=list)
    cut: int = None

    def __post_init__(self):
        cycle = self._add(phases(self.settings, self.wake), self.start)
        corrections = 0
        while True:
            hi, lo = (int(bool(value)) for value in self.answer(self, cycle))
            self.senses.append((cycle, hi, lo))
            if not (self.settings.balance and hi != lo and corrections < FIX_LIMIT):
                break
            corrections += 1
            named = [(f"correction {corrections} {name}", length) for name, length
                     in correction_phases(self.settings, "cathodic" if hi else "anodic")]
            cycle = self._add(named, cycle)

    def _add(self, named, cycle):
        for name, length in named:
            self.spans.append((name, cycle, cycle + length))
            cycle += length
        return cycle

    @property
    def end(self):
        """First cycle after the pulse."""
        return self.spans[-1][2] if self.cut is None else self.cut

    @property
    def released(self):
        """First cycle of the release before the lead, from which short stays low until the short."""
        return self.span("release")[0]

    @property
    def sensed(self):
        """Senses whose sampling edge came before any reset that cut the pulse."""
        return [sense for sense in self.senses if self.cut is None or sense[0] <= self.cut]

    @property
    def corrections(self):
        """(number, polarity, first cycle of its release, first of its dead cycle) of each correction."""
        found = []
        for name, first, _ in self.spans:
            words = name.split()
            if words[0] == "correction" and words[2] in ("cathodic", "anodic"):
                number = int(words[1])
                release = self.span(f"correction {number} release")[0]
                dead = self.span(f"correction {number} dead")[0]
                found.append((number, words[2], release, dead))
        return found

    def span(self, name):
        for phase, first, stop in self.spans:
            if phase == name:
                return first, stop
        raise KeyError(name)

    def pins(self, cycle):
        for name, first, stop in self.spans:
            if first <= cycle < stop:
                fixing = name.startswith("correction ")
                return phase_pins(name, self.settings.code_fix if fixing else self.settings.code)
        return None

    def __str__(self):
        woken = " from standby" if self.wake else ""
        return f"pulse {self.number} at cycle {self.start}{woken} ({self.settings})"


@dataclasses.dataclass
class Reference:
    pins: list
    pulses: list
    refused: list
    ignored: list
    resets: list


def _at_edges(changes, initial, cycles):
    """The value at each clock edge of a list of (cycle, value) changes made half a cycle in."""
    values, value, pending = [], initial, list(changes)
    for cycle in range(cycles):
        while pending and pending[0][0] < cycle:
            value = pending.pop(0)[1]
        values.append(value)
    return values


def reference(stimulus, answer=no_residual):
    """Expected pins in every cycle, from the documented phase order and not from the RTL.

    The trigger passes two synchronising flops and an edge detect, so a rise
    half a cycle into cycle k starts a pulse at cycle k + 3 if the sequencer
    is idle in the cycle before, neither phase width is zero and, with
    balancing on, the packet code_fix x width_fix lies within PACKET_MIN to
    PACKET_MAX. The rise counts only if the trigger has been sampled low
    since the last reset, and a trigger held high through reset or power-up
    starts nothing until it has been low. Settings are the values present at
    the starting edge.

    Every pulse ends with a sense, and answer gives each sense's comparator
    answer (see Pulse). status_hi and status_lo take the answer on the edge
    that ends the sense, hold until the next sense and are low under and
    after a reset.

    sleep is low under reset. On every edge that leaves the sequencer idle
    (the first after a reset, the one that ends a pulse, and each one after)
    sleep is set if standby_en is high and held if it was already set, so
    only a pulse clears it. A pulse that starts while sleep is set runs the
    wake sequence first.
    """
    stimulus.validate()
    resets = [(0, stimulus.reset_until)] + list(stimulus.resets)
    in_reset = [False] * stimulus.cycles
    reset_at_edge = [cycle <= stimulus.reset_until for cycle in range(stimulus.cycles)]
    for fall, rise in resets:
        for cycle in range(fall, rise + 1):
            in_reset[cycle] = True
            reset_at_edge[cycle] = reset_at_edge[cycle] or cycle > fall
    trigger_at_edge = [False] * stimulus.cycles
    for rise, fall in stimulus.triggers:
        for cycle in range(rise + 1, min(fall + 1, stimulus.cycles)):
            trigger_at_edge[cycle] = True
    settings_at_edge = _at_edges(stimulus.settings, None, stimulus.cycles)
    standby_at_edge = _at_edges(stimulus.standby, 0, stimulus.cycles)

    pins, pulses, refused, ignored = [], [], [], []
    # trigger samples since the last reset
    seen = []
    active = None
    asleep = False
    status = (0, 0)
    for cycle in range(stimulus.cycles):
        if reset_at_edge[cycle]:
            seen = []
            active = None
        else:
            # an edge seen as the pulse's last cycle ends is dropped, because
            # the sequencer was not idle in the cycle before
            if active is not None and active.end < cycle:
                active = None
            settings = settings_at_edge[cycle]
            # the samples of two and three edges back
            if len(seen) >= 3 and seen[-2] and not seen[-3]:
                if active is not None:
                    ignored.append((cycle, active))
                elif settings.cath == 0 or settings.anod == 0 or not settings.packet_ok:
                    refused.append(cycle)
                else:
                    active = Pulse(len(pulses) + 1, cycle, settings, wake=asleep, answer=answer)
                    pulses.append(active)
            seen.append(trigger_at_edge[cycle])
            if active is not None:
                for sampled, hi, lo in active.senses:
                    if sampled == cycle:
                        status = (hi, lo)

        if in_reset[cycle]:
            if active is not None and active.pins(cycle) is not None:
                active.cut = cycle
            active = None
            asleep = False
            status = (0, 0)
            pins.append(IDLE)
            continue
        if active is not None and active.pins(cycle) is not None:
            asleep = False
            expected = active.pins(cycle)
        else:
            asleep = asleep or bool(standby_at_edge[cycle])
            expected = ASLEEP if asleep else IDLE
        pins.append(dataclasses.replace(expected, status_hi=status[0], status_lo=status[1]))
    return Reference(pins, pulses, refused, ignored, resets)


# trace
def read_trace(path, stimulus):
    data = read(path, COLUMNS)
    time = data["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if time[0] > 0 or time[-1] < end_time(stimulus) * (1 - 1e-9):
        raise MeasureError(
            f"{path}: data cover {time[0]:.6g} s to {time[-1]:.6g} s, "
            f"the stimulus runs to {end_time(stimulus):.6g} s")
    return data


def sample(data, cycles):
    """Pins half a cycle into each cycle, None for a level that is neither 0 nor 1."""
    at = edge(np.arange(cycles)) + PERIOD / 2
    levels = {name: np.interp(at, data["time"], data[name]) for name in OUTPUTS}
    unclear = np.any([(LOW_MAX < level) & (level < HIGH_MIN) for level in levels.values()], axis=0)
    bit = {name: (level > THRESHOLD).astype(int) for name, level in levels.items()}
    dac = sum(bit[f"d{index}"] << index for index in range(5))
    names = [field.name for field in dataclasses.fields(Pins)]
    return [None if unclear[cycle] else
            Pins(**{name: int(dac[cycle] if name == "dac" else bit[name][cycle]) for name in names})
            for cycle in range(cycles)]


def answer_levels(data, cycle):
    """Levels of the comparator's HI and LO, and of CH, just before the edge that starts cycle."""
    at = edge(cycle) - ANSWER_LEAD
    return tuple(float(np.interp(at, data["time"], data[name])) for name in ("hi", "lo", "ch"))


def comparator(data):
    """The comparator's answer as the trace gives it, for the reference."""
    def answer(pulse, cycle):
        hi, lo, _ = answer_levels(data, cycle)
        return int(hi > THRESHOLD), int(lo > THRESHOLD)
    return answer


@dataclasses.dataclass
class Check:
    name: str
    passed: bool
    detail: str = ""


def _cycles_check(name, cycles, expected, observed):
    for cycle in cycles:
        if observed[cycle] != expected[cycle]:
            seen = "an unclear level" if observed[cycle] is None else observed[cycle]
            return Check(name, False, f"cycle {cycle} reads {seen}, expected {expected[cycle]}")
    return Check(name, True)


def phase_charges(data, pulse):
    """Cathodic and anodic charge, each in its own direction.

    The windows reach half a cycle into the quiet cycles around each phase
    and meet in the middle of the gap, so current one cycle early or late is
    counted too.
    """
    gap_first, gap_stop = pulse.span("gap")
    middle = (edge(gap_first) + edge(gap_stop)) / 2
    start = edge(pulse.released) + PERIOD / 2
    stop = edge(pulse.span("dead")[0]) + PERIOD / 2
    cathodic = integral(data["time"], data["ie"], start, middle)
    anodic = -integral(data["time"], data["ie"], middle, stop)
    return cathodic, anodic


def correction_charge(data, polarity, release, dead):
    """Charge of one correction in its own direction.

    The window runs from half into its release to half into its dead cycle,
    both quiet, so current one cycle early or late is counted too.
    """
    charge = integral(data["time"], data["ie"], edge(release) + PERIOD / 2, edge(dead) + PERIOD / 2)
    return charge if polarity == "cathodic" else -charge


def _charge_check(name, charge, code, width):
    unit = max(code, 1) * STEP * PERIOD
    target = code * STEP * width * PERIOD
    error = charge - target
    return Check(name, abs(error) <= CHARGE_TOLERANCE * unit,
                 f"{charge * 1e12:.1f} pC against {target * 1e12:.1f} pC, "
                 f"{error / unit:+.2f} cycles")


def _window(data, name, start, stop):
    inside = (data["time"] >= start) & (data["time"] <= stop)
    return data[name][inside]


def check(stimulus, data):
    """Every check of the bench, in time order within each group."""
    expected = reference(stimulus, comparator(data))
    observed = sample(data, stimulus.cycles)
    checks = []

    # a pulse's own phases must fit in the run, while the corrections that
    # the comparator's answers call for may not
    for pulse in expected.pulses:
        if pulse.cut is None and pulse.senses[0][0] > stimulus.cycles:
            raise MeasureError(f"the run ends inside {pulse}")
        if pulse.end > stimulus.cycles:
            checks.append(Check(f"{pulse} over within the run", False,
                                f"its corrections run to cycle {pulse.end}, "
                                f"the run ends at cycle {stimulus.cycles}"))

    # pulses phase by phase
    changes = [cycle for cycle, _ in stimulus.settings[1:]]
    for pulse in expected.pulses:
        end = min(pulse.end, stimulus.cycles)
        for name, first, stop in pulse.spans:
            stop = min(stop, end)
            if stop > first:
                checks.append(_cycles_check(f"{pulse} {name}", range(first, stop),
                                            expected.pins, observed))
        if any(pulse.start <= cycle < end for cycle in changes):
            checks.append(_cycles_check(f"{pulse} latched settings",
                                        range(pulse.start, end), expected.pins, observed))

    # idle stretches
    taken = set()
    for pulse in expected.pulses:
        taken.update(range(pulse.start, pulse.end))
    for fall, rise in expected.resets:
        taken.update(range(fall, rise + 1))
    stretch = []
    for cycle in range(stimulus.cycles + 1):
        if cycle < stimulus.cycles and cycle not in taken:
            stretch.append(cycle)
        elif stretch:
            checks.append(_cycles_check(f"idle from cycle {stretch[0]} to {stretch[-1]}",
                                        stretch, expected.pins, observed))
            stretch = []

    # triggers that start nothing
    starts = sorted(pulse.start for pulse in expected.pulses)
    for cycle in expected.refused:
        stop = min([start for start in starts if start > cycle] + [cycle + 10, stimulus.cycles])
        checks.append(_cycles_check(f"refused trigger seen at cycle {cycle}",
                                    range(cycle, stop), expected.pins, observed))
    for cycle, pulse in expected.ignored:
        stop = min([start for start in starts if start > cycle]
                   + [pulse.end + 10, stimulus.cycles])
        checks.append(_cycles_check(f"trigger seen at cycle {cycle} during {pulse}",
                                    range(cycle, stop), expected.pins, observed))

    # charge through the electrode
    for pulse in expected.pulses:
        if pulse.cut is None:
            for polarity, charge in zip(("cathodic", "anodic"), phase_charges(data, pulse)):
                checks.append(_charge_check(f"{pulse} {polarity} charge", charge,
                                            pulse.settings.code,
                                            getattr(pulse.settings, polarity[:4])))
        for number, polarity, release, dead in pulse.corrections:
            if (pulse.cut is None or pulse.cut > dead) and dead < stimulus.cycles:
                checks.append(_charge_check(
                    f"{pulse} correction {number} {polarity} charge",
                    correction_charge(data, polarity, release, dead),
                    pulse.settings.code_fix, pulse.settings.width_fix))

    # comparator answers, and the answer each step was meant to give
    checks.append(answers_check(data, expected.pulses, stimulus.cycles))
    for step in stimulus.steps:
        checks.append(step_check(data, expected.pulses, stimulus.cycles, *step))

    # resets
    for number, (fall, rise) in enumerate(expected.resets):
        start = (0.0 if number == 0 else reset_fall(fall)) + RESET_SETTLE
        stop = reset_rise(rise)
        label = "power-on reset" if number == 0 else f"reset at cycle {fall}"
        for pulse in expected.pulses:
            if pulse.cut == fall:
                label += f" in the {phase_name(pulse, fall)} phase of pulse {pulse.number}"
        levels = {name: _window(data, name, start, stop) for name in OUTPUTS}
        if not all(len(values) for values in levels.values()):
            checks.append(Check(f"{label} pins", False, "no samples in the reset"))
            checks.append(Check(f"{label} current", False, "no samples in the reset"))
            continue
        wrong = [name for name, values in levels.items()
                 if (values.min() < HIGH_MIN if name in SHORTS else values.max() > LOW_MAX)]
        checks.append(Check(f"{label} pins", not wrong,
                            f"{', '.join(wrong)} not at the reset level" if wrong else ""))
        currents = {name: np.abs(_window(data, name, start, stop)).max()
                    for name in ("ich", "iref")}
        worst = max(currents, key=currents.get)
        checks.append(Check(f"{label} current", currents[worst] <= RESET_CURRENT,
                            f"model current at {worst[1:].upper()} reaches "
                            f"{currents[worst] * 1e6:.3f} uA"))

    # whole run
    high = {name: data[name] > THRESHOLD for name in ("cath", "anod") + SHORTS}
    dac = np.any([data[f"d{index}"] > THRESHOLD for index in range(5)], axis=0)
    both = high["cath"] & high["anod"]
    checks.append(Check("cath and anod never together", not both.any(),
                        _first_time(data, both)))
    for name in SHORTS:
        overlap = high[name] & dac
        checks.append(Check(f"{name} never with a non-zero dac", not overlap.any(),
                            _first_time(data, overlap)))
    alone = high["shortc"] & ~high["shortr"]
    checks.append(Check("shortc never without shortr", not alone.any(), _first_time(data, alone)))
    asleep = data["sleep"] > THRESHOLD
    for flags, words in ((asleep & dac, "a non-zero dac"), (asleep & ~high["shortc"], "shortc low"),
                         (asleep & ~high["shortr"], "shortr low")):
        checks.append(Check(f"sleep never with {words}", not flags.any(),
                            _first_time(data, flags)))
    if ASLEEP in expected.pins:
        checks.append(sleep_vint_check(data, expected.pins))

    # a whole cycle between dac and short edges, except at a reset, which
    # closes the switches at once
    level = {"dac": np.max([data[f"d{index}"] for index in range(5)], axis=0)}
    level.update({name: data[name] for name in SHORTS})
    windows = [(0.0, reset_rise(stimulus.reset_until))] + [
        (reset_fall(fall), reset_rise(rise)) for fall, rise in stimulus.resets]
    for rising, quiet, words in [(name, "dac", "dac at zero") for name in SHORTS] + [
            ("dac", name, f"{name} low") for name in SHORTS]:
        checks.append(quiet_cycle_check(
            f"{rising} rises only after a whole cycle with {words}",
            data["time"], {rising: level[rising], quiet: level[quiet]}, windows))
    return checks


def answers_check(data, pulses, cycles):
    """Every comparator answer that a sense sampled within the run, at a clear level."""
    name = "comparator answer clear at every sense"
    for pulse in pulses:
        for sampled, _, _ in pulse.sensed:
            if sampled >= cycles:
                break
            hi, lo, ch = answer_levels(data, sampled)
            if any(LOW_MAX < level < HIGH_MIN for level in (hi, lo)):
                return Check(name, False, f"{pulse} samples HI {hi:.2f} V and LO {lo:.2f} V "
                                          f"at cycle {sampled}, CH at {ch * 1e3:+.1f} mV")
    return Check(name, True)


def step_check(data, pulses, cycles, cycle, millivolts, meant):
    """The first sense after a step reads the answer the step was meant to give."""
    name = f"step of {millivolts:+g} mV at cycle {cycle} read as {meant}"
    after = [(sampled, hi, lo, pulse) for pulse in pulses for sampled, hi, lo in pulse.sensed
             if cycle < sampled < cycles]
    if not after:
        return Check(name, False, "no sense after the step")
    sampled, hi, lo, pulse = min(after, key=lambda found: found[0])
    ch = answer_levels(data, sampled)[2]
    return Check(name, (hi, lo) == ANSWERS[meant],
                 f"the sense of {pulse} sampled at cycle {sampled} reads HI {hi} and LO {lo}, "
                 f"CH at {ch * 1e3:+.1f} mV")


def sleep_vint_check(data, pins):
    """V_INT below SLEEP_VINT half a cycle before the end of every sleep long enough to settle."""
    name = f"V_INT below {SLEEP_VINT:g} V after {SLEEP_SETTLE_CYCLES} cycles asleep"
    stretches, first = [], None
    for cycle, expected in enumerate(pins + [None]):
        if expected == ASLEEP and first is None:
            first = cycle
        elif expected != ASLEEP and first is not None:
            if cycle - first > SLEEP_SETTLE_CYCLES:
                stretches.append((first, cycle - 1))
            first = None
    if not stretches:
        return Check(name, False, "no sleep long enough in the run")
    for first, last in stretches:
        level = float(np.interp(edge(last) + PERIOD / 2, data["time"], data["vint"]))
        if level > SLEEP_VINT:
            return Check(name, False, f"V_INT reads {level:.3f} V in cycle {last}, "
                                      f"asleep from cycle {first}")
    return Check(name, True)


def quiet_cycle_check(name, time, levels, windows):
    """Each rise of one output, out of the reset windows, after a whole cycle with the other low.

    levels holds the rising output, then the quiet one, which is low below
    LOW_MAX. The rise and a fall of the quiet output less than a cycle before
    it must each be sampled at most EDGE_RESOLUTION apart, or a whole cycle
    cannot be told from none.
    """
    (rising_name, rising), (quiet_name, quiet) = levels.items()
    above = rising > THRESHOLD
    wrong = []
    for index in np.flatnonzero(~above[:-1] & above[1:]):
        before, after = time[index], time[index + 1]
        at = before + (after - before) * (THRESHOLD - rising[index]) / (
            rising[index + 1] - rising[index])
        if any(start <= at <= stop + RESET_SETTLE for start, stop in windows):
            continue
        if after - before > EDGE_RESOLUTION:
            wrong.append(f"the rise at {at * 1e6:.4f} us is not resolved "
                         f"(samples {(after - before) * 1e9:.0f} ns apart)")
            continue
        busy = np.flatnonzero((quiet[:index + 1] >= LOW_MAX) & (time[:index + 1] < at))
        if not busy.size:
            continue
        last = busy[-1]
        if at - time[last + 1] >= PERIOD - EDGE_SKEW:
            continue
        if time[last + 1] - time[last] > EDGE_RESOLUTION:
            wrong.append(f"the fall before the rise at {at * 1e6:.4f} us is not resolved "
                         f"(samples {(time[last + 1] - time[last]) * 1e9:.0f} ns apart)")
            continue
        if at - time[last] < PERIOD - EDGE_SKEW:
            wrong.append(f"{rising_name} rises at {at * 1e6:.4f} us, "
                         f"{(at - time[last]) * 1e9:.1f} ns after {quiet_name} was last "
                         f"above {LOW_MAX:g} V")
    if not wrong:
        return Check(name, True)
    more = f" ({len(wrong) - 1} more)" if len(wrong) > 1 else ""
    return Check(name, False, wrong[0] + more)


def phase_name(pulse, cycle):
    return next(name for name, first, stop in pulse.spans if first <= cycle < stop)


def _first_time(data, flags):
    if not flags.any():
        return ""
    return f"first at {data['time'][np.flatnonzero(flags)[0]] * 1e6:.4f} us"


def run_checks(stimulus_path, trace_path):
    stimulus = Stimulus.load(stimulus_path)
    return check(stimulus, read_trace(trace_path, stimulus))
