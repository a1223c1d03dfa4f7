# =============================================================================
# dac_array_plot.py  --  picture of the drawn unit array
# =============================================================================

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 640, 520

gds, picture = sys.argv[1], sys.argv[2]
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# Implants and markers hide the devices at this scale.
hidden = {(14, 0), (31, 0), (51, 0), (40, 0), (63, 0), (30, 2), (189, 0)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

view.save_image(picture, WIDTH, HEIGHT)
