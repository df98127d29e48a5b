# Adds EXTBlock (111/0) over every rppd body in a GDS that Magic wrote.
# Magic's IHP output leaves that layer out, and without it the kit reads the
# resistor as plain poly. The block covers the resistor's poly, heads included,
# grown by 0.18 um as the kit's own rule set draws it, and nothing else changes.
#   $PYTHON_EXE layout/extblock.py build/layout/BLOCK.gds
import sys
import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: extblock.py FILE.gds")
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.find_layer(5, 0)
res = layout.find_layer(128, 0)
if res is None:
    sys.exit(f"extblock.py: {path} holds no PolyRes (128/0), so no resistor needs EXTBlock")
top = layout.top_cell()
marks = db.Region(top.begin_shapes_rec(res))
heads = db.Region(top.begin_shapes_rec(poly)).interacting(marks) if poly is not None else db.Region()
bodies = (marks + heads).merged()
block = bodies.sized(180).merged()
# merge blocks closer than 0.31 um, as the kit's rule set does
block = block.sized(155).merged().sized(-155)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"extblock.py: {block.count()} EXTBlock shapes over {bodies.count()} resistor bodies in {path}")
