import os

import pya

# klayout -zz -rd gds=6_final.gds -rd out=doc/javrik_logic_routed.png -r flow/routed_png.py
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(out, 600, 600)
print(f"routed_png: wrote {out}")
