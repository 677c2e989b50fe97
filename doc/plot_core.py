#!/usr/bin/env python3
"""Writes a small PNG of a drawn cell with the kit's layer colours."""

import argparse
import os
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="part of the cell to show, in um of the cell as drawn")
    parser.add_argument("--turn", action="store_true", help="turn a tall cell a quarter clockwise")
    args = parser.parse_args()

    # A strip is drawn along y; it is turned before the view so that the picture lies across the page.
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    window = db.DBox(*args.window) if args.window else top.dbbox()
    if args.turn:
        top.flatten(True)
        top.transform(db.DCplxTrans(1, 270, False, 0, 0))
        window = window.transformed(db.DCplxTrans(1, 270, False, 0, 0))

    with tempfile.TemporaryDirectory() as folder:
        turned = Path(folder) / "view.gds"
        layout.write(str(turned))
        view = lay.LayoutView()
        view.load_layout(str(turned))
        view.load_layer_props(str(LAYER_PROPERTIES))
        view.max_hier()
        view.zoom_box(window)
        height = max(120, round(args.width * window.height() / window.width()))
        view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
