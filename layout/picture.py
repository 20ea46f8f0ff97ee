# Pictures of the drawn blocks for the documents: build/gds/CELL.gds to doc/CELL.png

import os

import pya

for cell, width, height in (("sb_core", 1400, 720), ("sb_dac", 1000, 800)):
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{cell}.gds")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"doc/{cell}.png", width, height)
