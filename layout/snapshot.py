"""Picture of the receiver core layout"""
# Run as: klayout -zz -rd gds=build/layout/rx_core.gds -rd png=doc/rx_core.png -r layout/snapshot.py
import os

import pya

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# hide the implants and marker layers, which cover the devices
for layer in view.each_layer():
    if layer.source_layer in (14, 31, 40, 189, 63, 51):
        layer.visible = False
view.zoom_fit()

# write the picture
view.save_image_with_options(png, 1000, 1000, 0, 0, 0, pya.DBox(), False)
print(f"snapshot.py: wrote {png}")
