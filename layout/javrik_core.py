import importlib
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

BLOCKS = ["javrik_bias", "javrik_detector", "javrik_averager", "javrik_preamp", "javrik_comparator"]

# klayout -zz -rd cells=javrik_preamp -rd out=build/layout -r layout/javrik_core.py
chosen = globals().get("cells") or ",".join(BLOCKS)
folder = globals().get("out") or "build/layout"
os.makedirs(folder, exist_ok=True)

for name in chosen.split(","):
    if name not in BLOCKS:
        raise SystemExit(f"javrik_core: unknown block {name}")
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    module = importlib.import_module(name + "_layout")
    top = module.draw(layout)
    if top.name != name:
        raise SystemExit(f"javrik_core: {name} drew a top cell named {top.name}")
    layout.write(os.path.join(folder, name + ".gds"))
    print(f"javrik_core: wrote {folder}/{name}.gds")
