#!/usr/bin/env python3
# Core layout plot

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# kit layers drawn, bottom to top
LAYERS = [
    ("nwell", (64, 20), "#c8e6c9"),
    ("diff", (65, 20), "#81c784"),
    ("poly", (66, 20), "#e57373"),
    ("li1", (67, 20), "#9575cd"),
    ("met1", (68, 20), "#64b5f6"),
    ("met2", (69, 20), "#f06292"),
    ("met3", (70, 20), "#ffb74d"),
    ("capm", (89, 44), "#a1887f"),
    ("met4", (71, 20), "#4db6ac"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the core's top cell from its GDS")
    parser.add_argument("--gds", default="build/gds/demod.gds")
    parser.add_argument("--cell", default="demod")
    parser.add_argument("--out", default="doc/core_layout.png")
    options = parser.parse_args(argv)

    # Read and flatten the top cell
    path = Path(options.gds)
    if not path.is_file():
        print(f"plot: {path} is missing; run make gds first", file=sys.stderr)
        return 1
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if options.cell not in cells:
        print(f"plot: {path} holds no cell {options.cell}", file=sys.stderr)
        return 1
    top = cells[options.cell].copy(options.cell + "_flat").flatten()
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"plot: {options.cell} is {x1 - x0:.2f} x {y1 - y0:.2f} um")

    # Draw each layer in turn
    figure, axes = plt.subplots(figsize=(6, 6.4), dpi=110)
    for name, (layer, datatype), colour in LAYERS:
        shapes = [polygon.points for polygon in top.polygons if polygon.layer == layer and polygon.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"lobias-demod core, {x1 - x0:.2f} x {y1 - y0:.2f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(options.out)
    print(f"plot: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
