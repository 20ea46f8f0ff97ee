# Picture of the drawn core for the documents: build/gds/sb_core.gds to doc/sb_core.png

import os

import pya

view = pya.LayoutView()
view.load_layout("build/gds/sb_core.gds")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image("doc/sb_core.png", 1400, 520)
