# Layout picture

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn layers, bottom first, with their colours
LAYERS = [
    ((64, 20), "nwell", "#c8e6c9"),
    ((65, 20), "diffusion", "#66bb6a"),
    ((65, 44), "tap", "#2e7d32"),
    ((66, 20), "poly", "#e53935"),
    ((67, 20), "li", "#8e24aa"),
    ((68, 20), "met1", "#1e88e5"),
    ((69, 20), "met2", "#f4a100"),
    ((70, 20), "met3", "#00897b"),
    ((89, 44), "MIM", "#6d4c41"),
    ((71, 20), "met4", "#5c6bc0"),
]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit("usage: python -m layout.plot LAYOUT.gds PICTURE.png")
    library = gdstk.read_gds(argv[0])
    top = library.top_level()
    if len(top) != 1:
        raise SystemExit(f"{argv[0]}: expected one top cell, found {len(top)}")
    cell = top[0]
    print(f"drawing {cell.name} from {argv[0]}", flush=True)

    figure, axes = plt.subplots(figsize=(7, 7), dpi=110)
    handles = []
    for (layer, datatype), name, colour in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        collection = PolyCollection([polygon.points for polygon in polygons], facecolors=colour, edgecolors="none", alpha=0.55)
        axes.add_collection(collection)
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=0.55, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(argv[1])
    print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
