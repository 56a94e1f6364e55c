"""Small PNG plots for the documents: each drawn block's layout from its GDS."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

from lna import kit  # noqa: E402

GDS = kit.ROOT / "build" / "gds"
DOC = kit.ROOT / "doc"
BLOCKS = ("lna_stage", "lna_bank_lo", "lna_bank_hi", "lna_buffer", "lna_bias", "lna_decap")

# drawing order and colour of the layers worth seeing, (layer, datatype)
LAYERS = [
    ((1, 0), "Activ", "#3cb371"),
    ((5, 0), "GatPoly", "#d62728"),
    ((8, 0), "Metal1", "#1f77b4"),
    ((10, 0), "Metal2", "#9467bd"),
    ((30, 0), "Metal3", "#8c564b"),
    ((50, 0), "Metal4", "#e377c2"),
    ((67, 0), "Metal5", "#bcbd22"),
    ((36, 0), "MIM", "#17becf"),
    ((126, 0), "TopMetal1", "#ff7f0e"),
    ((134, 0), "TopMetal2", "#7f7f7f"),
]


def layout(block):
    library = gdstk.read_gds(str(GDS / f"{block}.gds"))
    top = library.top_level()
    if len(top) != 1:
        raise ValueError(f"{block}.gds has {len(top)} top cells")
    cell = top[0].copy(block + "_flat").flatten()
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(5, 5 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    for (layer, datatype), name, colour in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{block}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    figure.tight_layout()
    path = DOC / f"layout_{block}.png"
    figure.savefig(path)
    plt.close(figure)
    return path


def main(argv=None):
    for block in argv or BLOCKS:
        print(f"wrote {layout(block).relative_to(kit.ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
