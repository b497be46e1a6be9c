# klayout -zz -rd gds=IN.gds -rd png=OUT.png -rd lyp=LAYERS.lyp -r layout/png.py

import os
import sys

import pya

for name in ("gds", "png", "lyp"):
    if name not in globals():
        sys.exit(f"png.py: -rd {name}=... is missing")
for path in (gds, lyp):
    if not os.path.isfile(path):
        sys.exit(f"png.py: {path} does not exist")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the MIM layer would hide the routing under the array, so it is left out
hidden = {(36, 0), (129, 0), (125, 0), (63, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.zoom_fit()
view.save_image(png, 900, 500)
