# Layout picture for the README
import os

import pya

# Take the files from klayout -rd gds=... -rd png=...
gds, png = globals()["gds"], globals()["png"]

# Load the drawing with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
props = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Write a small picture
print(f"plot {gds} -> {png}")
view.save_image(png, 900, 760)
