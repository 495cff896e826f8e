"""Picture of a GDS: python3 layout/png.py GDS PNG WIDTH LYP"""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png, width, lyp = sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4]
ly = db.Layout()
ly.read(gds)
box = ly.top_cells()[0].dbbox()
height = max(100, int(width * box.height() / box.width()) + 20)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
