"""PNG of a GDS with the kit's layer colours, drawn without a display."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 700
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# a small margin around the top cell, and an image of the same shape
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
