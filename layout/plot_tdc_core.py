import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# Draws doc/plots/tdc_core_layout.png from the GDS that layout/tdc_core.py writes.
# The PNG is generated; rerun this script after the layout changes.

LAYERS = [
    ("nwell", (64, 20), "#f2e6c9"),
    ("rpm", (86, 20), "#f7dede"),
    ("diff", (65, 20), "#6fbf73"),
    ("tap", (65, 44), "#2e7d32"),
    ("poly", (66, 20), "#d9534f"),
    ("m1", (68, 20), "#4a78c2"),
    ("m2", (69, 20), "#9b59b6"),
    ("m3", (70, 20), "#16a085"),
]


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tdc_core.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/tdc_core_layout.png"
    cell = gdstk.read_gds(source).top_level()[0]
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(10, 4.2), dpi=110)
    for name, key, colour in LAYERS:
        alpha = 0.35 if name in ("m1", "m2", "m3") else 0.8
        axes.add_collection(PolyCollection(shapes.get(key, []), facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("tdc_core: tap buffers (top), strings, legs, switches and line (bottom)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
