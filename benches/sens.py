"""sens: the front end's noise and code transients, then the clocked trip at its silence level.

The trip runs in a deck of its own, because the comparator and its copy of
the preamp would double the cost of every carrier time point. With --powers
the code runs at each power in a folder of its own, and the scaled figure
from each is printed beside the one interpolated between the powers.

Where the one level at the run power is not above V_TH, or the figure lies
more than RERUN_DB from the run power, the code runs again near the figure
and the second run decides.
"""

import argparse
import math
import os
import subprocess
import sys

import sens_post
import trip_post

# run power near each corner's crossing, so that the square law is scaled
# over a few dB only
RUN_POWER_DBM = {"tt": -47, "slow_cold": -50, "fast_hot": -44}
RERUN_DB = 4

FRONT = """* sens front end
.include {header}
.include {netlist}
.param pdbm={power} awake=1 keyed=1 ve_level={{vdd-0.27}} vdiff=0
.include {root}/benches/javrik_bench.inc
.include {root}/analog/javrik_afe.sp
.include {root}/benches/sens_front.cir
.end
"""

TRIP = """* sens trip point at the silence level of VE
.include {header}
.include {netlist}
.param level={level}
.include {root}/benches/javrik_bench.inc
.include {root}/benches/trip.cir
.end
"""


# d_cosim goes on with no ports when vvp cannot open its image, and says so
# only in these lines
COSIM_FAULTS = ("Unable to open input file", "mismatched XSPICE/co-simulator")


def is_error(line):
    """Whether a line of an ngspice log reports an error or a co-simulation that did not start."""
    return line.startswith("Error") or "error:" in line.lower() or any(fault in line for fault in COSIM_FAULTS)


def simulate(folder, name, text):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, name + ".log")) as log:
        errors = [line.strip() for line in log if is_error(line)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"{name}: ngspice exit {done.returncode}, {'; '.join(errors[:3])}")


def run(folder, paths, power):
    """Front end at one power, then the trip at its silence level."""
    os.makedirs(folder, exist_ok=True)
    simulate(folder, "sens_front", FRONT.format(power=power, **paths))
    with open(os.path.join(folder, "sens_op.txt")) as lines:
        point = sens_post.parse_operating_point(lines, where="sens_op.txt")
    simulate(folder, "sens_trip", TRIP.format(level=point["ve_silence_v"], **paths))
    if trip_post.main(folder) != 0:
        raise RuntimeError("sens_trip: no trip point")


def compare(folder, powers):
    """Scaled figure from each power against the figure interpolated between them."""
    found = {}
    for power in powers:
        point, trip, samples = sens_post.read_run(os.path.join(folder, sens_post.power_name(power)))
        found[power] = (samples, trip["vth_v"], sens_post.Z_BER * sens_post.sigma(point))
    vth, target = found[powers[0]][1], found[powers[0]][2]
    worst = [min(sens_post.margins(found[power][0], vth, 1.0)) for power in powers]
    reference = sens_post.interpolated(powers, worst, target)
    print(f"sensitivity_interpolated_dbm = {reference:.3f}")
    for power in powers:
        samples = found[power][0]
        scaled = power + 10 * math.log10(sens_post.lowest_scale(samples, vth, target))
        name = sens_post.power_name(power)
        print(f"sensitivity_scaled_from_{name}_dbm = {scaled:.3f}")
        print(f"scaling_error_from_{name}_db = {scaled - reference:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--powers", type=float, nargs="+")
    arguments = parser.parse_args()
    folder = os.environ["SIGNOFF_DIR"]
    paths = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
             "root": os.getcwd()}
    try:
        if arguments.powers:
            for power in arguments.powers:
                run(os.path.join(folder, sens_post.power_name(power)), paths, power)
            compare(folder, arguments.powers)
            return 0
        power = RUN_POWER_DBM.get(os.environ.get("SIGNOFF_CORNER"), -44)
        run(folder, paths, power)
        estimate, clears = first_estimate(folder)
        if not clears or abs(estimate - power) > RERUN_DB:
            power = round(estimate + 1)
            print(f"note: the code runs again at {power} dBm")
            folder = os.path.join(folder, sens_post.power_name(power))
            run(folder, paths, power)
    except (OSError, RuntimeError, sens_post.InputError) as error:
        print(f"sens: {error}", file=sys.stderr)
        return 1
    return sens_post.main(folder)


def first_estimate(folder):
    """(scaled figure, whether the one level at the run power clears V_TH)."""
    point, trip, samples = sens_post.read_run(folder)
    scale = sens_post.lowest_scale(samples, trip["vth_v"], sens_post.Z_BER * sens_post.sigma(point))
    estimate = point["power_dbm"] + 10 * math.log10(scale)
    one, _ = sens_post.margins(samples, trip["vth_v"], 1.0)
    return estimate, one > 0


if __name__ == "__main__":
    sys.exit(main())
