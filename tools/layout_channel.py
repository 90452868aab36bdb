#!/usr/bin/env python3
"""The channel macro cuastim_channel: the drawn leaves placed as cells and joined by straight tracks."""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (write_cell, MET3, MET3_LABEL, MET3_PIN, MET4, MET4_LABEL, MET4_PIN, TRACK_SPACE, rect, snap,
                 via3_array)  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
OUTPUT = GDS / "cuastim_channel.gds"
TOP = "cuastim_channel"

LINE = 0.4        # metal-4 branch and narrow metal-3 trunk
PITCH = 0.8       # between branches at one leaf's pins
TRUNK_END = 0.2   # metal 3 past a trunk's outermost via 3
LEAF_GAP = 3.0    # between leaves, hvi to hvi
PIN_LENGTH = 1.0

# The channel between the core and the other leaves holds one metal-3 trunk a net, left to right
# from the core. Every pin reaches its trunk on metal 4, so branches cross trunks only on the
# layer above them. Widths by the kit's figures (0.48 mA a via 3, 6.8 mA a um of metal 3 or 4):
# VSS and VINT carry the supply's 0.45 mA at most, the others 41 uA or less.
# VSS comes down from its pin in three branches that meet only at the pin: the core's sink
# return (341 uA) on metal 4 over the core, the residual monitor's own trunk, and one trunk
# for the DAC, the regulator and the shifters. Only the DAC's own 41 uA then flows between
# the DAC and the regulator, whose tail and minimum-load units mirror the DAC's diode on NBIAS.
CHANNEL = [("VSS", 2.0), ("VSS residual", 1.0), ("VINT", 3.0), ("VDDH", 1.0), ("VDD18", LINE),
           ("NBIAS", LINE), ("SLEEP", LINE), ("SLEEPHB", LINE), ("SHORTR", LINE), ("IDAC", LINE)]

# the shifters' nets, on trunks between the regulator's pins and the shifters
PHASES = ["CATH", "CATHV", "CATHVB", "ANOD", "ANODV", "ANODVB"]

# current paths and their via 3s (0.48 mA each)
#   VSS pin to the core's strap, 341 uA: 25 at the pin, metal 4 3 um, 16 on the strap's pin (4 %)
#   VSS pin down the blocks' trunk (2 um), under 0.1 mA: 25 at the pin, 5 at each branch
#   VDDH pin to the regulator, 0.45 mA at most: its own metal-3 riser 1.5 um, no via 3
#   regulator to the core's V_INT strap, 0.45 mA at most: 9 at the regulator's pin (10 %),
#     metal 4 1.2 um, 21 onto the trunk (3 um), 49 off it, metal 4 3 um, 16 on the strap's pin (6 %)
#   CH and REF, 310 uA: metal 4 3 um to the left edge, 15 on each of the core's 1.2 um tracks (4 %)
#   every other branch, 41 uA or less: metal 4 0.4 um, one via 3 or more at each end (9 %)
VINT_BRANCH = 1.2
STRAP_LINE = 3.0
STRAP_VIAS = 1.8  # side of the via-3 grid on the core's 6 um strap pins, 4 x 4
CORE_RETURN = 2.0  # the VSS bar along the top edge


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


class Leaf:
    """A leaf's top cell, read from its GDS, placed by the lower left corner of its bounding box."""

    loaded = {}

    def __init__(self, name, mirror=None):
        if name not in Leaf.loaded:
            path = GDS / f"{name}.gds"
            if not path.exists():
                raise SystemExit(f"{path.relative_to(ROOT)} is missing; run make layout")
            Leaf.loaded[name] = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}[name]
        # mirror "x" turns the cell left for right, "y" upside down
        rotation, reflection = {None: (0, False), "x": (math.pi, True), "y": (0, True)}[mirror]
        self.name = name
        self.reference = gdstk.Reference(Leaf.loaded[name], (0, 0), rotation, 1, reflection)
        (self.x0, self.y0), (x1, y1) = self.reference.bounding_box()
        self.width, self.height = snap(x1 - self.x0), snap(y1 - self.y0)
        boxes = [p.bounding_box() for p in self.reference.get_polygons(layer=MET3_PIN[0], datatype=MET3_PIN[1])]
        self.local = {}  # pins from the lower left corner
        for label in self.reference.get_labels(layer=MET3_LABEL[0], texttype=MET3_LABEL[1]):
            (a, b), (c, d) = next(box for box in boxes if inside(label.origin, (*box[0], *box[1])))
            self.local[label.text] = (a - self.x0, b - self.y0, c - self.x0, d - self.y0)

    def place(self, top, left, bottom):
        self.reference.origin = (snap(left - self.x0), snap(bottom - self.y0))
        top.add(self.reference)
        self.left, self.bottom = snap(left), snap(bottom)
        self.right, self.top = snap(left + self.width), snap(bottom + self.height)
        self.pins = {name: tuple(snap(value + (left, bottom)[k % 2]) for k, value in enumerate(box))
                     for name, box in self.local.items()}
        return self

    def pin(self, name):
        if name not in self.pins:
            raise SystemExit(f"{self.name} has no pin {name}")
        return self.pins[name]


