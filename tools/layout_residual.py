#!/usr/bin/env python3
"""Layout of cuastim_residual on the SKY130 5 V devices, drawn with gdstk."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (check_drawn, write_cell, CHANNEL_END, CHANNEL_START, HVI, HVI_GROW, MET2, MET3, MET3_LABEL, MET3_PIN,
                 MET4, CAPM_CLEAR, CAPM_PLATE, NPC, PSDM, RES_CLEAR, RES_GROW, RES_HEAD, RES_NPC_GROW,
                 RESISTOR, RISER, ROW_BASE, RPM, Row, SPINE, SPINE_SPACE, SPINE_TO_ROWS, TRACK,
                 TRACK_END, TRACK_MIN, TRACK_SPACE, VIA1_END, VIA1_SIZE, VIA2_END, VIA2_SIZE,
                 VIA3, VIA3_SIZE, draw_row, flatten, grown, mim, read_subcircuits, rect,
                 resistor, short_names, snap, square, via2, via3_array)  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = [ROOT / "spice" / "cuastim_residual.spice"]
OUTPUT = ROOT / "build" / "gds" / "cuastim_residual.gds"
TOP = "cuastim_residual"

# every net carries bias or switching current: the tails 8 uA, the bias diode 4 uA, and the
# latch and logic only the charge of their gates. One mcon a micrometre (0.36 mA each), one
# via 1 (0.29 mA), a 0.3 um riser (0.84 mA), one via 2 (0.48 mA) and a 0.4 um track of metal 3
# (2.7 mA) serve every terminal

# fingers: the pair devices as eight of 50/10, the second stages folded in two
FINGERS = {"XPAH": 8, "XPBH": 8, "XPAL": 8, "XPBL": 8,
           "XPCH": 2, "XPDH": 2, "XPCL": 2, "XPDL": 2,
           "XNCH": 2, "XNDH": 2, "XNCL": 2, "XNDL": 2}


def pair(a, b, well):
    """D A B B A A B B A D, each letter an island of two fingers: a and b share one centroid.
    No island holds more than two fingers of 10 um, so that every p-diffusion lies within
    15 um of an n-tap (LU.3)."""
    order = [a, b, b, a, a, b, b, a]
    return Row(f"{a} {b}", True, well,
               [("dummy", a)] + [("mos", name, 2) for name in order] + [("dummy", a)])


WELL_GAP = 4.0  # island to island across two n-wells (nwell.8 2.0 between HV wells)
NMOS_ROW = Row("NMOS", False, "VSS", [("mos", name) for name in (
    "XNB0", "XNB1", "XNB2", "XNB3", "XNBS",
    "XNCH", "XNDH", "XNCL", "XNDL",
    "XINS", "XCIC", "XCLH", "XCLL", "XKN",
    "XENN", "XLSN1", "XLSN2", "XOHN1", "XOHN2", "XOLN1", "XOLN2")])
PMOS_ROW = Row("PMOS", True, "VDD18", [("mos", name) for name in (
    "XENP", "XOHP1", "XOHP2", "XOLP1", "XOLP2")] + [("gap", "VDDH", WELL_GAP)]
    + [("mos", name) for name in (
        "XPB", "XPTH", "XPT2H", "XPCH", "XPDH", "XPDL", "XPCL", "XPT2L", "XPTL", "XPBU",
        "XKP", "XLSC", "XLSP1", "XLSP2")])

# the loads: each 200 kOhm resistor as UNITS series strips of one length, the two of a side
# in the order D ABBA ABBA ... D, so that they share one centroid. Each strip's two heads rise to
# the channel, where series junctions k and k + 2 of one resistor share a lane
UNITS = 20
LOADS = (("XRAH", "XRBH"), ("XRAL", "XRBL"))
THRESHOLDS = ("XRHI", "XRLO")
# strips 0.6 um apart (poly.2 0.21) under one rpm, psdm and npc over the whole array, because
# the kit's resistor grows each around its own strip, and at this pitch their gaps would break
# rpm.2 and npc.2
STRIP_SPACE = 0.6
CAPACITORS = ("XCKH", "XCKL")
CAP_SPACE = 2.0    # bottom plates apart (capm.2b 1.2)
TOP_CONTACT = 0.7  # half side of the via-3 grid at each top plate's centre; the kick's charge is picoCoulombs


def strip_order(a, b):
    """The strips of one side, left to right: (device, unit) with None for a dummy."""
    order = [None]
    units = {a: 0, b: 0}
    for k in range(UNITS // 2):
        for name in (a, b, b, a):
            order.append((name, units[name]))
            units[name] += 1
    return order + [None]


def strip_nets(device, unit):
    """(top head, bottom head) nets of one unit of a load in series: the chain runs from the
    device's first net through units 0, 1, ... to its second, through bottoms then tops in turn."""
    first, last, _ = device.nets
    entry = first if unit == 0 else f"{device.name}.{unit - 1}"
    exit_ = last if unit == UNITS - 1 else f"{device.name}.{unit}"
    return (entry, exit_) if unit % 2 == 0 else (exit_, entry)


