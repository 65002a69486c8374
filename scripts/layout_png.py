# ==========================================================================
# layout_png.py - writes the picture of a drawn layout
# ==========================================================================
# klayout -zz -r scripts/layout_png.py -rd gds=build/layout/int1.gds -rd png=doc/int1_layout.png
import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH  = 900
HEIGHT = 900

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
