#!/usr/bin/env python3
"""Layout of cuastim_dac on the SKY130 5 V devices, drawn with gdstk."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (check_drawn, write_cell, CHANNEL_END, CHANNEL_START, HVI, HVI_GROW, MET2, MET3, MET3_LABEL, MET3_PIN,
                 RISER, ROW_BASE, Row, SPINE, SPINE_SPACE, SPINE_TO_ROWS, TRACK,
                 TRACK_END, TRACK_MIN, TRACK_SPACE, VIA1_END, VIA1_SIZE, VIA2_END, VIA2_SIZE,
                 draw_row, flatten, grown, read_subcircuits, rect, short_names, snap, via2)  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = [ROOT / "spice" / "cuastim_dac.spice"]
OUTPUT = ROOT / "build" / "gds" / "cuastim_dac.gds"
TOP = "cuastim_dac"

# every net is under 50 uA: IOUT carries at most 31 uA, each source line S0 to S4 at
# most 16 uA, SREF and IREF 10 uA and VSS their sum, 41 uA. So one via 1 (0.29 mA) and
# one via 2 (0.48 mA) a terminal are enough, as are 0.3 um risers (0.84 mA), 0.5 um
# spines (1.4 mA) and 0.4 um tracks (2.7 mA)

# unit array, bottom row first: R reference diode, 0 to 4 banks, I idle unit, D dummy.
# every bank and the reference diode are symmetric about both axes of the array, with B0
# at its centre. The idle unit carries no code, so it is paired with a dummy. A unit can
# be dropped by writing D in its place, since the units of each bank are numbered in
# reading order from the bottom
ARRAY = ["4 R 4 3 D 3 4 R 4",
         "3 4 R 4 I 4 R 4 3",
         "R 2 1 2 0 2 1 2 R",
         "3 4 R 4 D 4 R 4 3",
         "4 R 4 3 D 3 4 R 4"]
UNIT = "XMREF0"  # the shape of every dummy


def unit_name(token, number):
    return {"R": f"XMREF{number}", "I": f"XMI_{number}"}.get(token, f"XM{token}_{number}")


def unit_rows():
    """Each row of ARRAY as row items, with a dummy at both ends."""
    numbers, rows = {}, []
    for text in ARRAY:
        items = [("dummy", UNIT)]
        for token in text.split():
            if token == "D":
                items.append(("dummy", UNIT))
                continue
            items.append(("mos", unit_name(token, numbers.get(token, 0))))
            numbers[token] = numbers.get(token, 0) + 1
        rows.append(items + [("dummy", UNIT)])
    return rows


# switches split into fingers of equal width, which LVS merges back to the schematic's W.
# fingers of 4 um, and XMSREF's of 6 um, keep every switch within the unit rows' height
FINGERS = {"XMS4": 16, "XMS3": 8, "XMS2": 4, "XMS1": 2, "XMSREF": 30}

# switches at the right end of each unit row, bottom first. Each bank switch is in a row
# that holds units of its bank, so S0 to S2 and SI stay in one channel
SWITCHES = [[("mos", "XMS4")],
            [("mos", "XMS3"), ("mos", "XMSI")],
            [("mos", "XMS2"), ("mos", "XMS1"), ("mos", "XMS0"), ("mos", "XMSN"), ("mos", "XMSW")],
            [("mos", "XMSREF", 15)],
            [("mos", "XMSREF", 15), ("res", "XRJOIN")]]

# XMPK in an n-well of its own on VINT, right of the fourth unit row, 2 um from the row's
# last tap to the well's tap (1.4 um clear of the well)
PARK = Row("sleep park", True, "VINT", [("mos", "XMPK")])
PARK_ROW = 3
WELL_CLEAR = 2.0


def bands():
    """[[Row, ...], ...] from the bottom, the rows of a band side by side."""
    found = []
    for index, (units, switches) in enumerate(zip(unit_rows(), SWITCHES)):
        band = [Row(f"unit row {index}", False, "VSS", units + switches)]
        if index == PARK_ROW:
            band.append(PARK)
        found.append(band)
    return found


# routing

def channel_nets(terminals):
    """The channel's nets in order of first use."""
    order = []
    for terminal in terminals:
        if terminal.net not in order:
            order.append(terminal.net)
    return order


