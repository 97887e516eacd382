"""Trip point of the preamp and comparator from the trip deck's ramp.

The trip lies between the last decision that read zero and the first that
read one, each taken at the rising CLK edge that made it, and is placed
midway between the two.
"""

import os
import sys

import numpy as np

from wakeup_post import decisions, read_traces

TRACES = ("difference", "d", "clk", "level")
SETTLE_S = 2e-6


def trip_v(time, difference, decision, clock, vdd):
    rising, ones = decisions(time, clock, decision, SETTLE_S, time[-1], vdd / 2)
    if not ones.any():
        raise ValueError("no decision reads one over the ramp")
    first = int(np.nonzero(ones)[0][0])
    if first == 0:
        raise ValueError("the first decision of the ramp reads one")
    at = np.interp(rising[first - 1:first + 1], time, difference)
    if at[1] <= at[0]:
        raise ValueError("the ramp does not rise between the last zero and the first one")
    return at.mean()


def main(folder):
    """Writes trip.txt for the callers and prints the trip in mV."""
    try:
        time, trace = read_traces(os.path.join(folder, "trip_wave.txt"), TRACES)
        trip = trip_v(time, trace["difference"], trace["d"], trace["clk"], trace["level"][0])
    except (OSError, ValueError) as error:
        print(f"trip_post: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "trip.txt"), "w") as handle:
        handle.write(f"vth_v {trip:.9g}\n")
    print(f"trip_mv = {trip * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")))
