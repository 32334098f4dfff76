"""Add EXTBlock over the rppd resistors of a GDS written by Magic."""
import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0), and the kit's extraction needs it
# over the salicide block and the pSD of each resistor, as its PCell draws it.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

body = region(128, 0)
cover = (region(14, 0).interacting(body) + region(28, 0).interacting(body)).merged()
top.shapes(layout.layer(111, 0)).insert(cover)
layout.write(path)
print(f"extblock: {cover.count()} shapes over {body.count()} rppd bodies in {path}")
