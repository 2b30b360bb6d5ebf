"""Add the EXTBlock (111/0) that Magic leaves off rppd: the body (PolyRes) and its poly heads, grown by 0.18 um."""
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly.interacting(marker) + marker).merged().sized(int(0.18 / layout.dbu))
top.shapes(layout.layer(111, 0)).insert(block.merged())
layout.write(sys.argv[1])