def junction_lane(net):
    """The lane of a series junction, by load (A or B) and junction parity."""
    name, unit = net.split(".")
    load = "A" if name in (a for a, _ in LOADS) else "B"
    return f"{load}.{int(unit) % 2}"


def draw_resistors(cell, devices, base):
    """The loads and the threshold resistors in one rpm, then the capacitors.

    Returns (top, terminals, connections), where connections lists the capacitors' plates as
    (box, net, kind) for the channel above: kind "plate" is a bottom plate, run up to its track
    on metal 3, and "top" a top plate, reached from its track by via 3 and metal 4.
    """
    length = devices[LOADS[0][0]].l / UNITS
    tallest = max([length] + [devices[name].l for name in THRESHOLDS]) + 2 * RES_HEAD
    top = base + ROW_BASE + tallest + 2 * RES_CLEAR
    strip_top = top - RES_CLEAR

    terminals, left = [], RES_CLEAR
    x = left
    strips = [item for a, b in LOADS for item in strip_order(a, b)] + [(name, 0) for name in THRESHOLDS]
    for item in strips:
        if item is None:
            width, strip_length, ends = devices[LOADS[0][0]].w, length, ("VSS", "VSS")
        else:
            device = devices[item[0]]
            if device.model != RESISTOR:
                raise SystemExit(f"{device.name} is not a {RESISTOR}")
            width = device.w
            if item[0] in THRESHOLDS:
                strip_length, ends = device.l, device.nets[:2]
            else:
                strip_length, ends = length, strip_nets(device, item[1])
            device.drawn += 1
        if x > left:
            x += STRIP_SPACE
        x += width / 2
        terminals.extend(resistor(cell, x, strip_top, width, strip_length, ends))
        x += width / 2
    box = (left, strip_top - tallest, x, strip_top)
    grown(cell, RPM, box, RES_GROW)
    grown(cell, PSDM, box, RES_GROW)
    grown(cell, NPC, box, RES_NPC_GROW)

    # capacitors beside, each capm CAPM_CLEAR under the channel's first lane, which is KICK's
    connections = []
    x += RES_CLEAR + CAPM_PLATE
    cap_top = top + CHANNEL_START - TRACK / 2 - CAPM_CLEAR
    for name in CAPACITORS:
        device = devices[name]
        capm = (x, cap_top - device.l, x + device.w, cap_top)
        mim(cell, capm[0], capm[1], device.w, device.l)
        rect(cell, MET4, *capm)
        middle = ((capm[0] + capm[2]) / 2, (capm[1] + capm[3]) / 2)
        via3_array(cell, middle[0] - TOP_CONTACT, middle[1] - TOP_CONTACT,
                   middle[0] + TOP_CONTACT, middle[1] + TOP_CONTACT)
        plate = (capm[0] - CAPM_PLATE, capm[1] - CAPM_PLATE, capm[2] + CAPM_PLATE, capm[3] + CAPM_PLATE)
        connections += [(plate, device.nets[1], "plate"), (capm, device.nets[0], "top")]
        device.drawn += 1
        x = plate[2] + CAP_SPACE + CAPM_PLATE
    return top, terminals, connections


def first_use(terminals):
    nets = []
    for terminal in terminals:
        if terminal.net not in nets:
            nets.append(terminal.net)
    return nets


