# Layout picture of the core
import os

import pya

GDS = os.environ.get("CORE_GDS", "build/gds/core.gds")
PNG = os.environ.get("CORE_PNG", "doc/core_layout.png")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Show wells, diffusion, poly, metals and MIM, and hide the markers
shown = {(31, 0), (1, 0), (5, 0), (128, 0), (10, 0), (30, 0), (50, 0), (36, 0), (50, 25)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.save_image(PNG, 500, 750)
print(f"wrote {PNG}")
