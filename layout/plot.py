#!/usr/bin/env python3
# Layout plot of a drawn cell
"""Draws a GDS cell's main layers to a PNG.

    python3 layout/plot.py build/layout/quad.gds doc/plots/quad_layout.png
"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# (layer, datatype): name, colour, opacity, from the bottom up
LAYERS = [
    ((64, 20), "nwell", "#c8c8ff", 0.35),
    ((65, 20), "diff", "#2e9e3e", 0.75),
    ((65, 44), "tap", "#7b5a2a", 0.75),
    ((66, 20), "poly", "#d43d3d", 0.75),
    ((67, 20), "li1", "#6a3fa0", 0.45),
    ((68, 20), "met1", "#2f6fd0", 0.40),
    ((69, 20), "met2", "#d08a2f", 0.45),
]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py GDS PNG")
    source, target = sys.argv[1:]
    library = gdstk.read_gds(source)
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"plot: {source} has {len(tops)} top cells")
    cell = tops[0]
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()

    # the whole cell above, the left output chain's end and flop 1 below
    width = x1 - x0
    views = [(x0, x1), (x0 + 0.16 * width, x0 + 0.34 * width)]
    figure, panels = plt.subplots(2, 1, figsize=(12, 7), dpi=100,
                                  gridspec_kw={"height_ratios": [1, 2.2]})
    for axes, (left, right) in zip(panels, views):
        # each layer over the last
        for (layer, datatype), name, colour, alpha in LAYERS:
            shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
            if not shapes:
                raise SystemExit(f"plot: no {name} in {source}")
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))

        # port labels
        for label in cell.labels:
            if label.layer in (68, 69) and left <= label.origin[0] <= right:
                axes.annotate(label.text, label.origin, fontsize=8, ha="center", va="center",
                              bbox=dict(boxstyle="round,pad=0.15", fc="white", ec="none",
                                        alpha=0.8))
        axes.set_xlim(left, right)
        axes.set_ylim(y0, y1)
        axes.set_aspect("equal")
        axes.set_ylabel("y (um)")
    panels[1].set_xlabel("x (um)")
    panels[0].set_title(f"{cell.name}: {width:.1f} um x {y1 - y0:.1f} um, nfets below the channel "
                        "and pfets above; below, CLK_I's chain and flop 1 (layout/plot.py)",
                        fontsize=9)
    panels[1].legend(loc="upper center", bbox_to_anchor=(0.5, -0.18), ncol=len(LAYERS),
                     fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: {cell.name} -> {target}")


if __name__ == "__main__":
    main()
