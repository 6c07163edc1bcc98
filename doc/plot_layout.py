# ----------------------------------------------------------------------------
# plot_layout.py  Picture of the drawn calcomp for the datasheet
# ----------------------------------------------------------------------------
#
# Generates doc/calcomp_layout.png from the GDS that layout/calcomp.py writes:
#
#     python3 doc/plot_layout.py build/gds/calcomp.gds --out doc/calcomp_layout.png

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Drawn bottom to top: (layer, datatype), name, colour, opacity
LAYERS = [
    ((64, 20), "nwell", "#c8c8c8", 0.35),
    ((65, 20), "diff", "#3c9a3c", 0.6),
    ((65, 44), "tap", "#1f5f1f", 0.6),
    ((66, 20), "poly", "#d03030", 0.7),
    ((67, 20), "li1", "#7a4fbf", 0.35),
    ((68, 20), "met1", "#2f6fd0", 0.35),
    ((69, 20), "met2", "#d09a2f", 0.35),
    ((70, 20), "met3", "#30a0a0", 0.15),
    ((89, 44), "capm", "#a05a2c", 0.35),
    ((71, 20), "met4", "#606060", 0.15),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Picture of the drawn calcomp for the datasheet.")
    parser.add_argument("gds", help="GDS of the cell")
    parser.add_argument("--cell", default="calcomp")
    parser.add_argument("--out", default="doc/calcomp_layout.png")
    args = parser.parse_args(argv)

    library = gdstk.read_gds(args.gds)
    cells = {cell.name: cell for cell in library.cells}
    if args.cell not in cells:
        raise SystemExit(f"{args.gds} has no cell {args.cell}")
    cell = cells[args.cell]
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()

    width = 12.0
    figure, axis = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 1.6))
    handles = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if not shapes:
            continue
        axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=max(alpha, 0.4), label=name))
    axis.set_xlim(x0, x1)
    axis.set_ylim(y0, y1)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{args.cell}, {x1 - x0:.1f} um by {y1 - y0:.1f} um")
    axis.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.45), ncol=len(handles),
                fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)


if __name__ == "__main__":
    main()
