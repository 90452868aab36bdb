#!/usr/bin/env python3
"""Layout of cuastim_core on the SKY130 5 V devices, drawn with gdstk."""

import datetime
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = [ROOT / "spice" / name for name in
             ("cuastim_core.spice", "cuastim_hbridge.spice", "cuastim_error_mirror.spice")]
OUTPUT = ROOT / "build" / "gds" / "cuastim_core.gds"
TOP = "cuastim_core"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
RESISTOR = "sky130_fd_pr__res_high_po"

# layers (number, datatype), from libs.tech/klayout/tech/sky130A.map
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
HVI = (75, 20)
RPM = (86, 20)
NSDM = (93, 44)
HVNTM = (125, 20)
PSDM = (94, 20)
NPC = (95, 20)

# rules (um), from sky130A_mr.drc and Magic's sky130A.tech, with some margin where it is cheap
GRID = 0.005
CONTACT = 0.17         # licon and mcon are squares of this side
LICON_SPACE = 0.17     # licon.2
MCON_SPACE = 0.19      # ct.2
# licon and mcon pitch along source, drain and tap columns: at the minimum pitch (about 180,000
# cuts) Magic's extraction took 91 s, at 1 um 6 s; the column's resistance rises by well under
# an ohm, at no more than 31 uA a finger
STRIP_PITCH = 1.0
VIA1_SIZE = 0.15       # via.1a
VIA1_END = 0.085       # metal 1 and 2 past via 1 on two opposite sides (via.5a, m2.5)
VIA2_SIZE = 0.20       # via2.1a
VIA2_END = 0.085       # metal 2 past via 2 on two opposite sides (via2.5)
DIFF_END = 0.1         # diffusion or tap past the end of a contact column (licon.5a, licon.7)
LI_END = 0.08          # li past a licon (li.5)
SD = 0.7               # source or drain width between gates: licon 0.265 from the gate (licon.11)
POLY_END = 0.3         # poly past the diffusion on the far side (poly.8)
GATE_CONTACT = 0.385   # poly contact centre above the diffusion: licon 0.3 away (licon.14)
POLY_PAD = 0.08        # poly past the gate licon (licon.8a)
NPC_GROW = 0.1         # npc around a poly licon
LI_PAD = 0.33          # li square over a gate licon (li.5 on all sides)
M1_PAD = 0.32          # metal-1 square over a gate contact (ct.4, via.5a)
M1_STRIP = 0.4         # metal 1 over a source, drain or tap column
RISER = 0.3            # metal-2 riser width (m2.1, via2.4)
TAP_WIDTH = 0.7        # tap stripe (licon.7 needs 0.12 past the licon across it)
TAP_MIN_HEIGHT = 0.7
GAP = 0.4              # diffusion to tap (difftap.3, diff/tap.15b 0.37 for n-diffusion to p-tap)
IMPLANT_GROW = 0.2     # psdm and nsdm past their diffusion: half of GAP, so neighbours abut
NWELL_GROW = 0.6       # n-well past p-diffusion and n-tap (diff/tap.17, 19: 0.33)
HVNTM_GROW = 0.185     # hvntm past n-diffusion, as in the kit's cells; 1.13 between islands (hvntm.2 0.7)
HVI_GROW = 1.0         # hvi past everything it covers (nwell.9)
TRACK = 0.4            # metal-3 track width (m3.1 0.3, m3.4 0.065 past via 2)
TRACK_SPACE = 0.4      # m3.2 0.3, m3.3cd 0.4 beside metal 3 wider than 3 um
TRACK_VIA_END = 0.065  # metal 3 past via 2 (m3.4)
VIA_COLUMN_PITCH = 0.4  # via 2 at via2.2 0.2 apart
VIA1_COLUMN_PITCH = 1.0  # via 1 down a contact column, off the mcons
TRACK_END = 0.2        # track past its outermost via 2
TRACK_MIN = 1.0        # shortest track (m3.6 area 0.24)
CHANNEL_START = 1.2    # first track above the row's diffusion top
CHANNEL_END = 2.0      # last track to the base of the next row
ROW_BASE = 1.0         # base of a row to its tallest diffusion's bottom (poly, implant, n-well)
SPINE = 0.5            # metal-2 spine width
SPINE_SPACE = 0.3      # m2.2 0.14, m2.3ab 0.28 beside metal 2 wider than 3 um
SPINE_PITCH = SPINE + SPINE_SPACE
SPINE_TO_ROWS = 3.0    # last spine to the rows' left edge
RES_HEAD = 2.08        # poly resistor head past POLYRES (the kit's res_high_po)
RES_SLOT = (0.19, 2.0)  # licon slot in a resistor head (licon.1c)
RES_GROW = 0.2         # rpm and psdm past the resistor's poly (rpm.1a: rpm at least 1.27 wide)
RES_NPC_GROW = 0.095
RES_CLEAR = 2.0        # resistor to anything else in its row (poly.9 0.48, rpm.3 and others)


