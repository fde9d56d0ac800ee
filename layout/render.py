"""Render part of a GDS to PNG with the kit's layer colours.

$PYTHON_EXE layout/render.py build/layout/core.gds doc/core_layout.png -131,-46,125,10 1600x350
"""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.load_layer_props("/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if len(sys.argv) > 3:
    view.zoom_box(db.DBox(*map(float, sys.argv[3].split(","))))
else:
    view.zoom_fit()
width, height = map(int, (sys.argv[4] if len(sys.argv) > 4 else "1600x160").split("x"))
view.save_image(png, width, height)
