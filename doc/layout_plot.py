import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/joisar_comparator.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/comparator_layout.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# Labels and implants only clutter a small picture.
hidden = {"nsdm", "psdm", "npc", "hvtp", "areaid", "text", "label", "pin", "boundary"}
for layer in view.each_layer():
    name = layer.source_name.lower() + " " + layer.name.lower()
    if any(word in name for word in hidden):
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 800, 900, 0, 2, 0, view.box(), False)
