#!/usr/bin/env python3
"""Writes docs/ridge_array16.png: the left end of the drawn array (the edge dummy and units 0 and 1),
rendered by KLayout with the kit's layer colours from the GDS that layout/ridge_array16.py draws.

    python3 layout/ridge_array16_png.py [build/layout/ridge_array16.gds] [docs/ridge_array16.png]
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds="build/layout/ridge_array16.gds", png="docs/ridge_array16.png"):
    if not Path(gds).is_file():
        sys.exit(f"ridge_array16_png: {gds} is missing; run make layout first")
    if not LYP.is_file():
        sys.exit(f"ridge_array16_png: the kit's layer properties {LYP} are missing (PDK_ROOT)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    pitch = box.width() / 18
    view.zoom_box(db.DBox(box.left - 0.3, box.bottom - 0.3, box.left + 3 * pitch + 0.3, box.top + 0.3))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(png, 1200, 360)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:])
