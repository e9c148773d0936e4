#!/usr/bin/env python3
"""Plots a drawn slice's layers to a small PNG."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn bottom up: (layer, datatype), colour, opacity, name
LAYERS = [
    ((31, 0), "#c8c8c8", 0.35, "NWell"),
    ((1, 0), "#2ca02c", 0.8, "Activ"),
    ((5, 0), "#d62728", 0.8, "GatPoly"),
    ((8, 0), "#1f77b4", 0.45, "Metal1"),
    ((10, 0), "#9467bd", 0.45, "Metal2"),
    ((30, 0), "#17becf", 0.45, "Metal3"),
    ((50, 0), "#bcbd22", 0.45, "Metal4"),
    ((67, 0), "#8c564b", 0.3, "Metal5"),
    ((36, 0), "#e377c2", 0.6, "MIM"),
    ((126, 0), "#ff7f0e", 0.25, "TopMetal1"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cell = library.top_level()[0]
    figure, axes = plt.subplots(figsize=(8, 4.2), dpi=90)
    for (layer, datatype), colour, alpha, name in LAYERS:
        shapes = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, drawn by layout/pf_cmp.py ({x1 - x0:.1f} x {y1 - y0:.1f} um)", fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
