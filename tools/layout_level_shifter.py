#!/usr/bin/env python3
"""Layout of cuastim_level_shifter on the SKY130 5 V devices, drawn with gdstk."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (check_drawn, write_cell, CHANNEL_START, HVI, HVI_GROW, MET2, MET3, MET3_LABEL, MET3_PIN, RISER, ROW_BASE,
                 Row, TRACK, TRACK_END, TRACK_MIN, TRACK_SPACE, VIA1_END, VIA1_SIZE, VIA2_END,
                 VIA2_SIZE, draw_row, flatten, grown, read_subcircuits, rect, short_names, snap,
                 via2)  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = [ROOT / "spice" / "cuastim_level_shifter.spice"]
OUTPUT = ROOT / "build" / "gds" / "cuastim_level_shifter.gds"
TOP = "cuastim_level_shifter"

# every net carries switching current only: 0.5 pF swung by 5.5 V on every edge of the 1 MHz
# sequencer averages under 3 uA, and the latch's contention lasts nanoseconds an edge. So each
# terminal has one mcon a micrometre (0.36 mA each), one via 1 (0.29 mA), a 0.3 um riser
# (0.84 mA) and one via 2 (0.48 mA), and every track is 0.4 um of metal 3 (2.7 mA)

# the 6 um pull-downs in two fingers of 3 um, so that the NMOS row is no taller than the PMOS one
FOLDED = {"XMN1": 2, "XMN2": 2}

NMOS_ROW = [("mos", name) for name in ("XMNI", "XMN1", "XMN2", "XMNO", "XMNOB")]

# the input inverter's PMOS in an n-well on VDD18, the rest in one on VHI
WELL_GAP = 4.0  # island to island across two n-wells (nwell.8 2.0 between HV wells)
PMOS_ROW = ([("mos", "XMPI"), ("gap", "VHI", WELL_GAP)]
            + [("mos", name) for name in ("XMP1", "XMP2", "XMPO", "XMPOB")])

# one channel of metal-3 tracks between the NMOS row and the PMOS row, which is drawn mirrored so
# that its gates face the channel too. Risers come up from the NMOS and down from the PMOS, so
# wherever two of different nets share an x, the NMOS one's track must lie below the PMOS one's;
# check_risers() proves it for this order
TRACKS = ["VSS", "IN", "INB", "LATCH", "LATCHB", "OUT", "OUTB", "VDD18", "VHI"]

# ports at the left edge, the outputs at the right
RIGHT_PORTS = {"OUT", "OUTB"}


def mirrored(row_cell, axis):
    """The polygons of row_cell reflected about the line y = axis."""
    return [polygon.copy().mirror((0, axis), (1, axis)) for polygon in row_cell.polygons]


def riser_span(terminal, track_y, below):
    """(low, high) of a terminal's metal-2 riser to its track, which lies above or below it."""
    via1_reach = VIA1_SIZE / 2 + VIA1_END
    via2_reach = VIA2_SIZE / 2 + VIA2_END + 0.015
    if below:
        return track_y - via2_reach, terminal.y + via1_reach
    return terminal.y - via1_reach, track_y + via2_reach


def check_risers(risers):
    """No two risers of different nets overlap; m2.2 asks 0.14 um between them."""
    for k, (x, low, high, net) in enumerate(risers):
        for other_x, other_low, other_high, other_net in risers[k + 1:]:
            if net != other_net and abs(x - other_x) < RISER + 0.14 \
                    and low < other_high + 0.14 and other_low < high + 0.14:
                raise SystemExit(f"risers of {net} and {other_net} meet at x = {x}")


def build(devices):
    cell = gdstk.Cell(TOP)
    ports = list(read_subcircuits(SCHEMATIC)[TOP][0])
    nmos = Row("NMOS", False, "VSS", NMOS_ROW)
    pmos = Row("PMOS", True, "VDD18", PMOS_ROW)

    # NMOS row from the bottom, then the channel, then the PMOS row facing down
    nmos_top = ROW_BASE + nmos.height(devices)
    nmos_right, nmos_terminals = draw_row(cell, nmos, devices, 0.0, nmos_top)
    tracks = {net: snap(nmos_top + CHANNEL_START + k * (TRACK + TRACK_SPACE))
              for k, net in enumerate(TRACKS)}
    pmos_face = snap(tracks[TRACKS[-1]] + CHANNEL_START)
    pmos_cell = gdstk.Cell("pmos")
    pmos_right, pmos_terminals = draw_row(pmos_cell, pmos, devices, 0.0, 0.0)
    cell.add(*[polygon.translate(0, pmos_face) for polygon in mirrored(pmos_cell, 0.0)])
    for terminal in pmos_terminals:
        terminal.y = snap(pmos_face - terminal.y)

    # risers
    risers = []
    for terminals, below in ((nmos_terminals, False), (pmos_terminals, True)):
        for terminal in terminals:
            if terminal.net not in tracks:
                raise SystemExit(f"net {terminal.net} has no track")
            low, high = riser_span(terminal, tracks[terminal.net], below)
            risers.append((terminal.x, low, high, terminal.net))
            rect(cell, MET2, terminal.x - RISER / 2, low, terminal.x + RISER / 2, high)
    check_risers(risers)

    # via 2s. Where a riser from above lands closer than m2.2 allows to one of the same net
    # from below, the two are joined across the track and share one via 2 (via2.2)
    reach = VIA2_SIZE / 2 + VIA2_END + 0.015
    for net, track_y in tracks.items():
        xs = sorted(x for x, _, _, name in risers if name == net)
        groups = [[xs[0]]]
        for x in xs[1:]:
            if x - groups[-1][-1] < RISER + 0.14:
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            if len(group) > 1:
                rect(cell, MET2, group[0] - RISER / 2, track_y - reach, group[-1] + RISER / 2, track_y + reach)
            via2(cell, group[0], track_y)

    # tracks, the ports' run to their edge of the cell with the pin at the end
    left, right = 0.0, max(nmos_right, pmos_right)
    for net, track_y in tracks.items():
        xs = [x for x, _, _, name in risers if name == net]
        low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
        if net in ports:
            if net in RIGHT_PORTS:
                high = right
                pin = (right - TRACK_MIN, right)
            else:
                low = left
                pin = (left, left + TRACK_MIN)
            rect(cell, MET3_PIN, pin[0], track_y - TRACK / 2, pin[1], track_y + TRACK / 2)
            cell.add(gdstk.Label(net, ((pin[0] + pin[1]) / 2, track_y),
                                 layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
        if high - low < TRACK_MIN:
            high = low + TRACK_MIN
        rect(cell, MET3, low, track_y - TRACK / 2, high, track_y + TRACK / 2)
    missing = [port for port in ports if port not in tracks]
    if missing:
        raise SystemExit("ports without a track: " + ", ".join(missing))

    # one hvi over the whole cell
    (x_low, y_low), (x_high, y_high) = cell.bounding_box()
    grown(cell, HVI, (x_low, y_low, x_high, y_high), HVI_GROW)
    return cell


def main():
    devices = flatten(read_subcircuits(SCHEMATIC), TOP)
    short_names(devices)
    for name, fingers in FOLDED.items():
        devices[name].nf = fingers
    cell = build(devices)
    check_drawn(devices)
    width, height = write_cell(cell, OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: {TOP}, {width:.1f} x {height:.1f} um, "
          f"{width * height:.0f} um2, {sum(d.nf for d in devices.values())} fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
