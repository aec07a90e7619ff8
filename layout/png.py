# ------------------------------------------------------------------------------
# png.py    layout picture of the drawn core
# ------------------------------------------------------------------------------
# Run by `klayout -zz -r` with AQ_GDS and AQ_PNG set.

import os
import pya

gds = os.environ.get("AQ_GDS", "build/gds/aq_core.gds")
png = os.environ.get("AQ_PNG", "doc/aq_core_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
width = int(os.environ.get("AQ_PNG_WIDTH", "1400"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