def build(devices):
    cell = gdstk.Cell(TOP)
    ports = list(read_subcircuits(SCHEMATIC)[TOP][0])

    # each band of rows from the bottom, followed by its channel
    y, right = 0.0, 0.0
    channels = []  # ({net: track y}, terminals)
    for band in bands():
        top = y + ROW_BASE + max(row.height(devices) for row in band)
        x, terminals = 0.0, []
        for row in band:
            if terminals:
                x += WELL_CLEAR
            x, found = draw_row(cell, row, devices, x, top)
            terminals += found
        right = max(right, x)
        tracks, edge = {}, top + CHANNEL_START - TRACK / 2
        for net in channel_nets(terminals):
            tracks[net] = snap(edge + TRACK / 2)
            edge += TRACK + TRACK_SPACE
        channels.append((tracks, terminals))
        y = edge - TRACK_SPACE - TRACK / 2 + CHANNEL_END

    # nets of more than one channel on metal-2 spines at the left, their pins there too;
    # a port of one channel has its pin at the right end of its track
    used = {}
    for tracks, _ in channels:
        for net in tracks:
            used[net] = used.get(net, 0) + 1
    spined = [net for net in used if used[net] > 1]
    spine_x, edge = {}, -SPINE_TO_ROWS + SPINE_SPACE
    for net in reversed(spined):
        spine_x[net] = snap(edge - SPINE_SPACE - SPINE / 2)
        edge = spine_x[net] - SPINE / 2
    right = snap(right)

    spine_ends, pins = {}, {}
    for tracks, terminals in channels:
        for terminal in terminals:
            track_y = tracks[terminal.net]
            via2(cell, terminal.x, track_y)
            rect(cell, MET2, terminal.x - RISER / 2, terminal.y - VIA1_SIZE / 2 - VIA1_END,
                 terminal.x + RISER / 2, track_y + VIA2_SIZE / 2 + VIA2_END + 0.015)
        for net, track_y in tracks.items():
            xs = [t.x for t in terminals if t.net == net]
            if net in spine_x:
                xs += [spine_x[net] + side * (SPINE / 2 - TRACK_END) for side in (-1, 1)]
                via2(cell, spine_x[net], track_y)
                ends = spine_ends.setdefault(net, [track_y, track_y])
                ends[0], ends[1] = min(ends[0], track_y), max(ends[1], track_y)
                if net in ports and net not in pins:
                    pins[net] = (spine_x[net], track_y)
            elif net in ports:
                xs.append(right - TRACK_END)
                pins[net] = (right - TRACK / 2, track_y)
            low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
            if high - low < TRACK_MIN:
                low = high - TRACK_MIN
            rect(cell, MET3, low, track_y - TRACK / 2, high, track_y + TRACK / 2)

    for net, x in spine_x.items():
        low, high = spine_ends[net]
        rect(cell, MET2, x - SPINE / 2, low - 0.3, x + SPINE / 2, high + 0.3)

    missing = [port for port in ports if port not in pins]
    if missing:
        raise SystemExit("ports that no device reaches: " + ", ".join(missing))
    for port in ports:
        x, track_y = pins[port]
        rect(cell, MET3_PIN, x - TRACK / 2, track_y - TRACK / 2, x + TRACK / 2, track_y + TRACK / 2)
        cell.add(gdstk.Label(port, (x, track_y), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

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
    check_drawn(devices)
    width, height = write_cell(cell, OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: {TOP}, {width:.1f} x {height:.1f} um "
          f"({width * height / 1e6:.4f} mm2), {sum(d.nf for d in devices.values())} fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
