# ------------------------------------------------------------------------------
# es_int1_png.py   picture of es_int1's layout for the datasheet
# ------------------------------------------------------------------------------
# Usage: es_int1_png.py LAYOUT.gds LAYERS.lyp OUT.png

import sys

import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 1600, 440)