assert STRIP_PITCH >= CONTACT + max(LICON_SPACE, MCON_SPACE)

# current paths, by the kit's average-current figures at 90 C (sky130_fd_sc_hd technology LEF):
# 0.29 mA a via 1, 0.48 mA a via 2, 6.8 mA a um of metal 3. Nets that carry the phase's 310 uA
# between rows get 1.2 um tracks and three via 2s at every junction. The two steering switches
# carry it through one contact column a terminal, so each of their columns gets a column of via 1s
PHASE_NETS = {"S5", "S9", "CH", "REF", "SNK", "X1"}
PHASE_TRACK = 1.2

# the sink's drains (X1) sit 0.23 V above VSS, near the sink's knee, so every millivolt dropped
# between them and the sink cascode moves the sink against its monitor by about 0.08 %.
# With a 0.5 um spine the phase current dropped about 5 mV there and the pulse at 3.5 kOhm lost
# 0.57 % with resistance extracted, so X1 runs on a wide track and spine
WIDE = {"X1": (2.4, 2.9)}  # net: (track, spine) widths
PHASE_DEVICES = {"XSWC", "XSWR"}

# V_INT and VSS straps under the matched arrays, each fed at its centre from the pin above it,
# so that PM2, PM7, PM5 and PM9 share one drop profile, and so do the sink and its monitor.
# at 6 um of metal 3 the sources' 372 uA drop about 0.05 mV from the centre to either end
STRAP = 6.0
STRAPS = {"source array": ("VINT", ("XPM2", "XPM7")),
          "sink array": ("VSS", ("XNSM",))}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# schematic

class Device:
    def __init__(self, name, nets, model, values):
        self.name, self.nets, self.model = name, nets, model
        self.w, self.l = values["w"], values["l"]
        self.nf = int(values.get("nf", 1))
        self.drawn = 0  # fingers placed so far


def read_subcircuits(paths):
    """{name: (ports, [(instance, nets, model, {key: value})])} from SPICE files without continuations."""
    subcircuits, current = {}, None
    for path in paths:
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = subcircuits.setdefault(words[1], (words[2:], []))
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                values = {key.lower(): float(value) for key, value in
                          (word.split("=") for word in words if "=" in word)}
                plain = [word for word in words if "=" not in word]
                current[1].append((plain[0], plain[1:-1], plain[-1], values))
    return subcircuits


def flatten(subcircuits, top):
    """{instance name: Device} of top, with nets named at top level; instance names must be unique."""
    devices = {}

    def walk(name, actual, prefix):
        ports, elements = subcircuits[name]
        mapping = dict(zip(ports, actual))
        for instance, nets, model, values in elements:
            nets = [mapping.get(net, prefix + net) for net in nets]
            if model in subcircuits:
                walk(model, nets, prefix + instance + "/")
            else:
                if instance in devices:
                    raise SystemExit(f"instance {instance} appears twice in the schematic")
                devices[instance] = Device(instance, nets, model, values)

    walk(top, subcircuits[top][0], "")
    return devices


