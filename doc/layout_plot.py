#!/usr/bin/env python3
"""Plot of the drawn sampler pair from its GDS: python3 doc/layout_plot.py build/gds doc/sampler_layout.png"""
import sys
from pathlib import Path

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order, bottom first: (layer, datatype), colour, opacity
LAYERS = [((64, 20), "#c8e6c9", 0.5), ((75, 20), "#fff59d", 0.3), ((65, 20), "#66bb6a", 0.8),
          ((65, 44), "#8d6e63", 0.8), ((66, 20), "#e53935", 0.8), ((86, 20), "#ff8a65", 0.3),
          ((67, 20), "#90a4ae", 0.6), ((68, 20), "#42a5f5", 0.45), ((69, 20), "#ab47bc", 0.45),
          ((70, 20), "#26c6da", 0.45), ((89, 44), "#ffca28", 0.6), ((71, 20), "#5c6bc0", 0.35)]


def draw(axis, cell, title):
    polygons = cell.get_polygons()
    for (layer, datatype), colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in cell.get_labels(depth=0):
        axis.annotate(label.text, label.origin, fontsize=5, ha="center", va="bottom")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axis.set_xlim(x0 - 1, x1 + 1)
    axis.set_ylim(y0 - 1, y1 + 1)
    axis.set_aspect("equal")
    axis.set_title(f"{title}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=8)
    axis.tick_params(labelsize=6)


def main():
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    cells = []
    for name in ("sspd", "ss_pump"):
        lib = gdstk.read_gds(str(folder / f"{name}.gds"))
        top = next(c for c in lib.top_level() if c.name == name)
        cells.append((top, name))
    figure, axes = plt.subplots(1, 2, figsize=(11, 6), gridspec_kw={"width_ratios": [1, 1.6]})
    for axis, (cell, name) in zip(axes, cells):
        draw(axis, cell, name)
    figure.suptitle("Sampler pair, drawn by layout/sampler.py (GDS layers: well, diffusion, poly, li, met1 to met4)",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=150)


if __name__ == "__main__":
    main()
