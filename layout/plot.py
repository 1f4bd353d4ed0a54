import os

import pya

GDS = "build/gds/ra_core.gds"
PNG = "doc/ra_core_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# The capacitor plates would hide the devices under them, so they are drawn hollow.
for layer in view.each_layer():
    if layer.source_layer in (126, 67, 36, 129, 125):
        layer.dither_pattern = 1
view.save_image(PNG, 700, 1000)
print(f"{PNG}: {os.path.getsize(PNG)} bytes")
