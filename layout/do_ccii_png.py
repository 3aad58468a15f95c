# ---------------------------------------------------------------
# do_ccii_png.py  pictures of the built conveyor layouts
# ---------------------------------------------------------------
import os
import sys

import pya

LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH = 1000
HEIGHT = 900

root = os.environ.get("PROJECT_ROOT", os.getcwd())
for variant in os.environ.get("VARIANTS", "lh b s").split():
    gds = os.path.join(root, "build", "gds", "do_ccii_%s.gds" % variant)
    png = os.path.join(root, "doc", "layout_do_ccii_%s.png" % variant)
    if not os.path.exists(gds):
        sys.exit("no layout at %s; run make layout first" % gds)

    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print("%s  %d bytes" % (png, os.path.getsize(png)))
