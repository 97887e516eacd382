"""Decision counts of the wake decks from their waveforms.

With a code sent, the late sample of each bit (the rising CLK edge 2.8 us
into it) is compared with the bit. Without one, every decision after PRE_A
falls is counted, and those that read one.
"""

import os
import sys

import numpy as np

from wakeup_post import decisions, first_crossing, read_traces

TRACES = ("d", "clk", "pre_a", "envelope", "sent", "level")
CODE_START_US = 32.2
BIT_US = 5.0
LATE_US = 2.8
BITS = 14
EDGE_TOLERANCE_US = 0.1


def code_bits(code):
    return [(code >> (BITS - 1 - bit)) & 1 for bit in range(BITS)]


def late_errors(time, trace):
    """Late-sample decisions that differ from the bits of the code sent."""
    half = trace["level"][0] / 2
    sent = code_bits(int(round(trace["sent"][0])))
    rising, ones = decisions(time, trace["clk"], trace["d"], 0.0, time[-1], half)
    errors = 0
    for bit, value in enumerate(sent):
        sample = (CODE_START_US + bit * BIT_US + LATE_US) * 1e-6
        nearest = np.argmin(np.abs(rising - sample)) if rising.size else None
        if nearest is None or abs(rising[nearest] - sample) > EDGE_TOLERANCE_US * 1e-6:
            raise ValueError(f"no decision read at the late sample of bit {bit} ({sample * 1e6:.2f} us)")
        if (np.interp(sample, time, trace["envelope"]) > 0.5) != bool(value):
            raise ValueError(f"the carrier at the late sample of bit {bit} is not the code sent")
        errors += int(ones[nearest]) != value
    return errors


def silent_counts(time, trace):
    """(decisions read after PRE_A falls, those that read one)."""
    half = trace["level"][0] / 2
    pre_a_fall = first_crossing(time, trace["pre_a"], half, falling=True)
    if pre_a_fall is None:
        raise ValueError("PRE_A never falls")
    if (trace["envelope"] > 0.5).any():
        raise ValueError("a carrier is applied in the silent run")
    _, ones = decisions(time, trace["clk"], trace["d"], pre_a_fall, time[-1], half)
    return ones.size, int(ones.sum())


def main(folder):
    path = os.path.join(folder, "wake.txt")
    try:
        time, trace = read_traces(path, TRACES)
        if trace["sent"][0] >= 0:
            print(f"decision_errors = {late_errors(time, trace)}")
        else:
            read, ones = silent_counts(time, trace)
            print(f"decisions_read = {read}")
            print(f"decisions_one = {ones}")
    except (OSError, ValueError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")))
