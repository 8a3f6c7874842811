#----------------------------------------------------------------------
# plot_layout.py  PNG of the drawn delay line
#----------------------------------------------------------------------
import os

import pya

LAYOUT = "build/gds/delay_line.gds"
IMAGE  = "doc/delay_line_layout.png"
COLORS = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH  = 1600
HEIGHT = 220

# drawn layers only, so that markers and text layers do not cover the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0),
         (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0), (128, 0), (129, 0), (36, 0)}

view = pya.LayoutView()
view.load_layout(LAYOUT, False)
view.load_layer_props(os.path.expandvars(COLORS))
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) not in SHOWN:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(IMAGE, WIDTH, HEIGHT)
print(f"{IMAGE}: {os.path.getsize(IMAGE) // 1024} kB")