def short_names(devices):
    """Name internal nets without their instance path (XBRIDGE/S5 becomes S5), where that is unique."""
    nets = {net for device in devices.values() for net in device.nets}
    short = {net: net.rsplit("/", 1)[-1] for net in nets}
    if len(set(short.values())) != len(nets):
        raise SystemExit("two internal nets share a name; extend short_names")
    for device in devices.values():
        device.nets = [short[net] for net in device.nets]


# drawing primitives

def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def grown(cell, layer, box, margin):
    """A rectangle of layer over box (x0, y0, x1, y1) grown by margin on every side."""
    rect(cell, layer, box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def square(cell, layer, x, y, side):
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def column(cell, layer, x, y0, y1, size, pitch):
    """A column of square cuts centred on x, at pitch, as many as fit between y0 and y1."""
    count = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    middle = (y0 + y1) / 2
    for k in range(count):
        square(cell, layer, x, middle + (k - (count - 1) / 2) * pitch, size)
    return middle - (count - 1) / 2 * pitch - size / 2, middle + (count - 1) / 2 * pitch + size / 2


def contact_strip(cell, x, bottom, top):
    """licon, li, mcon and metal 1 over a source, drain or tap column from bottom to top."""
    licons = column(cell, LICON, x, bottom + DIFF_END, top - DIFF_END, CONTACT, STRIP_PITCH)
    mcons = column(cell, MCON, x, bottom + DIFF_END, top - DIFF_END, CONTACT, STRIP_PITCH)
    low, high = min(licons[0], mcons[0]) - LI_END, max(licons[1], mcons[1]) + LI_END
    if high - low < 0.4:  # li.6 minimum area
        low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
    rect(cell, LI, x - CONTACT / 2, low, x + CONTACT / 2, high)
    rect(cell, MET1, x - M1_STRIP / 2, bottom, x + M1_STRIP / 2, top)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA1_SIZE)


def via2(cell, x, y):
    square(cell, VIA2, x, y, VIA2_SIZE)


def gate_contact(cell, x, y):
    """Poly licon with npc, li, mcon, metal 1 and via 1 stacked at (x, y)."""
    square(cell, LICON, x, y, CONTACT)
    square(cell, NPC, x, y, CONTACT + 2 * NPC_GROW)
    square(cell, LI, x, y, LI_PAD)
    square(cell, MCON, x, y, CONTACT)
    square(cell, MET1, x, y, M1_PAD)
    via1(cell, x, y)


class Terminal:
    """A metal-2 riser starts at (x, y) on a via 1 and runs up to the track of net.

    low: where the riser starts instead, when a column of via 1s runs down from y.
    """

    def __init__(self, x, y, net, device=None, low=None):
        self.x, self.y, self.net, self.device = snap(x), snap(y), net, device
        self.low = snap(low) if low is not None else None


def mos_island(cell, x0, top, width, length, diffusions, gates, device=None, via_column=False):
    """One diffusion with len(gates) fingers, top edge at top; diffusions alternate with gates.

    Returns the right edge and the terminals. The caller draws implants and wells.
    """
    fingers = len(gates)
    right = x0 + len(diffusions) * SD + fingers * length
    bottom = top - width
    rect(cell, DIFF, x0, bottom, right, top)
    terminals = []
    for k, net in enumerate(diffusions):
        x = x0 + SD / 2 + k * (SD + length)
        contact_strip(cell, x, bottom, top)
        via1(cell, x, top - 0.2)
        low = None
        if via_column:
            low_via = column(cell, VIA1, x, bottom + 0.3, top - 0.7, VIA1_SIZE, VIA1_COLUMN_PITCH)[0]
            low = low_via - VIA1_END
        terminals.append(Terminal(x, top - 0.2, net, device, low))
    for k, net in enumerate(gates):
        gx = x0 + SD + k * (SD + length)
        rect(cell, POLY, gx, bottom - POLY_END, gx + length, top + GATE_CONTACT + CONTACT / 2 + POLY_PAD)
        gate_contact(cell, gx + length / 2, top + GATE_CONTACT)
        terminals.append(Terminal(gx + length / 2, top + GATE_CONTACT, net, device))
    return right, terminals


