# Derlo op-amp layout plot

# Write doc/opamp_layout.png from build/layout/derlo_opamp.gds: klayout -zz -r layout/plot.py
# after make layout.
import os
import pya

view = pya.LayoutView()
view.load_layout("build/layout/derlo_opamp.gds", False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("doc/opamp_layout.png", 900, 1000)
