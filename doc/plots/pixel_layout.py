# Makes doc/plots/pixel_layout.png from the built GDS (build/layout/pixel.gds).
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=... -rd png=... -r doc/plots/pixel_layout.py
import os

import pya

gds = globals().get("gds", "build/layout/pixel.gds")
png = globals().get("png", "doc/plots/pixel_layout.png")
width = 800

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.box()
view.save_image(png, width, int(width * box.height() / box.width()))