def tap(cell, x0, top, height, net):
    """A tap stripe, contacted over its height; the caller draws its implant."""
    rect(cell, TAP, x0, top - height, x0 + TAP_WIDTH, top)
    x = x0 + TAP_WIDTH / 2
    contact_strip(cell, x, top - height, top)
    via1(cell, x, top - 0.2)
    return x0 + TAP_WIDTH, [Terminal(x, top - 0.2, net)]


def resistor(cell, x, top, width, length, ends):
    """A vertical res_high_po of poly width by POLYRES length, top head's outer edge at top.

    ends = (net of the top head, net of the bottom head); both rise from their heads on metal 2,
    the bottom one beside the other over the body. Heads are drawn as in the kit's PCell: a licon
    slot from the body's end outwards, li over the head and 0.08 um into the body.
    """
    bottom = top - length - 2 * RES_HEAD
    body_low, body_high = bottom + RES_HEAD, top - RES_HEAD
    left, right = x - width / 2, x + width / 2
    rect(cell, POLY, left, bottom, right, top)
    rect(cell, POLYRES, left, body_low, right, body_high)
    grown(cell, RPM, (left, bottom, right, top), RES_GROW)
    grown(cell, PSDM, (left, bottom, right, top), RES_GROW)
    grown(cell, NPC, (left, bottom, right, top), RES_NPC_GROW)
    terminals = []
    heads = ((body_high, body_high + RES_SLOT[1], body_high - LI_END, top, top - 0.3, ends[0], -1),
             (body_low - RES_SLOT[1], body_low, bottom, body_low + LI_END, body_low - 0.3, ends[1], 1))
    for slot_low, slot_high, li_low, li_high, via_y, net, side in heads:
        for offset in (-0.25, 0.25):
            rect(cell, LICON, x + offset - RES_SLOT[0] / 2, slot_low, x + offset + RES_SLOT[0] / 2, slot_high)
        rect(cell, LI, left, li_low, right, li_high)
        for offset in (-0.18, 0.18):
            column(cell, MCON, x + offset, li_low + 0.1, li_high - 0.1, CONTACT, CONTACT + MCON_SPACE)
        rect(cell, MET1, left + 0.05, li_low + 0.025, right - 0.05, li_high - 0.03)
        via1(cell, x + side * 0.25, via_y)
        terminals.append(Terminal(x + side * 0.25, via_y, net))
    return terminals


# rows

class Row:
    """A row of islands separated by taps, all with their diffusion tops at one height.

    p_type: PMOS in n-wells, or NMOS on the substrate. body: the first n-well's net, or the
    substrate's. items: (kind, ...) tuples from the placement; kind is "mos" (a device, or a
    slice of its fingers), "dummy" (a unit shaped like a device with every terminal on the body's
    net), "res", or "gap" (the next items go in an n-well of their own, on a net).
    """

    def __init__(self, name, p_type, body, items):
        self.name, self.p_type, self.body, self.items = name, p_type, body, items

    def height(self, devices):
        """The tallest island or resistor (with its clearance) in the row."""
        heights = []
        for item in self.items:
            if item[0] == "res":
                heights.append(devices[item[1]].l + 2 * RES_HEAD + 2 * RES_CLEAR)
            elif item[0] != "gap":
                device = devices[item[1]]
                heights.append(device.w / device.nf)
        return max(heights)