def facing_order(lower, upper):
    """Lane order of a channel between a row below and a mirrored row above.

    Risers come up from the lower row and down from the upper one, so wherever two of
    different nets share an x, the lower one's lane must lie below the upper one's. Nets of the
    lower row alone go first and those of the upper row alone last; the nets of both are
    ordered to satisfy every such pair."""
    lower_nets, upper_nets = first_use(lower), first_use(upper)
    shared = [net for net in lower_nets if net in upper_nets]
    below = {net: set() for net in shared}
    for a in lower:
        for b in upper:
            if a.net != b.net and a.net in below and b.net in below and abs(a.x - b.x) < RISER + 0.14:
                below[b.net].add(a.net)
    order, pending = [], list(shared)
    while pending:
        ready = [net for net in pending if below[net] <= set(order)]
        if not ready:
            raise SystemExit("risers of " + ", ".join(pending) + " cross in every lane order")
        order.append(ready[0])
        pending.remove(ready[0])
    return ([net for net in lower_nets if net not in below] + order
            + [net for net in upper_nets if net not in below])


def lanes_above(nets, top):
    """{net: track y} with the first lane CHANNEL_START above top; junctions share lanes."""
    lanes, tracks = {}, {}
    for net in nets:
        lane = junction_lane(net) if "." in net else net
        if lane not in lanes:
            lanes[lane] = snap(top + CHANNEL_START + len(lanes) * (TRACK + TRACK_SPACE))
        tracks[net] = lanes[lane]
    return tracks


