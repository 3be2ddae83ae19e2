import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800

gds, layers, png = sys.argv[1:4]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

box = view.box()
height = max(1, round(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, height)
