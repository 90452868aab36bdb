#!/usr/bin/env python3
"""gm/ID tables of the 5 V SKY130 devices, simulated with ngspice, and a sizing lookup."""

import argparse
import csv
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": 27, "ss": 0, "ff": 70}
WIDTH = 10.0
DRAIN_VOLTAGES = (1.0, 2.0)
COLUMNS = ("L", "vds", "vgs", "id", "gm", "gds", "gm_id", "id_w", "cgg", "vth")

# polarity, lengths (um), gate sweep start, stop (V)
# the native device has no model bin below L = 0.9 um
DEVICES = {
    "nfet_g5v0d10v5": (1, (0.5, 1, 2, 4, 8, 16), 0.0, 5.5),
    "pfet_g5v0d10v5": (-1, (0.5, 1, 2, 4, 8, 16), 0.0, 5.5),
    "nfet_05v0_nvt": (1, (0.9, 2, 4, 8, 16), -0.6, 5.0),
}
STEP = 0.01
QUANTITIES = ("id", "gm", "gds", "cgg", "vth")


def deck(device, corner):
    polarity, lengths, start, stop = DEVICES[device]
    area, perimeter = WIDTH * 0.29, 2 * (WIDTH + 0.29)
    lines = [f"* gm/ID {device} {corner}",
             f".lib {LIBRARY} {corner}",
             f".temp {CORNERS[corner]}",
             "vg g 0 0"]
    saves, names = [], []
    for j, vds in enumerate(DRAIN_VOLTAGES):
        lines.append(f"vd{j} d{j} 0 {polarity * vds}")
        for k, length in enumerate(lengths):
            name = f"x{j}_{k}"
            lines.append(f"{name} d{j} g 0 0 sky130_fd_pr__{device} W={WIDTH} L={length} nf=1 "
                         f"ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}")
            inner = f"@m.{name}.msky130_fd_pr__{device}"
            saves += [f"{inner}[{q}]" for q in QUANTITIES]
            names.append((length, vds))
    sweep = f"dc vg {polarity * start} {polarity * stop} {polarity * STEP}"
    lines += [".save " + " ".join(saves),
              ".control", "set wr_singlescale", sweep,
              "wrdata table.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def simulate(device, corner, work):
    folder = work / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    text, names = deck(device, corner)
    (folder / "deck.sp").write_text(text)
    output = folder / "table.txt"
    output.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"ngspice failed for {device} {corner}, see {folder / 'deck.log'}")
    data = np.loadtxt(output, ndmin=2)
    polarity = DEVICES[device][0]
    rows = []
    for index, (length, vds) in enumerate(names):
        block = data[:, 1 + index * len(QUANTITIES):1 + (index + 1) * len(QUANTITIES)]
        for vgs, values in zip(polarity * data[:, 0], block):
            drain, gm, gds, cgg, vth = np.abs(values)
            if drain <= 0 or not np.all(np.isfinite(values)):
                continue
            rows.append((length, vds, round(vgs, 4), drain, gm, gds, gm / drain, drain / WIDTH, cgg, vth))
    if not rows:
        raise RuntimeError(f"empty table for {device} {corner}")
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows([f"{value:.6g}" for value in row] for row in rows)


def load(path):
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0:
        raise ValueError(f"{path} is empty")
    return data


def size(path, gm_id, current, length, vds=1.0):
    """Width (um) and V_GS for a gm/ID (1/V), drain current (A) and L (um) from one table."""
    data = load(path)
    rows = data[(np.isclose(data["L"], length)) & (np.isclose(data["vds"], vds))]
    if rows.size == 0:
        raise ValueError(f"no rows for L = {length} um, vds = {vds} V in {path}")
    # keep the branch above the gm/ID peak, where gm/ID falls as V_GS rises
    rows = rows[np.argmax(rows["gm_id"]):]
    order = np.argsort(rows["gm_id"])
    density = np.interp(gm_id, rows["gm_id"][order], rows["id_w"][order])
    vgs = np.interp(gm_id, rows["gm_id"][order], rows["vgs"][order])
    return current / density, vgs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", type=Path)
    parser.add_argument("--jobs", default=2, type=int)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="gmid_"))
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    failed = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(simulate, *job, work) for job in jobs}
        for (device, corner), future in futures.items():
            try:
                rows = future.result()
            except (RuntimeError, ValueError) as error:
                print(error, file=sys.stderr)
                failed += 1
                continue
            path = args.out / f"{device}_{corner}.csv"
            write_table(path, rows)
            print(f"{path}: {len(rows)} rows")
    if failed:
        print(f"{failed} runs failed, decks kept in {work}", file=sys.stderr)
        return 1
    shutil.rmtree(work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
