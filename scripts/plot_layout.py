"""Plots a drawn cell from its GDS, flattened, one colour a layer."""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYERS DRAWN, BOTTOM UP
LAYERS = [
    ((64, 20), "nwell", "#e8e0c0"),
    ((65, 20), "diff", "#3a9a3a"),
    ((65, 44), "tap", "#2a6a8a"),
    ((66, 20), "poly", "#c03030"),
    ((67, 20), "li1", "#9060c0"),
    ((68, 20), "met1", "#3060d0"),
    ((69, 20), "met2", "#d08020"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="rdecoder")
    parser.add_argument("--title", required=True, help="names the run that drew the GDS")
    arguments = parser.parse_args(argv)

    library = gdstk.read_gds(arguments.gds)
    cells = {cell.name: cell for cell in library.cells}
    if arguments.cell not in cells:
        print(f"plot_layout: no cell {arguments.cell} in {arguments.gds}", file=sys.stderr)
        return 1
    cell = cells[arguments.cell].copy(arguments.cell + "_flat").flatten()

    figure, axes = plt.subplots(figsize=(6, 8), dpi=110)
    drawn = 0
    for (layer, datatype), name, colour in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        drawn += len(shapes)
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55, label=name))
    if not drawn:
        print(f"plot_layout: {arguments.cell} has none of the plotted layers", file=sys.stderr)
        return 1
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(arguments.title, fontsize=8)
    axes.legend(loc="upper left", fontsize=7, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