def finger_nets(device, count, first):
    """Diffusion and gate nets of count fingers of device, alternating source and drain."""
    drain, gate, source, _ = device.nets
    diffusions = [source if (first + k) % 2 == 0 else drain for k in range(count + 1)]
    return diffusions, [gate] * count


def draw_row(cell, row, devices, x0, top):
    """Draw row with its diffusion tops at top, a tap before, between and after the islands.

    Returns (right edge, terminals). Each n-well group of a PMOS row gets its own n-well.
    """
    p_type = row.p_type
    terminals, groups = [], []
    group = {"diff": [], "tap": [], "well": row.body}  # an n-well, or the substrate's strip
    x, previous_height, tap_due = x0, TAP_MIN_HEIGHT, True

    def add_tap(x, height):
        right, found = tap(cell, x, top, height, group["well"])
        group["tap"].append((x, top - height, right, top))
        terminals.extend(found)
        return right

    for item in row.items:
        kind = item[0]
        if kind == "gap":  # close this n-well group and start another on net item[1]
            if tap_due:
                x = add_tap(x, previous_height)
            groups.append(group)
            group = {"diff": [], "tap": [], "well": item[1]}
            x, previous_height, tap_due = x + item[2], TAP_MIN_HEIGHT, True
            continue
        device = devices[item[1]]
        if kind == "res":
            if device.model != RESISTOR or p_type or device.nets[2] != row.body:
                raise SystemExit(f"{device.name} is not a {RESISTOR} on {row.body}")
            if tap_due:
                x = add_tap(x, previous_height) + GAP
            x += RES_CLEAR + device.w / 2
            terminals.extend(resistor(cell, x, top - RES_CLEAR, device.w, device.l, device.nets[:2]))
            device.drawn += 1
            x, tap_due = x + device.w / 2 + RES_CLEAR, False
            continue
        if device.model != (PFET if p_type else NFET):
            raise SystemExit(f"{device.name} is a {device.model}, which row {row.name} does not hold")
        width, length = device.w / device.nf, device.l
        if kind == "dummy":
            diffusions, gates = [group["well"]] * 2, [group["well"]]
        else:
            if device.nets[3] != group["well"]:
                raise SystemExit(f"{device.name}'s body {device.nets[3]} is not {group['well']} "
                                 f"in row {row.name}")
            count = item[2] if len(item) > 2 else device.nf
            diffusions, gates = finger_nets(device, count, device.drawn)
            device.drawn += count
        height = max(width, TAP_MIN_HEIGHT)
        if tap_due:
            x = add_tap(x, max(height, previous_height)) + GAP
        right, found = mos_island(cell, x, top, width, length, diffusions, gates, device.name,
                                  device.name in PHASE_DEVICES)
        group["diff"].append((x, top - width, right, top))
        terminals.extend(found)
        x, previous_height, tap_due = right + GAP, height, True
    if tap_due:
        x = add_tap(x, previous_height)
    groups.append(group)

    # implants: each diffusion and tap grown by half the gap between them, so that neighbours abut
    implants = {"diff": PSDM, "tap": NSDM} if p_type else {"diff": NSDM, "tap": PSDM}
    for group in groups:
        for kind, layer in implants.items():
            for box in group[kind]:
                grown(cell, layer, box, IMPLANT_GROW)
        if not p_type:
            for box in group["diff"]:
                grown(cell, HVNTM, box, HVNTM_GROW)
        else:
            boxes = group["diff"] + group["tap"]
            outline = [min(b[0] for b in boxes), min(b[1] for b in boxes),
                       max(b[2] for b in boxes), max(b[3] for b in boxes)]
            grown(cell, NWELL, outline, NWELL_GROW)
    return x, terminals


# placement, in the orders of doc/layout.rst

def units(prefix, numbers):
    return [("mos", f"{prefix}_{n}") for n in numbers]


