# Add EXTBlock over the rppd resistors
# Magic writes rppd without EXTBlock (111/0), which the kit's decks need to see the resistor.

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
salicide_block = db.Region(top.begin_shapes_rec(layout.layer(28, 0)))
extblock = psd.interacting(salicide_block).merged()
top.shapes(layout.layer(111, 0)).insert(extblock)
layout.write(path)
print(f"extblock: {extblock.count()} shapes added to {path}")
