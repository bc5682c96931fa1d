#!/usr/bin/env python3
# =============================================================================
# plot.py     Picture of the drawn comparator cells
# =============================================================================

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# drawn bottom to top
#            layer      name     colour     alpha
LAYERS = [
    ((64, 20), "nwell", "#d9d2a6", 0.6),
    ((86, 20), "rpm",   "#f2c6de", 0.6),
    ((65, 20), "diff",  "#3a9a3a", 0.8),
    ((65, 44), "tap",   "#7a5a2a", 0.8),
    ((66, 20), "poly",  "#c02020", 0.8),
    ((67, 20), "li",    "#8050c0", 0.5),
    ((68, 20), "m1",    "#2060d0", 0.45),
    ((69, 20), "m2",    "#e08020", 0.45),
    ((70, 20), "m3",    "#20a0a0", 0.55),
    ((71, 20), "m4",    "#606060", 0.55),
]


def panel(axes, path, title):
    cell = gdstk.read_gds(path).top_level()[0]
    by_layer = {}
    for polygon in cell.get_polygons():
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    for key, _, colour, alpha in LAYERS:
        if key in by_layer:
            axes.add_collection(PolyCollection(by_layer[key], facecolors=colour, edgecolors="none", alpha=alpha))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=5, ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.1", "fc": "white", "ec": "none", "alpha": 0.8})
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_title(f"{title}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=8)
    axes.tick_params(labelsize=6)


def main():
    parser = argparse.ArgumentParser(description="Plot the comparator cells.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    figure, panels = plt.subplots(1, len(args.gds), figsize=(3.2 * len(args.gds), 7.0))
    for axes, path in zip(list(getattr(panels, "flat", [panels])), args.gds):
        panel(axes, path, path.rsplit("/", 1)[-1].removesuffix(".gds"))
    handles = [Patch(facecolor=colour, alpha=alpha, label=name) for _, name, colour, alpha in LAYERS]
    figure.legend(handles=handles, loc="lower center", ncol=len(LAYERS), fontsize=6, frameon=False)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(args.out, dpi=160)


if __name__ == "__main__":
    main()
