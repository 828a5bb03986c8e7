import os

import pya

# Plot of the circuit part of the drawn block; the resistor bank runs on to x = 872 um.
view = pya.LayoutView()
view.load_layout("build/gds/resistance_amplifier.gds", True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("text-visible", "false")
view.zoom_box(pya.DBox(-124.0, -58.0, 220.0, 110.0))
view.save_image("doc/resistance_amplifier_layout.png", 1100, 537)
