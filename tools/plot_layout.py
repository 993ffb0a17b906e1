#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_layout.py  layer picture of a drawn block
# ------------------------------------------------------------------
"""Draw the main layers of a GDS top cell, flattened, for the documentation.

Usage: python3 tools/plot_layout.py LAYOUT.gds OUT.png
"""
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# bottom to top
LAYERS = [
    # name        layer  type  colour      alpha
    ("n-well",    64,    20,   "#e6d8ad",  0.40),
    ("diffusion", 65,    20,   "#2e8b57",  0.55),
    ("tap",       65,    44,   "#8fbc8f",  0.55),
    ("poly",      66,    20,   "#d62728",  0.55),
    ("poly res",  86,    20,   "#ff9896",  0.25),
    ("li",        67,    20,   "#9467bd",  0.30),
    ("metal1",    68,    20,   "#1f77b4",  0.45),
    ("metal2",    69,    20,   "#ff7f0e",  0.55),
    ("metal3",    70,    20,   "#7f7f7f",  0.55),
    ("mim",       89,    44,   "#17becf",  0.35),
    ("metal4",    71,    20,   "#bcbd22",  0.30),
]


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    top = gdstk.read_gds(source).top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()

    figure, axis = plt.subplots(figsize=(8, 8 * (y1 - y0) / (x1 - x0) + 1.0), dpi=90)
    handles = []
    for name, layer, datatype, colour, alpha in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axis.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour, edgecolors="none",
                                           alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    axis.set_xlim(x0, x1)
    axis.set_ylim(y0, y1)
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    axis.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    figure.legend(handles=handles, fontsize=7, loc="lower center", ncol=6, frameon=False)
    figure.tight_layout(rect=(0, 0.09 * 8 / figure.get_figheight(), 1, 1))
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    main()