class Trunk:
    """A vertical metal-3 trunk, drawn over the heights that its branches reach."""

    def __init__(self, x, width):
        self.x0, self.x1 = snap(x), snap(x + width)
        self.low, self.high = math.inf, -math.inf

    def reach(self, y0, y1):
        self.low, self.high = min(self.low, y0), max(self.high, y1)

    def draw(self, cell, high=None):
        rect(cell, MET3, self.x0, self.low - TRUNK_END, self.x1, high or self.high + TRUNK_END)


def branch(cell, trunk, x, y, height=LINE):
    """Metal 4 at height y from x to the trunk, with via 3s where it crosses the trunk."""
    y0, y1 = y - height / 2, y + height / 2
    rect(cell, MET4, min(x, trunk.x0), y0, max(x, trunk.x1), y1)
    trunk.reach(y0, y1)
    via3_array(cell, trunk.x0, y0, trunk.x1, y1)


def from_pin(cell, trunk, box, height=LINE):
    """A leaf's pin at the side of its leaf to the trunk."""
    x, y = centre(box)
    via3_array(cell, *box)
    branch(cell, trunk, x, y, height)


def from_top_pin(cell, trunk, box, y, height=LINE):
    """A pin on the top edge of its leaf: a metal-3 riser to height y, then metal 4 to the trunk."""
    rect(cell, MET3, box[0], box[1], box[2], y + height / 2)
    via3_array(cell, box[0], y - height / 2, box[2], y + height / 2)
    branch(cell, trunk, centre(box)[0], y, height)


def port(cell, net, box, metal=3):
    pin, label = (MET3_PIN, MET3_LABEL) if metal == 3 else (MET4_PIN, MET4_LABEL)
    rect(cell, pin, *box)
    cell.add(gdstk.Label(net, centre(box), layer=label[0], texttype=label[1]))


