#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_array.py  datasheet plot of the drawn CDAC array
# ----------------------------------------------------------------------------
"""Draws the array from its GDS: the whole cell, and the bus corner at the centre line."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402

# drawing order, bottom up
LAYERS = (
    ((68, 20), "met1 buses and tap ring", "#7b3294", 0.9),
    ((69, 20), "met2 bottom-plate tracks", "#1b9e77", 0.9),
    ((70, 20), "met3 bottom plates", "#a6bddb", 0.8),
    ((89, 44), "capm top plates", "#e6550d", 0.9),
    ((71, 20), "met4 top-plate straps", "#444444", 0.45),
)
DETAIL = (82.0, 37.0, 108.0, 54.0)      # um, the bus side at the centre line


def polygons(path):
    cell = gdstk.read_gds(path).top_level()[0]
    found = {layer: [] for layer, *_ in LAYERS}
    for polygon in cell.polygons:
        key = (polygon.layer, polygon.datatype)
        if key in found:
            found[key].append(polygon.points)
    return cell, found


def draw(axes, found, linewidth):
    for layer, _, colour, alpha in LAYERS:
        axes.add_collection(PolyCollection(found[layer], facecolors=colour, edgecolors="none",
                                           alpha=alpha, linewidths=linewidth))
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")


def main(gds, png):
    cell, found = polygons(gds)
    (left, bottom), (right, top) = cell.bounding_box()
    figure, (whole, detail) = plt.subplots(1, 2, figsize=(9.0, 4.6), gridspec_kw={"width_ratios": [1.25, 1]})

    draw(whole, found, 0)
    whole.set_xlim(left - 2, right + 2)
    whole.set_ylim(bottom - 2, top + 2)
    whole.set_ylabel("y (um)")
    whole.set_title(f"arolla_cdac_array, {right - left:.0f} x {top - bottom:.0f} um", fontsize=10)
    x0, y0, x1, y1 = DETAIL
    whole.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, edgecolor="black", linewidth=0.8))

    draw(detail, found, 0)
    detail.set_xlim(x0, x1)
    detail.set_ylim(y0, y1)
    detail.set_title("P and N halves at the centre line, bus side", fontsize=10)
    figure.legend(handles=[Patch(facecolor=colour, alpha=alpha, label=name) for _, name, colour, alpha in LAYERS],
                  loc="lower center", ncol=len(LAYERS), fontsize=7, frameon=False)

    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(png, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_array.py ARRAY.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
