# ===========================================================================
# mark_resistors.py: rppd marking layers added to a Magic GDS
# ===========================================================================
# Magic writes rppd without EXTBlock (111/0), without which the kit's LVS
# sees no resistor, and in the second GDS of a session also without pSD, which
# is put back as the kit's generator draws it, 0.18 um around the poly.
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
block = layout.layer(111, 0)
implant = layout.layer(14, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        body = cell.bbox_per_layer(poly)
        cell.shapes(block).insert(body.enlarged(int(0.2 / layout.dbu)))
        if cell.shapes(implant).is_empty():
            cell.shapes(implant).insert(body.enlarged(int(0.18 / layout.dbu)))
layout.write(sys.argv[1])