# source array: D 5 9 5 9 5 9 5 9 5 9 2 7 9 5 9 5 9 5 9 5 9 5 D, mirrored about the centre,
# where the V_INT strap is fed, so that PM2, PM7, PM5 and PM9 share one centroid and one drop
SOURCE_ARRAY = ([("dummy", "XPM2")]
                + [unit for n in range(5) for unit in units("XPM5", [n]) + units("XPM9", [n])]
                + [("mos", "XPM2"), ("mos", "XPM7")]
                + [unit for n in range(5, 10) for unit in units("XPM9", [n]) + units("XPM5", [n])]
                + [("dummy", "XPM2")])

# cascodes of PM5 and PM9 mirrored about those of PM2 and PM7, then the sink bias. Each cascode's
# body is its source (S5, S9, S7, S2, SB), so each source net gets an n-well of its own.
WELL_GAP = 4.0  # island to island across two n-wells: 2 x NWELL_GROW + 2.8 (nwell.8 2.0 between HV wells)
CASCODE_ROW = ([("mos", "XPC5T", 5), ("mos", "XPC5D", 5), ("gap", "S9", WELL_GAP),
                ("mos", "XPC9T", 5), ("mos", "XPC9D", 5), ("gap", "S7", WELL_GAP),
                ("mos", "XPC7T"), ("gap", "S2", WELL_GAP),
                ("mos", "XPC2"), ("gap", "S7", WELL_GAP),
                ("mos", "XPC7D"), ("gap", "S9", WELL_GAP),
                ("mos", "XPC9D", 5), ("mos", "XPC9T", 5), ("gap", "S5", WELL_GAP),
                ("mos", "XPC5D", 5), ("mos", "XPC5T", 5), ("gap", "VINT", WELL_GAP),
                ("mos", "XPB"), ("gap", "SB", WELL_GAP),
                ("mos", "XPCB")])

# sink array: D S S S S S M S S S S S D, the monitor over the VSS strap's feed
SINK_ARRAY = ([("dummy", "XNS1_0")] + units("XNS1", range(5)) + [("mos", "XNSM")]
              + units("XNS1", range(5, 10)) + [("dummy", "XNS1_0")])

# sink cascodes, the error mirror D 3 1 3 2 3 1 3 2 3 1 3 2 3 1 3 D about one centroid,
# the bias diode and RB
MIRROR_PATTERN = [3, 1, 3, 2, 3, 1, 3, 2, 3, 1, 3, 2, 3, 1, 3]
MIRROR_ROW = ([("mos", "XNC1"), ("mos", "XNCM"), ("dummy", "XNM1_0")]
              + [("mos", f"XNM{group}_{MIRROR_PATTERN[:k].count(group)}")
                 for k, group in enumerate(MIRROR_PATTERN)]
              + [("dummy", "XNM1_0"), ("mos", "XNB"), ("res", "XRB")])

# steering and BALEN switches, the phase memory's and drivers' NMOS, the translators' NMOS
NMOS_LOGIC_ROW = [("mos", name) for name in (
    "XSWC", "XSWR", "XBC", "XBR", "XFS", "XFR", "XFN1", "XFN2",
    "XN9T", "XN5T", "XN7TA", "XN7TB", "XN7DA", "XN7DB",
    "XN9DA", "XN9DB", "XN9DC", "XN5DA", "XN5DB", "XN5DC",
    "XTCN1", "XTCN2", "XTAN1", "XTAN2")]

# the PMOS on V_INT, then the translators' PMOS in an n-well of their own on VDDH
PMOS_LOGIC_ROW = ([("mos", name) for name in (
    "XFP1", "XFP2", "XU9T", "XP9T", "XU5T", "XP5T",
    "XU7TA", "XU7TB", "XP7TA", "XP7TB", "XU7DA", "XU7DB", "XP7DA", "XP7DB",
    "XU9DA", "XU9DB", "XU9DC", "XP9DA", "XP9DB", "XP9DC",
    "XU5DA", "XU5DB", "XU5DC", "XP5DA", "XP5DB", "XP5DC")]
    + [("gap", "VDDH", WELL_GAP)]
    + [("mos", name) for name in ("XTCP1", "XTCP2", "XTAP1", "XTAP2")])

