"""Add EXTBlock (111/0) over every rppd of a GDS that Magic wrote, in place.

Magic marks each resistor body with HEATRES (52/0) but leaves EXTBlock out. The block covers
the whole resistor poly, heads included, by 0.18 um, as the kit's PCell draws it.

python3 layout/extblock.py build/layout/core.gds
"""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))).merged()
bodies = db.Region(top.begin_shapes_rec(layout.layer(52, 0)))
step = int(round(0.18 / layout.dbu))
block = (poly.interacting(bodies) + bodies).merged().sized(step)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"{path}: EXTBlock over {block.count()} resistors")
