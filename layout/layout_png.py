# klayout -zz -r layout/layout_png.py -rd gds=build/layout/CELL.gds -rd png=doc/CELL_layout.png
# A tall block can be drawn in part with -rd window=x1,y1,x2,y2 (um).
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
if "window" in globals():
    box = pya.DBox(*(float(value) for value in window.split(",")))
    view.zoom_box(box)
else:
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
width = 480
view.save_image(png, width, int(width * box.height() / box.width()))
