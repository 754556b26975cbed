# ------------------------------------------------------------------------------
# plot.py
# Layer plot of the drawn core for the documents
# ------------------------------------------------------------------------------
# Writes doc/layout.png from build/gds/wesplit_core.gds, so run
# layout/wesplit_core.py first.

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                                   # noqa: E402
from matplotlib.collections import PolyCollection                 # noqa: E402
from matplotlib.patches import Patch                              # noqa: E402

SOURCE = "build/gds/wesplit_core.gds"
OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "doc/layout.png"

# name        GDS layer   colour      alpha
LAYERS = [
    ("diff",  (65, 20), "#2ca02c", 0.55),
    ("tap",   (65, 44), "#98df8a", 0.55),
    ("poly",  (66, 20), "#d62728", 0.55),
    ("rpm",   (86, 20), "#ff9896", 0.25),
    ("li",    (67, 20), "#9467bd", 0.30),
    ("met1",  (68, 20), "#1f77b4", 0.30),
    ("met2",  (69, 20), "#ff7f0e", 0.30),
    ("met3",  (70, 20), "#8c564b", 0.25),
    ("capm",  (89, 44), "#7f7f7f", 0.35),
    ("met4",  (71, 20), "#17becf", 0.25),
]

layout = db.Layout()
layout.read(SOURCE)
cell = layout.top_cell()
unit = layout.dbu

figure, axes = plt.subplots(figsize=(8.0, 5.8), dpi=100)
handles = []
for name, (number, datatype), colour, alpha in LAYERS:
    region = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
    outlines = []
    for polygon in region.each():
        points = [(point.x * unit, point.y * unit) for point in polygon.to_simple_polygon().each_point()]
        outlines.append(points)
    if not outlines:
        continue
    axes.add_collection(PolyCollection(outlines, facecolors=colour, edgecolors="none", alpha=alpha))
    handles.append(Patch(facecolor=colour, alpha=min(1.0, alpha + 0.3), label=name))

box = cell.dbbox()
axes.set_xlim(box.left - 1, box.right + 1)
axes.set_ylim(box.bottom - 1, box.top + 1)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(f"wesplit_core, {box.width():.1f} x {box.height():.1f} um")
axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
figure.tight_layout()
figure.savefig(OUTPUT, metadata={"Software": "layout/plot.py, from build/gds/wesplit_core.gds"})
print(f"{OUTPUT} written")
