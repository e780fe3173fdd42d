# Picture of a GDS for the documents: klayout -zz -rd gds=FILE -rd png=FILE -r layout/layout_png.py
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1100, 720)