def build():
    cell = gdstk.Cell(TOP)

    # the core at the left, turned so that its pins face the channel
    core = Leaf("cuastim_core", mirror="x").place(cell, 0, 0)
    x = core.right + 1.2
    trunks = {}
    for name, width in CHANNEL:
        trunks[name] = Trunk(x, width)
        x += width + TRACK_SPACE
    trunks["SHORTC"] = Trunk(trunks["IDAC"].x0, LINE)  # above IDAC's end
    column = snap(x - TRACK_SPACE + 1.0)

    # DAC at the bottom, the residual monitor with its CH pin level with the core's, and the
    # regulator upside down, its pins on its top edge just under the core's FB and TAIL
    dac = Leaf("cuastim_dac").place(cell, column, 0)
    residual = Leaf("cuastim_residual")
    ch = residual.local["CH"]
    residual.place(cell, column, centre(core.pin("CH"))[1] - (ch[1] + ch[3]) / 2)
    tail_y = centre(core.pin("TAIL"))[1]
    regulator = Leaf("cuastim_regulator", mirror="y")
    regulator.place(cell, column, snap(tail_y - 2.2 - regulator.height))
    if residual.bottom < dac.top + LEAF_GAP or residual.top > regulator.bottom - LEAF_GAP:
        raise SystemExit("the residual monitor does not fit between the DAC and the regulator")
    right = dac.right

    # regulator: every pin rises to a height of its own above the regulator's top edge
    base = regulator.top
    from_pin(cell, trunks["VSS"], regulator.pin("VSS"))
    from_top_pin(cell, trunks["VINT"], regulator.pin("VINT"), base + 0.2, VINT_BRANCH)
    for name, offset in (("NBIAS", 4.6), ("SLEEP", 5.4), ("SLEEPHB", 6.2)):
        from_top_pin(cell, trunks[name], regulator.pin(name), base + offset)
    for name in ("FB", "TAIL"):  # straight to the core's pins, crossing the channel once
        box, target = regulator.pin(name), core.pin(name)
        y = centre(target)[1]
        rect(cell, MET3, box[0], box[1], box[2], y + LINE / 2)
        via3_array(cell, box[0], y - LINE / 2, box[2], y + LINE / 2)
        via3_array(cell, *target)
        rect(cell, MET4, centre(target)[0], y - LINE / 2, centre(box)[0], y + LINE / 2)
    for name in ("VREF", "VDDH"):  # up to the macro's top edge; VDDH feeds the pass device
        box = regulator.pin(name)
        rect(cell, MET3, box[0], box[1], box[2], core.top)
        port(cell, name, (box[0], core.top - PIN_LENGTH, box[2], core.top))
    vddh_riser = regulator.pin("VDDH")

    # level shifters above the regulator, right of the phase trunks, the anodic one above the
    # core's phase pins so that no branch of a shifter runs level with one of the core's
    x = regulator.pin("SLEEPHB")[2] + 1.0
    for name in PHASES:
        trunks[name] = Trunk(x, LINE)
        x += PITCH
    shifter_left = x - PITCH + LINE + 1.2
    sleep = Leaf("cuastim_level_shifter").place(cell, shifter_left, regulator.top + LEAF_GAP)
    cathodic = Leaf("cuastim_level_shifter").place(cell, shifter_left, sleep.top + 1.3)
    anodic = Leaf("cuastim_level_shifter")
    anodic_low = core.pin("ANODB")[3] + PITCH - (cathodic.pin("VSS")[1] - cathodic.bottom)
    anodic.place(cell, shifter_left, max(cathodic.top + 1.3, anodic_low))
    for shifter, supply, given, out, outb in ((sleep, "VDDH", "SLEEP", None, "SLEEPHB"),
                                              (cathodic, "VINT", "CATH", "CATHV", "CATHVB"),
                                              (anodic, "VINT", "ANOD", "ANODV", "ANODVB")):
        from_pin(cell, trunks["VSS"], shifter.pin("VSS"))
        from_pin(cell, trunks["VDD18"], shifter.pin("VDD18"))
        from_pin(cell, trunks[given], shifter.pin("IN"))
        from_pin(cell, trunks[supply], shifter.pin("VHI"))
        from_pin(cell, trunks[outb], shifter.pin("OUTB"))
        if out:
            from_pin(cell, trunks[out], shifter.pin("OUT"))
    y = centre(sleep.pin("VHI"))[1]  # the shifter's VDDH branch joins the regulator's riser
    via3_array(cell, vddh_riser[0], y - LINE / 2, vddh_riser[2], y + LINE / 2)

    # core: its phase, short and VDDH pins to their trunks
    for name, trunk in (("CATH", "CATHV"), ("CATHB", "CATHVB"), ("ANOD", "ANODV"), ("ANODB", "ANODVB"),
                        ("SHORTC", "SHORTC"), ("SHORTR", "SHORTR"), ("VDDH", "VDDH"), ("IDAC", "IDAC")):
        from_pin(cell, trunks[trunk], core.pin(name))

    # core's V_INT strap, fed at its pin from the channel
    box = core.pin("VINT")
    x, y = centre(box)
    via3_array(cell, x - STRAP_VIAS / 2, y - STRAP_VIAS / 2, x + STRAP_VIAS / 2, y + STRAP_VIAS / 2)
    branch(cell, trunks["VINT"], x, y, STRAP_LINE)

    # core's VSS strap, fed at its pin on metal 4 straight up to the VSS bar at the top edge
    box = core.pin("VSS")
    x, y = centre(box)
    via3_array(cell, x - STRAP_VIAS / 2, y - STRAP_VIAS / 2, x + STRAP_VIAS / 2, y + STRAP_VIAS / 2)
    rect(cell, MET4, x - STRAP_LINE / 2, y - STRAP_VIAS / 2 - 0.1, x + STRAP_LINE / 2, core.top)
    bar_low = core.top - CORE_RETURN
    rect(cell, MET4, x - STRAP_LINE / 2, bar_low, trunks["VSS residual"].x1, core.top)
    for name in ("VSS", "VSS residual"):
        trunks[name].reach(bar_low, core.top)
        via3_array(cell, trunks[name].x0, bar_low, trunks[name].x1, core.top)
    port(cell, "VSS", (trunks["VSS"].x0, bar_low, trunks["VSS residual"].x1, core.top), metal=4)

    # core's CH and REF on metal 4 to the left edge, over their own tracks in the core
    for name in ("CH", "REF"):
        box = core.pin(name)
        via3_array(cell, box[0] - 1.6, box[1], box[2], box[3])
        low = box[3] - STRAP_LINE if name == "CH" else box[1]
        rect(cell, MET4, 0, low, box[2], low + STRAP_LINE)
        port(cell, name, (0, low, PIN_LENGTH, low + STRAP_LINE), metal=4)

    # residual monitor: CH straight from the core's pin, EN, HI and LO on metal 4 across it
    # to the right edge, above its capacitors
    box = residual.pin("CH")
    via3_array(cell, *box)
    y = centre(box)[1]
    rect(cell, MET4, centre(core.pin("CH"))[0], y - LINE / 2, centre(box)[0], y + LINE / 2)
    for name, net in (("EN", "SENSE"), ("HI", "HI"), ("LO", "LO")):
        box = residual.pin(name)
        x, y = centre(box)
        via3_array(cell, *box)
        rect(cell, MET4, x, y - LINE / 2, right, y + LINE / 2)
        port(cell, net, (right - PIN_LENGTH, y - LINE / 2, right, y + LINE / 2), metal=4)
    from_pin(cell, trunks["VSS residual"], residual.pin("VSS"))
    for name in ("NBIAS", "VDD18", "VDDH"):
        from_pin(cell, trunks[name], residual.pin(name))

    # DAC: IOUT, NBIAS, VSS and SLEEPHB at its left; SLEEP, IDLE and VINT at its right edge, on
    # metal 4 across it to their trunks; the codes and IREF straight out to the right edge
    for name, trunk in (("IOUT", "IDAC"), ("NBIAS", "NBIAS"), ("VSS", "VSS"), ("SLEEPHB", "SLEEPHB"),
                        ("SLEEP", "SLEEP"), ("IDLE", "SHORTR"), ("VINT", "VINT")):
        from_pin(cell, trunks[trunk], dac.pin(name))
    for name, net in (("D0", "D0"), ("D1", "D1"), ("D2", "D2"), ("D3", "D3"), ("D4", "D4"),
                      ("IREF", "IREF"), ("SLEEP", "SLEEP"), ("IDLE", "SHORTR"), ("VINT", "VINT")):
        box = dac.pin(name)
        rect(cell, MET3, box[2] - LINE, box[1], right, box[3])
        port(cell, net, (right - PIN_LENGTH, box[1], right, box[3]))

    # trunks; VDD18, SHORTC, CATH and ANOD end in their pins on the top edge
    for name, trunk in trunks.items():
        ported = name in ("VDD18", "SHORTC", "CATH", "ANOD")
        trunk.draw(cell, core.top if ported or name.startswith("VSS") else None)
        if ported:
            port(cell, name, (trunk.x0, core.top - PIN_LENGTH, trunk.x1, core.top))
    return cell, (core, dac, residual, regulator, sleep, cathodic, anodic)


def main():
    cell, leaves = build()
    width, height = write_cell(cell, OUTPUT)
    drawn = sum(leaf.width * leaf.height for leaf in leaves)
    print(f"{OUTPUT.relative_to(ROOT)}: {TOP}, {width:.1f} x {height:.1f} um, {width * height * 1e-6:.4f} mm2 "
          f"(leaves {drawn * 1e-6:.4f} mm2)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
