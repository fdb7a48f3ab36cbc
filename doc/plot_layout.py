"""Makes doc/ramp_core_layout.png, a plot of the drawn ramp core, from build/gds/ramp_core.gds."""

import argparse
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# drawn bottom to top: layer, colour, opacity
LAYERS = [
    ((64, 20), "#d9d2a0", 0.5, "nwell"),
    ((65, 20), "#2e8b3a", 0.8, "diffusion"),
    ((65, 44), "#8fbf5a", 0.8, "tap"),
    ((66, 20), "#c0392b", 0.7, "poly"),
    ((86, 20), "#f0b0c0", 0.3, None),
    ((67, 20), "#7d5ba6", 0.35, None),
    ((68, 20), "#3b6fb6", 0.35, "metal 1"),
    ((69, 20), "#e08a1e", 0.35, "metal 2"),
    ((70, 20), "#5fb3b3", 0.3, "metal 3"),
    ((89, 44), "#555555", 0.5, "MIM"),
    ((71, 20), "#b5478d", 0.35, "metal 4"),
    ((72, 20), "#222222", 0.3, "metal 5"),
]


def polygons(cell, layer):
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()
    return [[(point.x / 1000, point.y / 1000) for point in polygon.each_point_hull()] for polygon in region.each()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/gds/ramp_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/ramp_core_layout.png"))
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell("ramp_core")
    box = cell.dbbox()

    figure, axes = plt.subplots(figsize=(10, 10 * box.height() / box.width() + 0.6))
    for layer, colour, alpha, name in LAYERS:
        shapes = polygons(cell, layer)
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for number in (68, 69, 70, 71):
        for shape in cell.shapes(layout.layer(number, 5)).each():
            if shape.is_text():
                axes.annotate(shape.text_string, (shape.text_pos.x / 1000, shape.text_pos.y / 1000), fontsize=6)
    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"ramp core, {box.width():.1f} x {box.height():.1f} um (drawn layout, {Path(args.gds).name})", fontsize=9)
    handles = [handle for handle in axes.collections if not handle.get_label().startswith("_")]
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)


if __name__ == "__main__":
    main()
