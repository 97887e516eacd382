"""VBED, VBT and the reference current of the bias bench from its transient."""

import os
import sys

import numpy as np

from isi_post import increasing, window_average
from wakeup_post import read_traces

TRACES = ("vbed", "vbt", "reference", "vbed_schematic")
LATE_US = (25.0, 30.0)
EARLY_US = (15.0, 20.0)


def figures(time, trace):
    increasing("time", time)
    late, early = (tuple(edge * 1e-6 for edge in window) for window in (LATE_US, EARLY_US))
    vbed_mv = window_average(time, trace["vbed"], *late) * 1e3
    return {
        "vbed_mv": vbed_mv,
        "vbt_mv": window_average(time, trace["vbt"], *late) * 1e3,
        "drift_mv": vbed_mv - window_average(time, trace["vbed"], *early) * 1e3,
        "iref_na": window_average(time, trace["reference"], *late) * 1e9,
        "vbed_shift_mv": vbed_mv - trace["vbed_schematic"][0],
    }


def main(folder):
    try:
        time, trace = read_traces(os.path.join(folder, "bias.txt"), TRACES)
        found = figures(time, trace)
    except (OSError, ValueError) as error:
        print(f"bias_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")))
