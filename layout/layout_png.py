# klayout -zz -r layout/layout_png.py -rd gds=build/layout/CELL.gds -rd png=doc/CELL_layout.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
width = 480
view.save_image(png, width, int(width * box.height() / box.width()))