# bottom to top
ROWS = [Row("source array", True, "VINT", SOURCE_ARRAY),
        Row("cascode row", True, "S5", CASCODE_ROW),
        Row("sink array", False, "VSS", SINK_ARRAY),
        Row("sink cascodes and error mirror", False, "VSS", MIRROR_ROW),
        Row("switches and logic, NMOS", False, "VSS", NMOS_LOGIC_ROW),
        Row("switches and logic, PMOS", True, "VINT", PMOS_LOGIC_ROW)]


# routing

def channel_nets(terminals, strap=None):
    """The channel's nets in order of first use, the row's strap first."""
    order = [strap] if strap else []
    for terminal in terminals:
        if terminal.net not in order:
            order.append(terminal.net)
    return order


def track_width(net, strap):
    if net == strap:
        return STRAP
    if net in WIDE:
        return WIDE[net][0]
    return PHASE_TRACK if net in PHASE_NETS else TRACK


def spine_width(net):
    return WIDE[net][1] if net in WIDE else SPINE


def via2_column(cell, x, track_y, width):
    """Via 2s down a metal-2 line where it crosses a track of width; returns their lowest and highest y."""
    count = max(1, int((width - 2 * TRACK_VIA_END - VIA2_SIZE) / VIA_COLUMN_PITCH + 1e-9) + 1)
    ys = [snap(track_y + (k - (count - 1) / 2) * VIA_COLUMN_PITCH) for k in range(count)]
    for y in ys:
        via2(cell, x, y)
    return ys[0], ys[-1]


def via2_grid(cell, x, spine, track_y, width):
    """Columns of via 2s across a spine of width spine where it crosses a track; their lowest and highest y."""
    count = max(1, int((spine - 2 * VIA2_END - VIA2_SIZE) / VIA_COLUMN_PITCH + 1e-9) + 1)
    for k in range(count):
        low, high = via2_column(cell, snap(x + (k - (count - 1) / 2) * VIA_COLUMN_PITCH), track_y, width)
    return low, high


