# Generator of doc/layout_*.png: plots of the drawn core, a strip and the group from build/gds (layout/plot_core.py)

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

CELLS = ["raikol_bias", "raikol_sink", "raikol_sh", "raikol_buffers"]
# layer: name, colour, opacity, from the bottom up
LAYERS = {
    (64, 20): ("nwell", "#c8c8a0", 0.35),
    (75, 20): ("thick oxide", "#e0c0e0", 0.35),
    (65, 20): ("diffusion", "#40a040", 0.8),
    (65, 44): ("tap", "#a07040", 0.8),
    (66, 20): ("poly", "#d03030", 0.8),
    (67, 20): ("li", "#8060c0", 0.5),
    (68, 20): ("met1", "#3060d0", 0.45),
    (69, 20): ("met2", "#d08030", 0.4),
    (70, 20): ("met3", "#60b0b0", 0.3),
    (89, 44): ("MIM", "#404040", 0.35),
    (71, 20): ("met4", "#c040a0", 0.45),
    (72, 20): ("met5", "#806030", 0.5),
}


def plot(gds, png, cell_name=None):
    """Plots the file's top cell, or a cell inside it with its leaves' labels."""
    library = gdstk.read_gds(gds)
    cell = next(one for one in library.cells if one.name == cell_name) if cell_name else library.top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    aspect = (y1 - y0) / (x1 - x0)
    # a leaf of the strip is tall and narrow: give it the page's height
    size = (6.4, 5.2) if aspect < 1.2 else (4.0, min(9.0, 1.4 + 2.6 * aspect))
    figure, axes = plt.subplots(figsize=size, dpi=90)
    for (layer, datatype), (name, colour, alpha) in LAYERS.items():
        shapes = [p.points for p in cell.get_polygons(layer=layer, datatype=datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for label in cell.get_labels(depth=None if cell_name else 0):
        axes.annotate(label.text, label.origin, fontsize=6, ha="center", va="center",
                      bbox=dict(boxstyle="round,pad=0.15", fc="white", ec="none", alpha=0.8))
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(source="build/gds", target="doc"):
    for name in CELLS:
        plot(Path(source) / f"{name}.gds", Path(target) / f"layout_{name}.png")
    plot(Path(source) / "raikol_group.gds", Path(target) / "layout_strip.png", "raikol_strip")
    plot(Path(source) / "raikol_group.gds", Path(target) / "layout_raikol_group.png")


if __name__ == "__main__":
    main(*sys.argv[1:])
