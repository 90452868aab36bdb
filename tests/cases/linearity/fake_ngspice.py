"""Stands in for 'ngspice -b DECK' under benches/linearity.py, without simulating.

It reads the slot codes and the wrdata file's name from the group's deck and
writes that file as the bench's deck would: per 111 us slot the code from
3 us to 109 us, a cathodic phase from 7 us and an anodic one from 58 us, 50 us
each, with a current of the code's LSBs bowed by 0.1 % of an LSB per code
from each end. FAKE_NGSPICE names a group to break, as MODE=GROUP with MODE
fail (exit 1 with an error), garbage (a file cut off in a row) or silent (no
file). Each run appends its start and end times to FAKE_NGSPICE_TIMES.
"""

import os
import re
import sys
import time
from pathlib import Path

SLOT = 111e-6
EDGE = 1e-9


def current(code):
    return 10e-6 * (code + 0.001 * (code - 1) * (31 - code))


def levels(changes, grid):
    """A signal that steps to each (time, value) of changes over 1 ns, at each grid time."""
    points = [(0.0, 0.0)]
    for when, value in changes:
        points += [(when - EDGE / 2, points[-1][1]), (when + EDGE / 2, value)]
    out = []
    index = 0
    for when in grid:
        while index + 1 < len(points) and points[index + 1][0] <= when:
            index += 1
        if index + 1 == len(points):
            out.append(points[index][1])
        else:
            (t0, v0), (t1, v1) = points[index], points[index + 1]
            out.append(v0 + (v1 - v0) * (when - t0) / (t1 - t0) if t1 > t0 else v1)
    return out


def waveforms(codes):
    ie, cath, anod = [], [], []
    bits = [[] for _ in range(5)]
    for slot, code in enumerate(codes):
        start = slot * SLOT
        for bit in range(5):
            if code >> bit & 1:
                bits[bit] += [(start + 3e-6, 1.8), (start + 109e-6, 0.0)]
        cath += [(start + 7e-6, 1.8), (start + 57e-6, 0.0)]
        anod += [(start + 58e-6, 1.8), (start + 108e-6, 0.0)]
        ie += [(start + 7e-6, current(code)), (start + 57e-6, 0.0),
               (start + 58e-6, -current(code)), (start + 108e-6, 0.0)]
    end = len(codes) * SLOT + 1e-6
    changes = [when for signal in [ie, cath, anod] + bits for when, _ in signal]
    grid = sorted({round(step * 1e-6, 12) for step in range(int(end * 1e6) + 1)}
                  | {when + side * EDGE / 2 for when in changes for side in (-1, 1)})
    columns = {"ie": levels(ie, grid), "cath": levels(cath, grid), "anod": levels(anod, grid)}
    columns.update({f"d{bit}": levels(bits[bit], grid) for bit in range(5)})
    return grid, columns


def main():
    deck = Path(sys.argv[-1]).read_text()
    name = Path(sys.argv[-1]).stem
    times = os.environ.get("FAKE_NGSPICE_TIMES")
    if times:
        with open(times, "a") as stream:
            stream.write(f"start {time.monotonic()}\n")
    time.sleep(float(os.environ.get("FAKE_NGSPICE_SLEEP", "0")))

    mode, _, broken = os.environ.get("FAKE_NGSPICE", "").partition("=")
    output = Path(re.search(r"^wrdata (\S+)", deck, re.MULTILINE).group(1))
    codes = [int(code) for code in
             re.search(r"^\* code bits, slot by slot: ([\d ]+)$", deck, re.MULTILINE)
             .group(1).split()]
    status = 0
    if broken == name and mode == "fail":
        print("Error: no convergence in transient analysis")
        status = 1
    elif not (broken == name and mode == "silent"):
        grid, columns = waveforms(codes)
        lines = [" time " + " ".join(columns)]
        lines += [" ".join(f"{value: .10e}" for value in row)
                  for row in zip(grid, *columns.values())]
        text = "\n".join(lines) + "\n"
        if broken == name and mode == "garbage":
            # cut off in the middle of a row, as by a full disk
            text = text[:len(text) // 2]
        output.write_text(text)

    if times:
        with open(times, "a") as stream:
            stream.write(f"end {time.monotonic()}\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
