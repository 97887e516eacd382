"""model: javrik_afe_model's parameters from block runs at the corner, and its swing against the transistors.

The burst through the transistors is the comparison only and never feeds a parameter.
"""

import math
import os
import subprocess
import sys

import model_fit
import trip_post
from sens_post import InputError, read

POWER_DBM = -30
BURST_ON_S = 0.3e-6
BURST_S = 2.5e-6
# the model starts with VE at VSS, so it settles for 5 us before its burst
MODEL_SETTLE_S = 5e-6

DECK = """* model {name}
.include {header}
.include {netlist}
.param {parameters}
.include {root}/benches/javrik_bench.inc
.include {root}/analog/javrik_afe.sp
.include {root}/benches/{body}
.end
"""


def simulate(folder, paths, name, body, parameters):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(name=name, body=body, parameters=parameters, **paths))
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        errors = [line.strip() for line in log
                  if line.startswith("Error") or "error:" in line.lower() or "failed!" in line]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"{name}: ngspice exit {done.returncode}, {'; '.join(errors[:3])}")


def run_model(folder, root, parameter_file, vdd):
    """VE before and at the end of the same burst, from the model in Icarus."""
    image = os.path.join(folder, "model_burst.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_burst", "-o", image,
                               os.path.join(root, "benches", "model_burst.sv"),
                               os.path.join(root, "model", "javrik_afe_model.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog: {compiled.stderr.strip()}")

    settle_ns = MODEL_SETTLE_S * 1e9
    ran = subprocess.run(["vvp", "-n", image, f"+model_params={parameter_file}", f"+vdd={vdd}",
                          f"+power_dbm={POWER_DBM}", f"+burst_on_ns={settle_ns:g}",
                          f"+burst_off_ns={settle_ns + BURST_S * 1e9:g}"],
                         cwd=folder, capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    with open(os.path.join(folder, "model_burst.log"), "w") as log:
        log.write(output)

    # vvp reports some run-time faults and still exits with 0
    if ran.returncode != 0 or "error" in output.lower():
        raise RuntimeError(f"vvp exit {ran.returncode}: {output.strip()[-300:]}")
    return model_fit.parse_burst([line for line in ran.stdout.splitlines() if line.startswith("ve_")],
                                 "model burst")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = os.getcwd()
    paths = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"], "root": root}
    parameter_file = os.path.join(folder, f"javrik_afe_model.{corner}.params")
    try:
        simulate(folder, paths, "model_point", "model_point.cir", "ve_level={vdd-0.27} vdiff=0")
        point = read(os.path.join(folder, "model_point.txt"), model_fit.parse_point)
        silence = point["ve_silence_v"]

        table_path = os.path.join(folder, "model_table.txt")
        if os.path.exists(table_path):
            os.remove(table_path)
        simulate(folder, paths, "model_table", "model_table.cir",
                 f"vbed_level={point['vbed_v']:.9g} ve_level={silence:.9g}")
        table = read(table_path, model_fit.parse_table)

        simulate(folder, paths, "model_steps", "model_steps.cir", "precharge=0 onset=0.5u")
        steps = read(os.path.join(folder, "model_steps.txt"), model_fit.parse_steps)

        simulate(folder, paths, "model_trip", "trip.cir", f"level={silence:.9g}")
        if trip_post.main(folder) != 0:
            raise RuntimeError("model_trip: no trip point")
        trip = read(os.path.join(folder, "trip.txt"), model_fit.parse_trip)

        parameters, i_ed, slices = model_fit.fit(point, table, steps, trip, vdd)
        with open(parameter_file, "w") as handle:
            handle.write(model_fit.parameter_lines(parameters, slices))

        simulate(folder, paths, "model_burst", "model_burst.cir",
                 f"pdbm={POWER_DBM} burst_on={BURST_ON_S:g} burst_off={BURST_ON_S + BURST_S:g}")
        transistors = read(os.path.join(folder, "model_burst.txt"), model_fit.parse_burst)
        model = run_model(folder, root, parameter_file, vdd)

        transistor_swing = transistors["ve_quiet_v"] - transistors["ve_loaded_v"]
        model_swing = model["ve_quiet_v"] - model["ve_loaded_v"]
        error = model_fit.swing_error_db(model_swing, transistor_swing)
    except (OSError, RuntimeError, InputError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print(f"swing_error_db = {error:.3f}")
    print(f"swing_model_v = {model_swing:.4f}")
    print(f"swing_transistor_v = {transistor_swing:.4f}")
    print(f"ve_silence_v = {silence:.4f}")
    print(f"vbed_mv = {parameters['vbed'] * 1e3:.2f}")
    print(f"i_ed_ua = {i_ed * 1e6:.4f}")
    print(f"r_l_kohm = {parameters['r_l'] * 1e-3:.2f}")
    print(f"n_vt_mv = {parameters['n_vt'] * 1e3:.3f}")
    print(f"passive_gain_db = {20 * math.log10(parameters['gain']):.3f}")
    print(f"tau_e_us = {parameters['tau_e'] * 1e6:.4f}")
    print(f"tau_pre_us = {parameters['tau_pre'] * 1e6:.4f}")
    print(f"tau_a_us = {parameters['tau_a'] * 1e6:.2f}")
    print(f"vth_mv = {parameters['vth'] * 1e3:.3f}")
    print(f"sigma_mv = {parameters['sigma'] * 1e3:.4f}")
    print(f"drain_slices = {len(slices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
