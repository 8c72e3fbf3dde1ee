"""Renders a GDS to PNG headless, with the kit's layer colours.

  klayout -zz -r scripts/layout_png.py -rd gds=build/gds/ctle.gds -rd png=doc/img/ctle_layout.png
"""

import os

import pya

gds = globals().get("gds", "build/gds/ctle.gds")
png = globals().get("png", "doc/img/ctle_layout.png")
width = int(globals().get("width", "480"))

view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
print("%s: %d x %d pixels" % (png, width, height))
