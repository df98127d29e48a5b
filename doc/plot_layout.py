"""PNG of one GDS, or a sheet of several side by side, with the kit's layer colours.

    plot_layout.py CELL.gds [CELL.gds ...] OUT.png [WIDTH]
"""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

args = sys.argv[1:]
width = 700
if args and args[-1].isdigit():
    width = int(args.pop())
if len(args) < 2 or not args[-1].endswith(".png"):
    sys.exit("usage: plot_layout.py CELL.gds [CELL.gds ...] OUT.png [WIDTH]")
sources, png = args[:-1], args[-1]
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# several blocks go on one sheet in a row, bottoms aligned, each named below
# in Metal1 text
gds = sources[0]
if len(sources) > 1:
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("sheet")
    names = sheet.layer(8, 25)
    x = 0.0
    for path in sources:
        part = db.Layout()
        part.read(path)
        cell = sheet.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        label = db.DText(part.top_cell().name, x, -6.0)
        label.size = 4.0
        top.shapes(names).insert(label)
        x += box.width() + 10.0
    handle, gds = tempfile.mkstemp(suffix=".gds")
    os.close(handle)
    sheet.write(gds)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# a small margin around the top cell, and an image of the same shape
box = view.active_cellview().cell.dbbox()
if len(sources) > 1:
    box += db.DBox(box.left, -12.0, box.right, box.bottom)
box = box.enlarged(1.0, 1.0)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
if len(sources) > 1:
    os.remove(gds)
