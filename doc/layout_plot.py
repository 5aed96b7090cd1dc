"""Plot of the drawn dco_core for the datasheet, from the GDS that layout/dco_core.py writes.

usage: python3 doc/layout_plot.py build/dco_core.gds doc/dco_core_layout.png
"""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELL = "dco_core"

# drawing order, bottom first: name, (layer, datatype), colour, opacity
LAYERS = [
    ("nwell", (64, 20), "#9acd32", 0.25),
    ("diff", (65, 20), "#2e8b57", 0.55),
    ("poly", (66, 20), "#d62728", 0.55),
    ("rpm", (86, 20), "#9467bd", 0.30),
    ("met1", (68, 20), "#1f77b4", 0.35),
    ("met2", (69, 20), "#e377c2", 0.35),
    ("met3", (70, 20), "#17becf", 0.35),
    ("capm", (89, 44), "#ff7f0e", 0.45),
    ("met4", (71, 20), "#8c564b", 0.30),
]
TEXT_LAYERS = {(68, 5), (69, 5), (70, 5), (71, 5)}

# pins to name and where their text sits, in points from the pin
PINS = {
    "outp": (-3, 4), "outn": (3, 4), "tail_gate": (3, 4), "vdd": (-3, -10), "vss": (3, 4),
    "trk0": (-3, 4), "trk1": (3, 4), "trk62": (3, -10), "trk63": (-3, 4),
}


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"layout_plot: no GDS at {path}")
    cells = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == CELL]
    if not cells:
        raise SystemExit(f"layout_plot: {path} has no {CELL} cell")
    return cells[0]


def extent(cell):
    """Bounding box of the flattened cell's polygons, labels left out, and its area."""
    polygons = cell.get_polygons(depth=None)
    if not polygons:
        raise SystemExit(f"layout_plot: cell {cell.name} is empty")
    points = np.concatenate([polygon.points for polygon in polygons])
    lower, upper = points.min(axis=0), points.max(axis=0)
    width, height = upper - lower
    return (tuple(lower), tuple(upper)), width * height


def source_name(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return path.name


def draw(cell, gds, png):
    (lower, upper), area = extent(cell)
    width, height = upper[0] - lower[0], upper[1] - lower[1]
    figure, axes = plt.subplots(figsize=(9, 8), dpi=110, layout="constrained")

    # layers
    handles = []
    for name, (layer, datatype), colour, alpha in LAYERS:
        polygons = cell.get_polygons(depth=None, layer=layer, datatype=datatype)
        if not polygons:
            continue
        collection = PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                    edgecolors="none", alpha=alpha, rasterized=True)
        axes.add_collection(collection)
        handles.append(Patch(facecolor=colour, alpha=alpha, label=f"{name} {layer}/{datatype}"))

    # pins
    for label in cell.get_labels(depth=None):
        if label.text in PINS and (label.layer, label.texttype) in TEXT_LAYERS:
            x, y = label.origin
            dx, dy = PINS[label.text]
            axes.plot(x, y, "k+", ms=5)
            axes.annotate(label.text, (x, y), xytext=(dx, dy), textcoords="offset points", fontsize=7,
                          ha="right" if dx < 0 else "left")

    margin = 0.03 * max(width, height)
    axes.set_xlim(lower[0] - margin, upper[0] + margin)
    axes.set_ylim(lower[1] - margin, upper[1] + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.suptitle(f"{cell.name}: {width:.2f} um x {height:.2f} um, {area:.0f} um$^2$", fontsize=10)
    axes.set_title(f"drawn from {source_name(gds)}, written by layout/dco_core.py", fontsize=8)
    figure.savefig(png)
    plt.close(figure)
    return width, height, area


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit("usage: python3 doc/layout_plot.py GDS PNG")
    gds, png = argv
    width, height, area = draw(read_cell(gds), gds, png)
    print(f"{CELL}: {width:.2f} um x {height:.2f} um = {area:.1f} um^2, plot in {png}")


if __name__ == "__main__":
    main()
