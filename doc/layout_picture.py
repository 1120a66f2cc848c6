"""Generates the layout pictures in doc/ from the built GDS with KLayout's Python module.

    $PYTHON_EXE doc/layout_picture.py build/layout/CELL.gds doc/CELL_layout.png MARGIN_UM PIXELS_PER_UM

The committed pictures were made with pixel 0.2 160, colamp 1 6 and colsrc 1 12, which keep each under 80 kB.
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
margin, scale = float(sys.argv[3]), float(sys.argv[4])

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("apply-text-trans", "false")
view.set_config("text-color", "#000000")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

box = view.active_cellview().cell.dbbox().enlarged(margin, margin)
view.zoom_box(box)
view.save_image(png, int(box.width() * scale), int(box.height() * scale))
