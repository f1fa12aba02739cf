# Picture of the halver_core layout, run as: klayout -zz -r layout/plot.py -rd gds=... -rd png=...
import os

import pya

gds = globals().get("gds", "build/gds/halver_core.gds")
png = globals().get("png", "doc/layout_core.png")
width = int(globals().get("width", "1200"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
frame = view.active_cellview().layout().top_cell().dbbox().enlarged(10, 10)
view.zoom_box(frame)
view.save_image(png, width, int(width * frame.height() / frame.width()))
