import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0): add it over the pSD (14/0) that
# surrounds each PolyRes (128/0) marker.
gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
polyres = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = psd.interacting(polyres).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)
print(f"{gds}: EXTBlock over {block.count()} rppd pSD regions")
