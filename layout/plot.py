# Picture of the halver_core layout, run as: klayout -zz -r layout/plot.py -rd gds=... -rd png=...
import os

import pya

gds = globals().get("gds", "build/gds/halver_core.gds")
png = globals().get("png", "doc/layout_core.png")
size = int(globals().get("size", "900"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, size, size)
