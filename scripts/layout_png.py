#!/usr/bin/env python3
"""Draws a PNG of a GDS with the kit's layer colours (run with $PYTHON_EXE, which has the klayout module).

    $PYTHON_EXE scripts/layout_png.py build/layout/vco.gds doc/plots/layout_vco.png --title "..."
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
HEIGHT = 900


def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("layout_png.py: PDK_ROOT is not set, so the kit's layer colours can't be found")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise SystemExit(f"layout_png.py: no layer file at {path}")
    return path


def draw(gds, png, title):
    if not Path(gds).is_file():
        raise SystemExit(f"layout_png.py: no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_file()))
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    # the title goes into the picture as a text below the block
    if title:
        marker = layout.layer(db.LayerInfo(1000, 0, "title"))
        top.shapes(marker).insert(db.DText(title, db.DTrans(box.left, box.bottom - 0.06 * box.height())))
        view.add_missing_layers()
        view.zoom_box(box.enlarged(0.04 * box.width(), 0.12 * box.height()))
    view.save_image(str(png), WIDTH, HEIGHT)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_png.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    draw(arguments.gds, arguments.png, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
