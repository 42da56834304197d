#!/usr/bin/env python3
"""Layout plots of the clamp core and the macro"""

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Layers drawn, bottom first: (layer, datatype), name, colour, opacity
LAYERS = [
    ((31, 0), "NWell", "#c8a2c8", 0.5),
    ((1, 0), "Activ", "#2e8b57", 0.8),
    ((5, 0), "GatPoly", "#d62728", 0.8),
    ((28, 0), "SalBlock (rppd)", "#ff9896", 0.6),
    ((8, 0), "Metal1", "#1f77b4", 0.35),
    ((10, 0), "Metal2", "#9467bd", 0.35),
    ((30, 0), "Metal3", "#8c564b", 0.3),
    ((50, 0), "Metal4", "#7f7f7f", 0.25),
    ((36, 0), "MIM", "#bcbd22", 0.5),
]

# Layers of the macro's straps over its blocks
MACRO_LAYERS = [
    ((30, 0), "Metal3", "#8c564b", 0.6),
    ((50, 0), "Metal4", "#7f7f7f", 0.5),
    ((67, 0), "Metal5", "#17becf", 0.6),
    ((126, 0), "TopMetal1", "#ff7f0e", 0.45),
    ((134, 0), "TopMetal2", "#2ca02c", 0.35),
]


def plot_macro(gds, out):
    """Floorplan: each block's outline and name, the straps drawn in the top cell, the pins."""
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    figure, axes = plt.subplots(figsize=(8.0, 8.5))
    for reference in top.references:
        (x0, y0), (x1, y1) = reference.bounding_box()
        axes.add_patch(plt.Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor="#dddddd", edgecolor="black", lw=0.8))
        axes.text((x0 + x1) / 2, (y0 + y1) / 2, reference.cell.name, ha="center", va="center", fontsize=10)
    handles = []
    for key, name, colour, alpha in MACRO_LAYERS:
        shapes = [polygon.points for polygon in top.polygons if (polygon.layer, polygon.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    for label in top.labels:
        x, y = label.origin
        axes.annotate(label.text, (x, y), fontsize=6, ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.2", "facecolor": "white", "alpha": 0.8})
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 10, x1 + 10)
    axes.set_ylim(y0 - 10, y1 + 10)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"cerap, {x1 - x0:.0f} um x {y1 - y0:.0f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"layout_plot: wrote {out}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Plot the clamp core layout")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "clamp_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "clamp_core_layout.png"))
    parser.add_argument("--macro", action="store_true", help="plot the macro's floorplan")
    args = parser.parse_args()
    if args.macro:
        plot_macro(args.gds, args.out)
        return 0

    # Read and flatten
    library = gdstk.read_gds(args.gds)
    top = library.top_level()[0]
    cell = top.copy(top.name).flatten()
    print(f"layout_plot: {args.gds}, {len(cell.polygons)} shapes", flush=True)

    # Draw the layers in order
    figure, axes = plt.subplots(figsize=(8.0, 8.5))
    handles = []
    for key, name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == key]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    # Port labels
    for label in cell.labels:
        x, y = label.origin
        axes.annotate(label.text, (x, y), fontsize=6, ha="center", va="top",
                      rotation=90 if label.text.startswith("TRIM") else 0,
                      bbox={"boxstyle": "round,pad=0.2", "facecolor": "white", "alpha": 0.8})

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 5, x1 + 5)
    axes.set_ylim(y0 - 5, y1 + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"clamp_core, {x1 - x0:.0f} um x {y1 - y0:.0f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(f"layout_plot: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
