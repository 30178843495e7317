# CTLE layout picture

import os
import sys

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "ctle.gds")
png = os.path.join(root, "doc", "plots", "ctle_layout.png")

# Draw the kit's layer colours on white, contacts left out to keep the picture small
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
hidden = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (235, 4)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 700, 1000)
print(f"ctle: wrote {png} ({os.path.getsize(png) // 1024} kB)", file=sys.stderr)