def build(devices):
    cell = gdstk.Cell(TOP)
    ports = list(read_subcircuits(SCHEMATIC)[TOP][0])

    # draw the rows from the bottom, each followed by its channel
    y = 0.0
    channels = []  # (row name, {net: (track y, width)}, terminals)
    for row in ROWS:
        top = y + ROW_BASE + row.height(devices)
        _, terminals = draw_row(cell, row, devices, 0.0, top)
        strap = STRAPS.get(row.name, (None,))[0]
        tracks, edge = {}, top + CHANNEL_START - TRACK / 2
        for net in channel_nets(terminals, strap):
            width = track_width(net, strap)
            tracks[net] = (snap(edge + width / 2), width)
            edge += width + TRACK_SPACE
        channels.append((row.name, tracks, terminals))
        y = edge - TRACK_SPACE - TRACK / 2 + CHANNEL_END

    # spines: nets in more than one channel, and ports, at the left of the rows
    used = {}
    for _, tracks, _ in channels:
        for net in tracks:
            used[net] = used.get(net, 0) + 1
    spined = [net for net in used if used[net] > 1 or net in ports]
    spine_x, edge = {}, -SPINE_TO_ROWS + SPINE_SPACE
    for net in reversed(spined):
        spine_x[net] = snap(edge - SPINE_SPACE - spine_width(net) / 2)
        edge = spine_x[net] - spine_width(net) / 2

    spine_ends = {}
    for _, tracks, terminals in channels:
        for terminal in terminals:
            track_y, width = tracks[terminal.net]
            if terminal.net in PHASE_NETS:
                _, high = via2_column(cell, terminal.x, track_y, width)
            else:
                via2(cell, terminal.x, track_y)
                high = track_y
            low = terminal.low if terminal.low is not None else terminal.y - VIA1_SIZE / 2 - VIA1_END
            rect(cell, MET2, terminal.x - RISER / 2, low,
                 terminal.x + RISER / 2, high + VIA2_SIZE / 2 + VIA2_END + 0.015)
        for net, (track_y, width) in tracks.items():
            xs = [t.x for t in terminals if t.net == net]
            if net in spine_x:
                xs += [spine_x[net] + side * (spine_width(net) / 2 - TRACK_END) for side in (-1, 1)]
                if net in PHASE_NETS:
                    low, high = via2_grid(cell, spine_x[net], spine_width(net), track_y, width)
                else:
                    via2(cell, spine_x[net], track_y)
                    low = high = track_y
                ends = spine_ends.setdefault(net, [low, high])
                ends[0], ends[1] = min(ends[0], low), max(ends[1], high)
            low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
            if high - low < TRACK_MIN:
                high = low + TRACK_MIN
            rect(cell, MET3, low, track_y - width / 2, high, track_y + width / 2)

    for net, x in spine_x.items():
        low, high = spine_ends[net]
        rect(cell, MET2, x - spine_width(net) / 2, low - 0.3, x + spine_width(net) / 2, high + 0.3)

    # the supplies' pins on their straps, over the centre of the matched group; every other
    # port on its first track, over the spine. A port that no device reaches still gets its
    # pin, on a stub below the rows, so that LVS can match it
    pins = {}
    for name, tracks, terminals in channels:
        if name in STRAPS:
            net, centre_devices = STRAPS[name]
            xs = [t.x for t in terminals if t.device in centre_devices]
            pins[net] = (snap(sum(xs) / len(xs)), tracks[net][0], STRAP, STRAP)
    unreached = [port for port in ports if port not in spine_x and port not in pins]
    for k, port in enumerate(unreached):
        x = snap(edge - SPINE_SPACE - SPINE / 2 - k * SPINE_PITCH)
        rect(cell, MET3, x - TRACK_MIN / 2, -CHANNEL_END - TRACK / 2, x + TRACK_MIN / 2, -CHANNEL_END + TRACK / 2)
        pins[port] = (x, -CHANNEL_END, TRACK, TRACK)
    for port in ports:
        if port not in pins:
            track_y, width = next(tracks[port] for _, tracks, _ in channels if port in tracks)
            pins[port] = (spine_x[port], track_y, TRACK, width)
        x, track_y, length, width = pins[port]
        rect(cell, MET3_PIN, x - length / 2, track_y - width / 2, x + length / 2, track_y + width / 2)
        cell.add(gdstk.Label(port, (x, track_y), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    # one hvi over the whole cell
    (x_low, y_low), (x_high, y_high) = cell.bounding_box()
    grown(cell, HVI, (x_low, y_low, x_high, y_high), HVI_GROW)
    return cell


def check_drawn(devices):
    """Every schematic device is drawn with its nf fingers, once."""
    wrong = [f"{d.name} ({d.drawn} of {d.nf})" for d in devices.values()
             if d.drawn != (1 if d.model == RESISTOR else d.nf)]
    if wrong:
        raise SystemExit("drawn finger counts differ from the schematic: " + ", ".join(wrong))


def main():
    devices = flatten(read_subcircuits(SCHEMATIC), TOP)
    short_names(devices)
    cell = build(devices)
    check_drawn(devices)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT, timestamp=datetime.datetime(2000, 1, 1))  # the same script, the same file
    (x_low, y_low), (x_high, y_high) = cell.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {TOP}, {x_high - x_low:.1f} x {y_high - y_low:.1f} um, "
          f"{sum(d.nf if d.model != RESISTOR else 1 for d in devices.values())} fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
