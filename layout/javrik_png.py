import os

import pya

# klayout -zz -rd out=doc/javrik_core.png -r layout/javrik_png.py
BLOCKS = ["javrik_bias", "javrik_detector", "javrik_averager", "javrik_preamp", "javrik_comparator"]
SPACING = 10.0

output = globals().get("out") or "doc/javrik_core.png"
folder = globals().get("gds") or "build/layout"
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# blocks side by side
core = pya.Layout()
core.dbu = 0.001
top = core.create_cell("javrik_core")
x = 0.0
for name in BLOCKS:
    block = pya.Layout()
    block.read(os.path.join(folder, name + ".gds"))
    target = core.create_cell(name)
    target.copy_tree(block.cell(name))
    box = target.dbbox()
    top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + SPACING
combined = os.path.join(folder, "javrik_core.gds")
core.write(combined)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(combined, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(output, 1600, 500)
print(f"javrik_png: wrote {output}")
