#!/usr/bin/env python3
"""Writes doc/layout/CELL.png, a picture of each drawn cell's GDS, with the kit's layer colours.

Generator of the committed PNGs in doc/layout/; run after `make layout`.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def picture(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main(cells):
    if not cells:
        print("usage: layout_png.py CELL ...")
        return 1
    if not LAYER_PROPERTIES.is_file():
        print(f"error: {LAYER_PROPERTIES} is missing")
        return 1
    for cell in cells:
        gds = Path("build/gds") / f"{cell}.gds"
        if not gds.is_file():
            print(f"error: {gds} is missing; run make layout first")
            return 1
        picture(gds, Path("doc/layout") / f"{cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
