import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# via and contact arrays turn the picture grey at this scale
for node in view.each_layer():
    name = node.source.split("@")[0]
    if name in ("66/44", "67/44", "68/44", "69/44", "70/44") or name.startswith(("81/", "235/")):
        node.visible = False

view.zoom_fit()
view.save_image(png, 1000, 620)
