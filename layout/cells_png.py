# ---------------------------------------------------------------
# cells_png.py  documentation pictures of the drawn cells
# ---------------------------------------------------------------
# Run from the project's root after `make layout`:
#   klayout -zz -r layout/cells_png.py
import os

import pya

CELLS = ["bias_gen", "test_switch"]
WIDTH = 900
LAYER_TABLE = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                           "tech", "sg13g2.lyp")

# drawing layers only, so pins, text and heat markers stay out of the picture
SHOWN = {(1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0), (8, 0), (19, 0), (10, 0),
         (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (36, 0), (126, 0), (128, 0)}

for name in CELLS:
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{name}.gds", True)
    view.load_layer_props(LAYER_TABLE)
    for layer in view.each_layer():
        visible = (layer.source_layer, layer.source_datatype) in SHOWN
        layer.visible = visible
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(f"doc/{name}.png", WIDTH, height)
