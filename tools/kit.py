#!/usr/bin/env python3
"""The SKY130 5 V kit as the layout scripts draw it: layers, rules, the contacted unit finger,
the tap, the res_high_po resistor, rows of them, and the schematic reader that the scripts
check their drawing against. Shared by every tools/layout_*.py; it places and routes nothing."""

import datetime

import gdstk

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


def draw_row(cell, row, devices, x0, top, via_columns=()):
    """Draw row with its diffusion tops at top, a tap before, between and after the islands.

    Returns (right edge, terminals). Each n-well group of a PMOS row gets its own n-well.
    The devices named in via_columns carry a column of via 1s on each contact column.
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
                                  device.name in via_columns)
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


# native devices, narrow resistor units and MIM capacitors

NATIVE_NFET = "sky130_fd_pr__nfet_05v0_nvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
LVTN = (125, 44)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LVTN_GROW = 0.18       # lvtn past a native island, as Magic writes it (lvtn.1a, 2: 0.38)
NARROW = 0.35          # res_high_po's narrowest width, one licon slot a head
VIA3_SIZE = 0.2        # via3.1
VIA3_PITCH = 0.4       # via3.2
VIA3_END = 0.09        # metal 3 and 4 past via 3 (via3.5, m4.3)
CAPM_PLATE = 0.14      # metal 3 past capm (capm.3), capm past via 3 (capm.4)
CAPM_CLEAR = 1.4       # capm to other metal 3 (capm.11 0.5, Magic's 1.34)


def narrow_resistor(cell, x, top, length):
    """A vertical res_high_po of NARROW width, drawn like resistor() with one slot a head.

    The caller draws rpm, psdm and npc over the whole strip, so that neighbours can sit
    0.21 um apart (poly.2). Returns the via-1 centres of the top and bottom heads.
    """
    bottom = top - length - 2 * RES_HEAD
    body_low, body_high = bottom + RES_HEAD, top - RES_HEAD
    left, right = x - NARROW / 2, x + NARROW / 2
    rect(cell, POLY, left, bottom, right, top)
    rect(cell, POLYRES, left, body_low, right, body_high)
    vias = []
    heads = ((body_high, body_high + RES_SLOT[1], body_high - LI_END, top, top - 0.3),
             (body_low - RES_SLOT[1], body_low, bottom, body_low + LI_END, bottom + 0.3))
    for slot_low, slot_high, li_low, li_high, via_y in heads:
        rect(cell, LICON, x - RES_SLOT[0] / 2, slot_low, x + RES_SLOT[0] / 2, slot_high)
        rect(cell, LI, left, li_low, right, li_high)
        column(cell, MCON, x, li_low + 0.1, li_high - 0.1, CONTACT, CONTACT + MCON_SPACE)
        rect(cell, MET1, x - 0.145, li_low + 0.025, x + 0.145, li_high - 0.03)
        via1(cell, x, via_y)
        vias.append((x, snap(via_y)))
    return vias


def via3_array(cell, x0, y0, x1, y1):
    """Via 3s at their minimum pitch inside the box, VIA3_END from its edges, with metal 4 over
    them; metal 3 is the caller's."""
    nx = max(1, int((x1 - x0 - 2 * VIA3_END - VIA3_SIZE) / VIA3_PITCH + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - 2 * VIA3_END - VIA3_SIZE) / VIA3_PITCH + 1e-9) + 1)
    for i in range(nx):
        for j in range(ny):
            square(cell, VIA3, (x0 + x1) / 2 + (i - (nx - 1) / 2) * VIA3_PITCH,
                   (y0 + y1) / 2 + (j - (ny - 1) / 2) * VIA3_PITCH, VIA3_SIZE)
    half_x, half_y = ((nx - 1) * VIA3_PITCH + VIA3_SIZE) / 2, ((ny - 1) * VIA3_PITCH + VIA3_SIZE) / 2
    grown(cell, MET4, ((x0 + x1) / 2 - half_x, (y0 + y1) / 2 - half_y,
                       (x0 + x1) / 2 + half_x, (y0 + y1) / 2 + half_y), VIA3_END)
    return nx * ny


def mim(cell, x0, y0, width, length):
    """A cap_mim_m3_1 of width by length with its lower left corner at (x0, y0): capm over its
    metal-3 bottom plate. The top plate's via 3s and every connection are the caller's."""
    rect(cell, CAPM, x0, y0, x0 + width, y0 + length)
    grown(cell, MET3, (x0, y0, x0 + width, y0 + length), CAPM_PLATE)


# pins on metal 4

MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)


# checking and writing a drawn cell

def check_drawn(devices, expected=lambda device: 1 if device.model == RESISTOR else device.nf):
    """Every schematic device is drawn as often as expected(device) says, fingers or units."""
    wrong = [f"{d.name} ({d.drawn} of {expected(d)})" for d in devices.values() if d.drawn != expected(d)]
    if wrong:
        raise SystemExit("drawn counts differ from the schematic: " + ", ".join(wrong))


def write_cell(cell, path):
    """The cell and every cell it references to path, with a fixed timestamp so that the same
    script gives the same file; returns the cell's width and height."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path, timestamp=datetime.datetime(2000, 1, 1))
    (x_low, y_low), (x_high, y_high) = cell.bounding_box()
    return x_high - x_low, y_high - y_low
