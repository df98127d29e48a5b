# Adds EXTBlock (111/0) over every poly resistor body in a GDS that Magic wrote,
# and for a block of rhigh resistors nSD (7/0) as well. Magic's IHP output leaves
# out EXTBlock for rppd and rhigh and nSD for rhigh, and without them the kit
# reads the resistor as plain poly (or an rhigh as rppd). The block covers the
# resistor's poly, heads included, grown by 0.18 um as the kit's own rule set
# draws it. The nSD of an rhigh is a copy of the pSD that Magic drew over it,
# because the kit requires the two to be identical (Rhi.b), and nothing else changes.
#   $PYTHON_EXE layout/extblock.py build/layout/BLOCK.gds [rppd|rhigh]
import sys
import klayout.db as db

if len(sys.argv) not in (2, 3) or (len(sys.argv) == 3 and sys.argv[2] not in ("rppd", "rhigh")):
    sys.exit("usage: extblock.py FILE.gds [rppd|rhigh]")
path = sys.argv[1]
kind = sys.argv[2] if len(sys.argv) == 3 else "rppd"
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
implant = ""
if kind == "rhigh":
    psd_layer = layout.find_layer(14, 0)
    if psd_layer is None:
        sys.exit(f"extblock.py: {path} holds no pSD (14/0) over its rhigh resistors")
    psd = db.Region(top.begin_shapes_rec(psd_layer)).merged()
    covers = psd.interacting(marks)
    if not (marks - covers).is_empty():
        sys.exit(f"extblock.py: {path}: an rhigh body lies outside pSD")
    active_layer = layout.find_layer(1, 0)
    if active_layer is not None and not covers.interacting(db.Region(top.begin_shapes_rec(active_layer))).is_empty():
        sys.exit(f"extblock.py: {path}: the pSD over an rhigh reaches active area, which its nSD copy would dope too; "
                 "move the resistor further from the diffusion")
    top.shapes(layout.layer(7, 0)).insert(covers)
    implant = f" and nSD over {covers.count()}"
layout.write(path)
print(f"extblock.py: {block.count()} EXTBlock shapes over {bodies.count()} resistor bodies{implant} in {path}")
