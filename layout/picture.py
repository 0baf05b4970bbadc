"""Layout picture from a GDS file."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Layers drawn, bottom first: name, (layer, datatype), colour
LAYERS = [
    ("NWell", (31, 0), "#d9c8a0"),
    ("Activ", (1, 0), "#3fa34d"),
    ("rppd", (128, 0), "#b07cc6"),
    ("GatPoly", (5, 0), "#d64541"),
    ("Metal1", (8, 0), "#3b6fb6"),
    ("Metal2", (10, 0), "#e0a526"),
    ("Metal3", (30, 0), "#2bb3a6"),
    ("MIM", (36, 0), "#9aa5b1"),
    ("TopMetal1", (126, 0), "#c9b37e"),
]


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG picture of a layout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=float, default=8.0, help="picture width in inches")
    args = parser.parse_args()

    # Flatten the top cell
    top = gdstk.read_gds(args.gds).top_level()[0]
    cell = top.copy("picture").flatten()
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"picture: {top.name} from {args.gds}, {x1 - x0:.1f} x {y1 - y0:.1f} um", flush=True)

    # Fill each layer with some transparency
    height = args.width * (y1 - y0) / (x1 - x0)
    figure, axes = plt.subplots(figsize=(args.width, height + 0.4))
    for name, (layer, datatype), colour in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55, label=name))

    # Name the ports, lifting a name that would cover its neighbour
    placed = []
    for label in sorted(top.labels, key=lambda label: (label.origin[1], label.origin[0])):
        x, y = label.origin
        lift = 9 * sum(1 for px, py in placed if abs(px - x) < 5 and abs(py - y) < 3)
        axes.annotate(label.text, (x, y), xytext=(-4, lift), textcoords="offset points",
                      fontsize=7, ha="right", va="center", weight="bold")
        placed.append((x, y))

    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png, dpi=150)
    print(f"picture: wrote {args.png}", flush=True)


if __name__ == "__main__":
    main()
