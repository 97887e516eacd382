"""Datasheet plots from recorded runs: the wake-up waveform and the margins against power."""

import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import sens_post  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def wake(csv_path, out):
    # wrdata writes a time column before every vector
    rows = [[float(word) for word in line.split()] for line in open(csv_path) if line.strip()]
    if not rows or len(rows[0]) != 10:
        raise SystemExit(f"{csv_path}: expected five vectors")
    time_us = [row[0] * 1e6 for row in rows]
    ve, vbase, decision, irq, pre_a = ([row[2 * k + 1] for row in rows] for k in range(5))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time_us, ve, label="VE", linewidth=0.8)
    upper.plot(time_us, vbase, label="VBASE", linewidth=1.2)
    upper.set_ylabel("V")
    upper.legend(loc="lower left")
    lower.plot(time_us, decision, label="D", linewidth=0.8)
    lower.plot(time_us, [level + 1.5 for level in pre_a], label="PRE_A", linewidth=0.8)
    lower.plot(time_us, [level + 3.0 for level in irq], label="IRQ", linewidth=1.2)
    lower.set_yticks([])
    lower.set_xlabel("time after the start of the run (us)")
    lower.legend(loc="upper left", ncol=3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def margins(folders, powers, out):
    figure, axes = plt.subplots(1, len(folders), sharey=True, figsize=(9, 3.4))
    for axis, (corner, folder) in zip(axes, folders.items()):
        runs = {power: sens_post.read_run(os.path.join(folder, sens_post.power_name(power))) for power in powers}
        point, trip, samples = runs[powers[len(powers) // 2]]
        vth, target = trip["vth_v"], sens_post.Z_BER * sens_post.sigma(point)
        sweep = [powers[0] - 3 + 0.25 * k for k in range(int(4 * (powers[-1] - powers[0] + 6)) + 1)]
        scaled = [sens_post.margins(samples, vth, 10 ** ((power - point["power_dbm"]) / 10)) for power in sweep]
        axis.plot(sweep, [1e3 * one for one, _ in scaled], label="one, scaled")
        axis.plot(sweep, [1e3 * zero for _, zero in scaled], label="zero, scaled")
        measured = [(power, *sens_post.margins(run_samples, run_trip["vth_v"], 1.0))
                    for power, (_, run_trip, run_samples) in runs.items()]
        axis.plot([power for power, _, _ in measured], [1e3 * one for _, one, _ in measured], "o",
                  color="C0", label="one, transient")
        axis.plot([power for power, _, _ in measured], [1e3 * zero for _, _, zero in measured], "s",
                  color="C1", label="zero, transient")
        axis.axhline(1e3 * target, color="k", linestyle="--", linewidth=0.8, label="3.09 sigma")
        axis.set_title(corner)
        axis.set_xlabel("input power (dBm)")
        axis.set_ylim(-5, 40)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("smallest margin to V_TH (mV)")
    axes[0].legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="plot", required=True)
    wake_parser = commands.add_parser("wake")
    wake_parser.add_argument("csv")
    wake_parser.add_argument("out")
    margin_parser = commands.add_parser("margins")
    margin_parser.add_argument("runs", help="folder holding one folder a corner, as make sens-check leaves it")
    margin_parser.add_argument("out")
    margin_parser.add_argument("--powers", type=float, nargs="+", default=[-54, -48, -42])
    arguments = parser.parse_args()
    if arguments.plot == "wake":
        wake(arguments.csv, arguments.out)
    else:
        folders = {corner: os.path.join(arguments.runs, corner, "spec", "sens_scaling", corner) for corner in CORNERS}
        margins(folders, sorted(arguments.powers), arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
