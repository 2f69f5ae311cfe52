"""Draw a GDS to a small PNG with the kit's layer colours.

usage: layout_png.py LAYOUT.gds OUTPUT.png [HEIGHT_PX]"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) < 3:
    sys.exit(__doc__)
gds, png = sys.argv[1], sys.argv[2]
height = int(sys.argv[3]) if len(sys.argv) > 3 else 900
layer_colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                             "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds)
view.load_layer_props(layer_colours)
view.max_hier()

# the picture keeps the cell's aspect ratio with a small margin
box = view.cellview(index).layout().top_cell().dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
width = max(1, round(height * box.width() / box.height()))
view.save_image(png, width, height)
