import os
import sys

import pya

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/amp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/amp_layout.png"
width = 1000

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
view.save_image(png, width, int(width * box.height() / box.width()))
