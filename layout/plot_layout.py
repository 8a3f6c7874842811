#----------------------------------------------------------------------
# plot_layout.py  PNG of a drawn block
#----------------------------------------------------------------------
import os

import pya

# the block comes from the command line: klayout -rd cell=NAME
CELL   = globals().get("cell", "delay_line")
LAYOUT = f"build/gds/{CELL}.gds"
IMAGE  = f"doc/{CELL}_layout.png"
COLORS = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH  = 1600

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

# picture height from the drawn aspect, so a long line stays one strip
box = view.active_cellview().cell.dbbox()
height = max(220, min(1200, round(WIDTH * box.height() / box.width())))
view.save_image(IMAGE, WIDTH, height)
print(f"{IMAGE}: {os.path.getsize(IMAGE) // 1024} kB")