def build(devices):
    """From the bottom: the pairs, the resistors with the capacitors, and the logic, where the
    PMOS row is drawn mirrored over the NMOS row's channel so that the two rows share it."""
    cell = gdstk.Cell(TOP)
    ports = list(read_subcircuits(SCHEMATIC)[TOP][0])
    channels = []  # ({net: track y}, [(terminal, riser runs down)], capacitor connections)

    def channel_end(tracks):
        return max(tracks.values()) + TRACK / 2 + CHANNEL_END

    # the pairs
    y = 0.0
    for row in (pair("XPAH", "XPBH", "TH"), pair("XPAL", "XPBL", "TL")):
        top = y + ROW_BASE + row.height(devices)
        _, terminals = draw_row(cell, row, devices, 0.0, top)
        tracks = lanes_above(first_use(terminals), top)
        channels.append((tracks, [(t, False) for t in terminals], []))
        y = channel_end(tracks)

    # resistors and capacitors, with each bottom plate's net first so that its plate reaches
    # the first lane without crossing another
    top, terminals, extra = draw_resistors(cell, devices, y)
    nets = [net for _, net, kind in extra if kind == "plate"]
    tracks = lanes_above(nets + [net for net in first_use(terminals) if net not in nets], top)
    channels.append((tracks, [(t, False) for t in terminals], extra))
    y = channel_end(tracks)

    # NMOS row, the shared channel, and the PMOS row facing down
    nmos_top = y + ROW_BASE + NMOS_ROW.height(devices)
    _, lower = draw_row(cell, NMOS_ROW, devices, 0.0, nmos_top)
    pmos_cell = gdstk.Cell("pmos")
    _, upper = draw_row(pmos_cell, PMOS_ROW, devices, 0.0, 0.0)
    tracks = lanes_above(facing_order(lower, upper), nmos_top)
    face = snap(max(tracks.values()) + CHANNEL_START)
    cell.add(*[polygon.mirror((0, 0), (1, 0)).translate(0, face) for polygon in pmos_cell.polygons])
    for terminal in upper:
        terminal.y = snap(face - terminal.y)
    channels.append((tracks, [(t, False) for t in lower] + [(t, True) for t in upper], []))

    # spines at the left: nets in more than one channel
    used = {}
    for tracks, _, _ in channels:
        for net in tracks:
            used[net] = used.get(net, 0) + 1
    spined = [net for net in used if used[net] > 1]
    spine_x, edge = {}, -SPINE_TO_ROWS + SPINE_SPACE
    for net in reversed(spined):
        spine_x[net] = snap(edge - SPINE_SPACE - SPINE / 2)
        edge = spine_x[net] - SPINE / 2
    left = edge - TRACK_END

    # each port's pin on its first track, but CH's on its last, by the input switch, the one
    # device that should reach it, so that the pairs' wiring moves no pin
    pin_channel = {}
    for index, (tracks, _, _) in enumerate(channels):
        for net in tracks:
            if net in ports and (net not in pin_channel or net == "CH"):
                pin_channel[net] = index

    # risers, via 2s, tracks and the capacitors' connections
    spine_ends, pins = {}, {}
    via1_reach = VIA1_SIZE / 2 + VIA1_END
    via2_reach = VIA2_SIZE / 2 + VIA2_END + 0.015
    for index, (tracks, risers, extra) in enumerate(channels):
        xs = {net: [] for net in tracks}
        for terminal, down in risers:
            track_y = tracks[terminal.net]
            if down:
                low, high = track_y - via2_reach, terminal.y + via1_reach
            else:
                low, high = terminal.y - via1_reach, track_y + via2_reach
            rect(cell, MET2, terminal.x - RISER / 2, low, terminal.x + RISER / 2, high)
            xs[terminal.net].append(terminal.x)

        # a riser from above that lands closer than m2.2 allows to one of its net from below
        # is joined to it across the track, and the two share one via 2 (via2.2)
        for net, track_y in tracks.items():
            group_start = None
            for x in sorted(xs[net]):
                if group_start is not None and x - previous < RISER + 0.14:
                    rect(cell, MET2, group_start - RISER / 2, track_y - via2_reach,
                         x + RISER / 2, track_y + via2_reach)
                else:
                    via2(cell, x, track_y)
                    group_start = x
                previous = x

        for box, net, kind in extra:
            track_y = tracks[net]
            if kind == "plate":
                rect(cell, MET3, box[0], box[3] - 0.1, box[2], track_y + TRACK / 2)
                xs[net] += [box[0] + TRACK_END, box[2] - TRACK_END]
            else:
                middle = snap((box[0] + box[2]) / 2)
                square(cell, VIA3, middle, track_y, VIA3_SIZE)
                rect(cell, MET4, middle - 0.5, box[3] - 0.1, middle + 0.5, track_y + 0.25)
                xs[net].append(middle)

        spans = []
        for net, track_y in tracks.items():
            if net in spine_x:
                xs[net] += [spine_x[net] - SPINE / 2 + TRACK_END, spine_x[net] + SPINE / 2 - TRACK_END]
                via2(cell, spine_x[net], track_y)
                ends = spine_ends.setdefault(net, [track_y, track_y])
                ends[0], ends[1] = min(ends[0], track_y), max(ends[1], track_y)
            low, high = min(xs[net]) - TRACK_END, max(xs[net]) + TRACK_END
            if net in ports and pin_channel[net] == index:
                low = left  # the pin's track runs out to the left edge, where its pin is
                pins[net] = track_y
            high = max(high, low + TRACK_MIN)
            spans.append((track_y, low, high, net))
            rect(cell, MET3, low, track_y - TRACK / 2, high, track_y + TRACK / 2)
        check_lanes(spans)
    for net, x in spine_x.items():
        low, high = spine_ends[net]
        rect(cell, MET2, x - SPINE / 2, low - 0.3, x + SPINE / 2, high + 0.3)

    for port in ports:
        if port not in pins:
            raise SystemExit(f"port {port} reaches no device")
        rect(cell, MET3_PIN, left, pins[port] - TRACK / 2, left + TRACK_MIN, pins[port] + TRACK / 2)
        cell.add(gdstk.Label(port, (left + TRACK_MIN / 2, pins[port]),
                             layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    # one hvi over the whole cell
    (x_low, y_low), (x_high, y_high) = cell.bounding_box()
    grown(cell, HVI, (x_low, y_low, x_high, y_high), HVI_GROW)
    return cell


def check_lanes(spans):
    """Nets that share a lane keep TRACK_SPACE apart along it."""
    spans = sorted(spans)
    for (y, _, high, net), (other_y, low, _, other) in zip(spans, spans[1:]):
        if y == other_y and low < high + TRACK_SPACE:
            raise SystemExit(f"{net} and {other} overlap on their lane")


def read_devices():
    devices = flatten(read_subcircuits(SCHEMATIC), TOP)
    short_names(devices)
    for name, fingers in FINGERS.items():
        devices[name].nf = fingers
    return devices


def main():
    devices = read_devices()
    cell = build(devices)
    loads = {name for side in LOADS for name in side}
    check_drawn(devices, lambda d: UNITS if d.name in loads else d.nf)
    width, height = write_cell(cell, OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: {TOP}, {width:.1f} x {height:.1f} um, {width * height:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
