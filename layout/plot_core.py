# ----------------------------------------------------------------------
# plot_core.py    PNG of the drawn core
# ----------------------------------------------------------------------

import os

import pya

gds = globals().get("gds", "build/gds/rawmul_core.gds")
png = globals().get("png", "doc/rawmul_core.png")
layers = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1200, 900)
