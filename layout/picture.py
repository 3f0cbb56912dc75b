import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# implants, wells and markers only blur a picture this small
shown = {"1/0", "5/0", "8/0", "10/0", "30/0", "50/0", "67/0", "36/0", "126/0", "31/0"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = properties.source.split("@")[0] in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
box = view.box()
width = 900
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
