"""Generates doc/layout_CELL.png for each drawn block from build/gds.

Run with $PYTHON_EXE after `make gds`: `$PYTHON_EXE layout/plot.py`.
"""

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# drawn layers worth seeing at this scale; the rest are markers
SHOWN = {(1, 0), (5, 0), (31, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (7, 21), (33, 0)}


def plot(cell, width):
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build" / "gds" / f"{cell}.gds"), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(ROOT / "doc" / f"layout_{cell}.png"), width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    plot("divider", 900)
    plot("bandgap", 1400)
    plot("comparator", 900)
    plot("ibias", 1100)
