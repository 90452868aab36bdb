#!/usr/bin/env python3
"""Plot of a drawn cell, by default the core (build/gds/cuastim_core.gds), to doc/plots.

The cells are taller than wide, so they are drawn turned a quarter turn clockwise: the layout's
y runs to the right and its x downwards, both in um as drawn.
"""

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

ROOT = Path(__file__).resolve().parents[1]
TOP = "cuastim_core"
WIDTH_PX = 1000
DPI = 100

# (layer, datatype): (name, colour, opacity), drawn in this order
LAYERS = {
    (64, 20): ("n-well", "#f2e394", 1.0),
    (65, 20): ("diffusion", "#3a9d3a", 1.0),
    (65, 44): ("tap", "#1f5f1f", 1.0),
    (66, 20): ("poly", "#d62728", 1.0),
    (68, 20): ("metal 1", "#1f77b4", 0.6),
    (69, 20): ("metal 2", "#9467bd", 0.6),
    (70, 20): ("metal 3", "#ff7f0e", 0.6),
    (71, 20): ("metal 4", "#17becf", 0.5),
    (89, 44): ("MIM", "#7f7f7f", 0.5),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default=TOP)
    parser.add_argument("--gds", type=Path, help="default build/gds/CELL.gds")
    parser.add_argument("--out", default=ROOT / "doc" / "plots" / "core_layout.png", type=Path)
    args = parser.parse_args()
    top = args.cell
    gds = args.gds or ROOT / "build" / "gds" / f"{top}.gds"

    library = gdstk.read_gds(gds)
    cells = [cell for cell in library.cells if cell.name == top]
    if not cells:
        print(f"{gds} holds no cell {top}", file=sys.stderr)
        return 1
    cell = cells[0].copy(top + "_flat").flatten()
    (x_low, y_low), (x_high, y_high) = cell.bounding_box()

    # turned clockwise: horizontal is the layout's y, vertical its x, growing downwards
    width_in = WIDTH_PX / DPI
    height_in = width_in * (x_high - x_low) / (y_high - y_low) + 1.2
    figure, axes = plt.subplots(figsize=(width_in, height_in), dpi=DPI)
    handles = []
    for (layer, datatype), (name, colour, alpha) in LAYERS.items():
        shapes = [polygon.points[:, ::-1] for polygon in cell.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha,
                                           antialiased=False))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    axes.set_xlim(y_low, y_high)
    axes.set_ylim(x_high, x_low)
    axes.set_aspect("equal")
    axes.set_xlabel("y (um)")
    axes.set_ylabel("x (um)")
    axes.set_title(f"{top}, {x_high - x_low:.0f} x {y_high - y_low:.0f} um, turned a quarter turn clockwise",
                   fontsize=10)
    axes.tick_params(labelsize=8)
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=8, frameon=False)
    figure.subplots_adjust(left=0.07, right=0.98, top=0.92, bottom=0.24)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=DPI)
    print(f"{args.out}: {args.out.stat().st_size / 1000:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
