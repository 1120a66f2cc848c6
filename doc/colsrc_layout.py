"""Generates doc/colsrc_layout.png from the column source's GDS with KLayout's Python module.

    $PYTHON_EXE doc/colsrc_layout.py build/layout/colsrc.gds doc/colsrc_layout.png
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("apply-text-trans", "false")
view.set_config("text-color", "#000000")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# the cell's extent and a 1 um margin, at 12 pixels per um, which keeps the picture near 30 kB
box = view.active_cellview().cell.dbbox().enlarged(1, 1)
view.zoom_box(box)
scale = 12
view.save_image(png, int(box.width() * scale), int(box.height() * scale))
