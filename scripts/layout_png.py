#!/usr/bin/env python3
"""Renders a GDS to a small PNG with the kit's KLayout layer colours, for the datasheet.

  $PYTHON_EXE scripts/layout_png.py build/layout/sar5_core.gds doc/sar5_core.png [WIDTH]

Needs the klayout Python module ($PYTHON_EXE has it) and the kit's layer properties
($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp). Draws the top cell, all levels,
on a white background; WIDTH in pixels (default 900), the height follows the cell's aspect.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    gds, png = argv[0], argv[1]
    width = int(argv[2]) if len(argv) == 3 else 900
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                       "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds}: no such file")
    if not os.path.isfile(lyp):
        sys.exit(f"layout_png: {lyp}: no such file")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(100, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"layout_png: {png} {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
