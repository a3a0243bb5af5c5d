import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# drawing layers only: no boundary, heater or EXTBlock marks, pins or texts
for layer in view.each_layer():
    if layer.source_layer in (189, 63, 52, 111) or layer.source_datatype != 0:
        layer.visible = False

box = view.active_cellview().cell.dbbox()
height = 1200
view.zoom_fit()
view.save_image(png, round(height * box.width() / box.height()) + 40, height)
