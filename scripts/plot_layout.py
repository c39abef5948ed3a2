"""Core layout plot"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# Drawing order and colours by (layer, datatype)
STYLE = [
    ((31, 0), "NWell", "#e8e0b0"),
    ((1, 0), "Activ", "#3c9d3c"),
    ((14, 0), "pSD", "#d9a0a0"),
    ((5, 0), "GatPoly", "#c03020"),
    ((8, 0), "Metal1", "#3050c0"),
    ((10, 0), "Metal2", "#909090"),
    ((30, 0), "Metal3", "#c08030"),
    ((50, 0), "Metal4", "#8040a0"),
]


def row_window(cell, x_range):
    """Window from below the row up to the top of its well, the widest NWell shape"""
    wells = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (31, 0)]
    (_, _), (_, top) = max(wells, key=lambda box: box[1][0] - box[0][0])
    return x_range, (-1.0, top + 1.0)


def main(gds, png, x_range=None):
    print(f"plot: reading {gds}")
    cell = gdstk.read_gds(gds).top_level()[0]
    window = row_window(cell, x_range) if x_range else None
    figure, axes = plt.subplots(2 if window else 1, 1, figsize=(12, 9 if window else 5))
    axes = list(axes) if window else [axes]

    # Whole core, then a window on the left end of the row
    for axis, limits in zip(axes, [None, window]):
        for key, name, colour in STYLE:
            polygons = [p.points for p in cell.polygons if (p.layer, p.datatype) == key]
            alpha = 0.35 if key in ((31, 0), (14, 0)) else 0.6
            axis.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
        (x0, y0), (x1, y1) = cell.bounding_box()
        if limits:
            (x0, x1), (y0, y1) = limits
        axis.set_xlim(x0, x1)
        axis.set_ylim(y0, y1)
        axis.set_aspect("equal")
        axis.set_xlabel("x (um)")
        axis.set_ylabel("y (um)")
    axes[0].legend(loc="upper right", fontsize=7, ncol=4)
    axes[0].set_title("Ring core: 64 stages in folded order, trim units, level taps and TSPC in the bands")
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    print(f"plot: wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], (-6.0, 36.0))
