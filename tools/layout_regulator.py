#!/usr/bin/env python3
"""Layout of cuastim_regulator on the SKY130 5 V devices, drawn with gdstk."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (check_drawn, write_cell, CAPM_CLEAR, CAPM_PLATE, CHANNEL_END, CHANNEL_START, GAP, HVI, HVI_GROW, HVNTM,
                 HVNTM_GROW, IMPLANT_GROW, LVTN, LVTN_GROW, MET1, MET2, MET3, MET3_LABEL, MET3_PIN,
                 MET4, MIM, NARROW, NATIVE_NFET, NPC, NSDM, PSDM, RES_CLEAR, RES_GROW, RES_HEAD,
                 RES_NPC_GROW, RESISTOR, RISER, ROW_BASE, RPM, Row, SPINE, SPINE_SPACE,
                 SPINE_TO_ROWS, TAP_MIN_HEIGHT, Terminal, TRACK, TRACK_END, TRACK_MIN, TRACK_SPACE,
                 VIA1_END, VIA1_SIZE, VIA2_END, VIA2_SIZE, draw_row, flatten, grown, mim,
                 mos_island, narrow_resistor, read_subcircuits, rect, resistor, short_names, snap,
                 tap, via1, via2, via3_array)  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = [ROOT / "spice" / "cuastim_regulator.spice"]
OUTPUT = ROOT / "build" / "gds" / "cuastim_regulator.gds"
TOP = "cuastim_regulator"

# fingers as drawn where they differ from the schematic; LVS merges parallel fingers.
# The pass device is folded into 16 fingers of 12.5 um, and each input transistor into two
# fingers of 1 um, so that the pair can share one centroid
FINGERS = {"XMPP": 16, "XMN1": 2, "XMN2": 2}

# current paths, by the kit's average-current figures at 90 C (sky130_fd_sc_hd technology LEF):
# 0.29 mA a via 1, 0.48 mA a via 2, 2.8 mA a um of metal 1 or 2.
# The pass device carries up to 0.45 mA from VDDH to VINT: 1.2 um tracks (3.4 mA), 1.5 um
# spines (4.2 mA), a grid of nine via 1s at each spine junction (2.6 mA) and six via 2s under
# each pin (2.9 mA). Each of its 17 contact columns carries 56 uA or less, one via 1 (19 %)
WIDE = {"VDDH": (1.2, 1.5), "VINT": (1.2, 1.5)}  # net: (track, spine) widths
VIA1_PITCH = 0.4
VIA2_PITCH = 0.4


# placement, in the orders of doc/layout.rst

def units(prefix, numbers):
    return [("mos", f"{prefix}{n}") for n in numbers]


# tail and minimum-load units, five to a row between dummies, as the DAC's unit
def unit_row(name, prefix, numbers, extra=()):
    return Row(name, False, "VSS",
               [("dummy", f"{prefix}0")] + units(prefix, numbers) + [("dummy", f"{prefix}0")] + list(extra))


UNIT_ROWS = [unit_row("tail units, 0 to 4", "XMT", range(5)),
             unit_row("tail units, 5 to 9", "XMT", range(5, 10)),
             unit_row("minimum-load units, 0 to 4", "XMBL", range(5)),
             unit_row("minimum-load units, 5 to 9", "XMBL", range(5, 10), [("mos", "XMDIS")])]

# mirror load D 1 2 D, the sleep switch, the pass device
PMOS_ROW = Row("mirror and pass device", True, "VDDH",
               [("dummy", "XMP1"), ("mos", "XMP1"), ("mos", "XMP2"), ("dummy", "XMP1"),
                ("mos", "XMPOFF"), ("mos", "XMPP")])


# divider: R1 and R2 in units of one length, D B A B A B A B (four times) D, so that both share
# the strip's centre as centroid. R2's chain runs from the right so that both FB ends meet there
UNIT_LENGTH = 96.25  # 385 / 4: R1 12 units, R2 16
STRIP = "D" + "BABABAB" * 4 + "D"
STRIP_PITCH = 1.0
JUMPER_PITCH = 0.8


# rows

def kit_row(row):
    def draw(cell, devices, y):
        top = y + ROW_BASE + row.height(devices)
        return top, draw_row(cell, row, devices, 0.0, top)[1]
    return draw


def native_row(cell, devices, y):
    """Input pair D 1 2 2 1 D: the pair in one diffusion with its drains outermost, the dummies
    in islands of their own, each between VSS taps, all native (lvtn over nsdm and hvntm)."""
    first, second = devices["XMN1"], devices["XMN2"]
    if first.nets[2:] != second.nets[2:] or first.nets[3] != "VSS" or first.nf != 2 or second.nf != 2:
        raise SystemExit("the input pair must share source and body, VSS, in two fingers each")
    if (first.model, first.w, first.l) != (second.model, second.w, second.l) or first.model != NATIVE_NFET:
        raise SystemExit(f"the input pair must be two equal {NATIVE_NFET}")
    (drain_1, gate_1, source, _), (drain_2, gate_2, _, _) = first.nets, second.nets
    pair = ([drain_1, source, drain_2, source, drain_1], [gate_1, gate_2, gate_2, gate_1])
    width, length = first.w / first.nf, first.l
    height = max(width, TAP_MIN_HEIGHT)
    top = y + ROW_BASE + height
    islands = [(["VSS", "VSS"], ["VSS"]), pair, (["VSS", "VSS"], ["VSS"])]
    terminals, diffusions, taps, x = [], [], [], 0.0
    for nets, gates in islands:
        right, found = tap(cell, x, top, height, "VSS")
        taps.append((x, top - height, right, top))
        terminals += found
        x = right + GAP
        right, found = mos_island(cell, x, top, width, length, nets, gates)
        diffusions.append((x, top - width, right, top))
        terminals += found
        x = right + GAP
    right, found = tap(cell, x, top, height, "VSS")
    taps.append((x, top - height, right, top))
    terminals += found
    first.drawn, second.drawn = 2, 2
    for box in diffusions:
        grown(cell, NSDM, box, IMPLANT_GROW)
        grown(cell, HVNTM, box, HVNTM_GROW)
        grown(cell, LVTN, box, LVTN_GROW)
    for box in taps:
        grown(cell, PSDM, box, IMPLANT_GROW)
    return top, terminals


def chain(units, nets):
    """Head connections of units in series from nets[0] to nets[1], starting on the top head.

    Returns the end terminals as (unit, net) and the jumpers as (side, unit, unit).
    """
    if len(units) % 2:
        raise SystemExit("a divider chain needs an even number of units to end on the top heads")
    jumpers = [("bottom" if k % 2 == 0 else "top", units[k], units[k + 1]) for k in range(len(units) - 1)]
    return [(units[0], nets[0]), (units[-1], nets[1])], jumpers


def pack(jumpers):
    """Jumper lines: the jumpers of one side in as few lines as keep them apart."""
    lines = []
    for jumper in sorted(jumpers, key=lambda j: min(j[1:])):
        low = min(jumper[1:])
        for line in lines:
            if max(line[-1][1:]) < low:
                line.append(jumper)
                break
        else:
            lines.append([jumper])
    return lines


def resistor_row(cell, devices, y):
    """The divider strip with its jumper lines above and below, then RZ."""
    r1, r2 = devices["XR1"], devices["XR2"]
    positions = {kind: [k for k, c in enumerate(STRIP) if c == kind] for kind in "AB"}
    for device, kind in ((r1, "A"), (r2, "B")):
        if abs(len(positions[kind]) * UNIT_LENGTH - device.l) > 1e-6:
            raise SystemExit(f"{device.name} is {device.l} um, not {len(positions[kind])} units")
        if device.w != NARROW or device.nets[2] != "VSS":
            raise SystemExit(f"{device.name} is not a {NARROW} um {RESISTOR} on VSS")
    ends_r1, jumpers_r1 = chain(positions["A"], r1.nets[:2])
    ends_r2, jumpers_r2 = chain(positions["B"][::-1], r2.nets[:2])
    ends, jumpers = ends_r1 + ends_r2, jumpers_r1 + jumpers_r2
    sides = {side: pack([j for j in jumpers if j[0] == side]) for side in ("top", "bottom")}

    x0 = RES_CLEAR
    xs = [snap(x0 + k * STRIP_PITCH) for k in range(len(STRIP))]
    bottom = y + 0.6 + len(sides["bottom"]) * JUMPER_PITCH + 0.4
    top = bottom + UNIT_LENGTH + 2 * RES_HEAD
    vias = [narrow_resistor(cell, x, top, UNIT_LENGTH) for x in xs]
    r1.drawn, r2.drawn = len(positions["A"]), len(positions["B"])
    strip = (xs[0] - NARROW / 2, bottom, xs[-1] + NARROW / 2, top)
    grown(cell, RPM, strip, RES_GROW)
    grown(cell, PSDM, strip, RES_GROW)
    grown(cell, NPC, strip, RES_NPC_GROW)

    # jumpers: metal-2 stubs from the heads to metal-1 lines
    line_y = {"top": lambda j: top + 0.6 + j * JUMPER_PITCH,
              "bottom": lambda j: bottom - 0.6 - j * JUMPER_PITCH}
    for side, lines in sides.items():
        for j, line in enumerate(lines):
            level = snap(line_y[side](j))
            for _, first, second in line:
                rect(cell, MET1, xs[min(first, second)] - 0.2, level - TRACK / 2,
                     xs[max(first, second)] + 0.2, level + TRACK / 2)
                for unit in (first, second):
                    head = vias[unit][0 if side == "top" else 1][1]
                    via1(cell, xs[unit], level)
                    rect(cell, MET2, xs[unit] - RISER / 2, min(head, level) - VIA1_SIZE / 2 - VIA1_END,
                         xs[unit] + RISER / 2, max(head, level) + VIA1_SIZE / 2 + VIA1_END)

    # dummies: bottom head joined to the top head on metal 2, the top head on VSS
    terminals = []
    for k in (0, len(STRIP) - 1):
        (x, high), (_, low) = vias[k]
        rect(cell, MET2, x - RISER / 2, low - VIA1_SIZE / 2 - VIA1_END, x + RISER / 2, high)
        terminals.append(Terminal(x, high, "VSS"))
    for unit, net in ends:
        terminals.append(Terminal(xs[unit], vias[unit][0][1], net))

    # zero resistor beside the strip, its heads rising on metal 2 past the jumper lines
    rz = devices["XRZ"]
    x = xs[-1] + NARROW / 2 + RES_CLEAR + rz.w / 2
    terminals += resistor(cell, x, top, rz.w, rz.l, rz.nets[:2])
    rz.drawn += 1
    return snap(line_y["top"](len(sides["top"]) - 1) if sides["top"] else top), terminals


# bottom to top. The divider sits lowest, under C_OUT's VSS plate, and the PMOS row under C_C
ROWS = [resistor_row, native_row] + [kit_row(row) for row in UNIT_ROWS] + [kit_row(PMOS_ROW)]


# routing

def channel_nets(terminals):
    order = []
    for terminal in terminals:
        if terminal.net not in order:
            order.append(terminal.net)
    return order


def track_width(net):
    return WIDE[net][0] if net in WIDE else TRACK


def spine_width(net):
    return WIDE[net][1] if net in WIDE else SPINE


def grid(cell, cut, size, pitch, end, x, y, width, height):
    """Cuts of size at pitch, as many as fit in a width by height box centred on (x, y)."""
    nx = max(1, int((width - 2 * end - size) / pitch + 1e-9) + 1)
    ny = max(1, int((height - 2 * end - size) / pitch + 1e-9) + 1)
    for i in range(nx):
        for j in range(ny):
            cut(cell, snap(x + (i - (nx - 1) / 2) * pitch), snap(y + (j - (ny - 1) / 2) * pitch))
    return nx * ny


# C_OUT and C_C: capacitor plates, the band between them and the pins below the rows
PIN_HEIGHT = 1.0
PIN_Y = -3.5
BAND = 1.0  # metal-3 islands between the two capacitors
TAB = 0.8   # bottom plate past capm, for its via 2s


def build(devices):
    cell = gdstk.Cell(TOP)
    ports = list(read_subcircuits(SCHEMATIC)[TOP][0])

    # rows from the bottom, each followed by its channel of metal-1 tracks
    y = 0.0
    channels = []
    for draw in ROWS:
        top, terminals = draw(cell, devices, y)
        tracks, edge = {}, top + CHANNEL_START - TRACK / 2
        for net in channel_nets(terminals):
            width = track_width(net)
            tracks[net] = (snap(edge + width / 2), width)
            edge += width + TRACK_SPACE
        channels.append((tracks, terminals))
        y = edge - TRACK_SPACE - TRACK / 2 + CHANNEL_END

    # metal-2 spines at the left: nets in more than one channel, ports, and the capacitors' nets
    used = {}
    for tracks, _ in channels:
        for net in tracks:
            used[net] = used.get(net, 0) + 1
    capacitors = [devices["XCOUT"], devices["XCC"]]
    spined = [net for net in used if used[net] > 1 or net in ports
              or any(net in c.nets for c in capacitors)]
    spine_x, edge = {}, -SPINE_TO_ROWS + SPINE_SPACE
    for net in reversed(spined):
        spine_x[net] = snap(edge - SPINE_SPACE - spine_width(net) / 2)
        edge = spine_x[net] - spine_width(net) / 2
    left = edge

    # risers and tracks
    spine_ends = {}
    for tracks, terminals in channels:
        for terminal in terminals:
            track_y, _ = tracks[terminal.net]
            via1(cell, terminal.x, track_y)
            low = terminal.low if terminal.low is not None else terminal.y - VIA1_SIZE / 2 - VIA1_END
            rect(cell, MET2, terminal.x - RISER / 2, low,
                 terminal.x + RISER / 2, track_y + VIA1_SIZE / 2 + VIA1_END)
        for net, (track_y, width) in tracks.items():
            xs = [t.x for t in terminals if t.net == net]
            if net in spine_x:
                xs += [spine_x[net] + side * (spine_width(net) / 2 - TRACK_END) for side in (-1, 1)]
                grid(cell, via1, VIA1_SIZE, VIA1_PITCH, VIA1_END, spine_x[net], track_y,
                     spine_width(net), width)
                ends = spine_ends.setdefault(net, [track_y, track_y])
                ends[0], ends[1] = min(ends[0], track_y - width / 2), max(ends[1], track_y + width / 2)
            low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
            if high - low < TRACK_MIN:
                high = low + TRACK_MIN
            rect(cell, MET1, low, track_y - width / 2, high, track_y + width / 2)

    # C_OUT over the divider and the lower rows, C_C above it. Each top plate reaches its net
    # through via 3s inside its capm and metal 4 to a metal-3 island in the band between the
    # two; each bottom plate through via 2s on a tab below its capm. Load steps reach C_OUT's
    # top plate through nine via 3s in it and six on the island, 0.48 mA each
    cout, cc = capacitors
    cout_y = PIN_Y + PIN_HEIGHT / 2 + CAPM_CLEAR
    band_y = cout_y + cout.l + CAPM_CLEAR + BAND / 2
    cc_y = band_y + BAND / 2 + CAPM_CLEAR
    for device, y0 in ((cout, cout_y), (cc, cc_y)):
        mim(cell, left, y0, device.w, device.l)
        device.drawn += 1
        top_net, bottom_net = device.nets
        x = spine_x[bottom_net]
        half = spine_width(bottom_net) / 2
        rect(cell, MET3, x - half, y0 - CAPM_PLATE - TAB, x + half, y0)
        tab_y = y0 - CAPM_PLATE - TAB / 2
        grid(cell, via2, VIA2_SIZE, VIA2_PITCH, VIA2_END, x, tab_y, 2 * half, TAB)
        spine_ends[bottom_net] += [tab_y - TAB / 2 - 0.1, tab_y + TAB / 2 + 0.1]

        # top plate: via 3s a capm edge away from the band, metal 4 to the island
        x = spine_x[top_net]
        half = spine_width(top_net) / 2
        inner = y0 + device.l - 2.0 if device is cout else y0 + 0.5
        contacts = (x - half, inner, x + half, inner + 1.5)
        via3_array(cell, *contacts)
        band_low, band_high = band_y - BAND / 2, band_y + BAND / 2
        rect(cell, MET4, x - half, min(inner, band_low), x + half, max(inner + 1.5, band_high))
        rect(cell, MET3, x - half, band_low, x + half, band_high)
        via3_array(cell, x - half, band_low, x + half, band_high)
        grid(cell, via2, VIA2_SIZE, VIA2_PITCH, VIA2_END, x, band_y, 2 * half, BAND)
        spine_ends[top_net] += [band_low - 0.3, band_high + 0.3]

    # pins on metal 3 below the rows, at the ends of the spines
    for port in ports:
        x, half = spine_x[port], spine_width(port) / 2
        rect(cell, MET3, x - half, PIN_Y - PIN_HEIGHT / 2, x + half, PIN_Y + PIN_HEIGHT / 2)
        rect(cell, MET3_PIN, x - half, PIN_Y - PIN_HEIGHT / 2, x + half, PIN_Y + PIN_HEIGHT / 2)
        grid(cell, via2, VIA2_SIZE, VIA2_PITCH, VIA2_END, x, PIN_Y, 2 * half, PIN_HEIGHT)
        cell.add(gdstk.Label(port, (x, PIN_Y), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
        spine_ends[port].append(PIN_Y - PIN_HEIGHT / 2)

    for net, x in spine_x.items():
        half = spine_width(net) / 2
        rect(cell, MET2, x - half, min(spine_ends[net]), x + half, max(spine_ends[net]))

    # one hvi over the whole cell
    (x_low, y_low), (x_high, y_high) = cell.bounding_box()
    grown(cell, HVI, (x_low, y_low, x_high, y_high), HVI_GROW)
    return cell


def main():
    devices = flatten(read_subcircuits(SCHEMATIC), TOP)
    short_names(devices)
    for name, fingers in FINGERS.items():
        devices[name].nf = fingers
    cell = build(devices)
    # the divider's units by length, every other resistor and plate once
    check_drawn(devices, lambda d: round(d.l / UNIT_LENGTH) if d.model == RESISTOR and d.w == NARROW
                else 1 if d.model in (RESISTOR, MIM) else d.nf)
    width, height = write_cell(cell, OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: {TOP}, {width:.1f} x {height:.1f} um, "
          f"{width * height * 1e-6:.4f} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
