"""wakeup: 200 us of silence, then a -36 dBm one from PRE_A's fall, each at both phases of PD.

The one runs in a deck of its own, which ends once the zero after it is read,
because four copies of the front end through 212 us would double the cost of
the silence.
"""

import os
import shutil
import sys

import sens
import wakeup_post

# ngspice lowercases the strings of a model card, so an absolute path with a
# capital letter in it no longer names the image and the logic runs with no
# ports. The image is copied into the run folder, where ngspice runs, under a
# lowercase name.
IMAGE = "javrik_logic_pair.vvp"

STANDARD_CELLS = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

DECK = """* wakeup {name}
.include {header}
.include {netlist}
.include {cells}
.model javrik_logic_vvp d_cosim simulation="ivlng" sim_args=["./{image}"]
.include {root}/benches/javrik_bench.inc
.include {root}/benches/javrik_logic_cosim.inc
.include {root}/analog/javrik_afe.sp
.include {root}/benches/wakeup_{name}.cir
.end
"""


def main():
    folder = os.environ["SIGNOFF_DIR"]
    paths = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
             "root": os.getcwd(), "cells": STANDARD_CELLS.format(pdk=os.environ["PDK_ROOT"])}
    try:
        shutil.copyfile(os.path.join(paths["root"], "build", "rtl", IMAGE), os.path.join(folder, IMAGE))
        for name in ("silence", "one"):
            sens.simulate(folder, "wakeup_" + name, DECK.format(name=name, image=IMAGE, **paths))
    except (OSError, RuntimeError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    return wakeup_post.main(folder)


if __name__ == "__main__":
    sys.exit(main())
