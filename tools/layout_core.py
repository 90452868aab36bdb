#!/usr/bin/env python3
"""Layout of cuastim_core on the SKY130 5 V devices, drawn with gdstk."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (check_drawn, write_cell, CHANNEL_END, CHANNEL_START, HVI, HVI_GROW, MET2, MET3,
                 MET3_LABEL, MET3_PIN, RESISTOR, RISER, ROW_BASE, Row, SPINE, SPINE_PITCH,
                 SPINE_SPACE, SPINE_TO_ROWS, TRACK, TRACK_END, TRACK_MIN, TRACK_SPACE,
                 TRACK_VIA_END, VIA1_END, VIA1_SIZE, VIA2_END, VIA2_SIZE, VIA_COLUMN_PITCH,
                 draw_row, flatten, grown, read_subcircuits, rect, short_names, snap, via2)  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = [ROOT / "spice" / name for name in
             ("cuastim_core.spice", "cuastim_hbridge.spice", "cuastim_error_mirror.spice")]
OUTPUT = ROOT / "build" / "gds" / "cuastim_core.gds"
TOP = "cuastim_core"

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
        _, terminals = draw_row(cell, row, devices, 0.0, top, PHASE_DEVICES)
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


def main():
    devices = flatten(read_subcircuits(SCHEMATIC), TOP)
    short_names(devices)
    cell = build(devices)
    check_drawn(devices)
    width, height = write_cell(cell, OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: {TOP}, {width:.1f} x {height:.1f} um, "
          f"{sum(d.nf if d.model != RESISTOR else 1 for d in devices.values())} fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
