# ==============================================================================
# extblock.py -- EXTBlock over the rppd resistors of a GDS
# ==============================================================================

# Magic leaves EXTBlock (111/0) out of its GDS. It is drawn over the whole poly
# of each resistor, heads included, grown by 0.18 um, and closed across gaps
# under 0.31 um (EXTB.b) as Magic's own output rule would.

import sys

import klayout.db as db

path, top = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
cell = layout.cell(top)

body = db.Region(cell.begin_shapes_rec(layout.layer(128, 0)))
poly = db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
block = (poly.interacting(body) + body).merged().sized(180).sized(155).sized(-155)
cell.shapes(layout.layer(111, 0)).insert(block.merged())

layout.write(path)
