#!/usr/bin/env python3
"""Draws the model's BER waterfall from the records' CSV."""

import argparse
import csv
import math
import sys
import tomllib

from run_logs import RecordError

COLUMNS = ["corner", "case", "power_dbm", "second_decisions", "second_errors", "second_predicted_ber", "status"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
FLOOR = 1e-6


def read_waterfall(path):
    """(power, errors, decisions, predicted BER) of the code's runs, by corner, at rising powers."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    reader = csv.DictReader(lines)
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise RecordError(f"{path} has no column {', '.join(missing)}")

    waterfall = {}
    for row in reader:
        if row["case"] != "code":
            continue
        if row["status"] != "ok":
            raise RecordError(f"{path}: the run at {row['corner']}, {row['power_dbm']} dBm {row['status']}")
        try:
            point = (float(row["power_dbm"]), int(row["second_errors"]), int(row["second_decisions"]),
                     float(row["second_predicted_ber"]))
        except ValueError:
            raise RecordError(f"{path}: unreadable row at {row['corner']}, {row['power_dbm']} dBm") from None
        if point[2] <= 0 or not 0 <= point[1] <= point[2] or not all(math.isfinite(value) for value in point):
            raise RecordError(f"{path}: impossible counts at {row['corner']}, {row['power_dbm']} dBm")
        waterfall.setdefault(row["corner"], []).append(point)
    if not waterfall:
        raise RecordError(f"{path} holds no run of the code")
    return {corner: sorted(points) for corner, points in waterfall.items()}


def draw(waterfall, estimates, window, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, points in waterfall.items():
        colour = COLOURS.get(corner, "black")
        shown = [point for point in points
                 if estimates[corner] + window[0] - 1e-6 <= point[0] <= estimates[corner] + window[1] + 1e-6]
        counted = [(power, errors / bits) for power, errors, bits, _ in shown if errors]
        empty = [(power, 1.0 / bits) for power, errors, bits, _ in shown if not errors]
        axes.plot([point[0] for point in shown], [max(point[3], FLOOR / 10) for point in shown],
                  color=colour, linewidth=1.0, alpha=0.6)
        if counted:
            axes.plot(*zip(*counted), "o", color=colour, markersize=4, label=f"{corner}, counted")
        if empty:
            axes.plot(*zip(*empty), "v", color=colour, markerfacecolor="none", markersize=5)
        axes.axvline(estimates[corner], color=colour, linestyle=":", linewidth=1.2)

    axes.axhline(1e-3, color="grey", linestyle="--", linewidth=0.8, label="BER 1e-3")
    axes.plot([], [], color="grey", linewidth=1.0, label="predicted from the margins")
    axes.plot([], [], "v", color="grey", markerfacecolor="none", label="no error, drawn at 1 / bits")
    axes.plot([], [], ":", color="grey", label="transistor estimate")
    axes.set_yscale("log")
    axes.set_ylim(FLOOR, 1.0)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("BER of the late decisions")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan")
    parser.add_argument("records")
    parser.add_argument("png")
    arguments = parser.parse_args()
    try:
        with open(arguments.plan, "rb") as handle:
            plan = tomllib.load(handle)
        estimates = {corner["name"]: corner["sensitivity_dbm"] for corner in plan["corner"]}
        offsets = plan["code"]["offsets_db"]
        waterfall = read_waterfall(arguments.records)
        unknown = sorted(set(waterfall) - set(estimates))
        if unknown:
            raise RecordError(f"no transistor estimate for {', '.join(unknown)}")
    except (OSError, KeyError, tomllib.TOMLDecodeError, RecordError) as error:
        print(f"ber-png: {error}", file=sys.stderr)
        return 1
    draw(waterfall, estimates, (min(offsets), max(offsets)), arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
