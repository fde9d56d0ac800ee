"""Render part of a GDS to PNG with the kit's layer colours.

python3 layout/render.py build/layout/core.gds doc/core_layout.png -135,-47,132,32 1600x473
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
if len(sys.argv) > 3:
    view.zoom_box(db.DBox(*map(float, sys.argv[3].split(","))))
else:
    view.zoom_fit()
width, height = map(int, (sys.argv[4] if len(sys.argv) > 4 else "1600x160").split("x"))
view.save_image(png, width, height)
