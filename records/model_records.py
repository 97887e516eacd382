#!/usr/bin/env python3
"""The model's long records: BER waterfall, wake-up probability and sample phase."""

import argparse
import concurrent.futures
import csv
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from run_logs import RecordError

CODE = 0b10111000110101
BITS = 14
LEVEL = 1e-3
BENCH = "records/model_records_tb.sv"
SOURCES = ["rtl/javrik_logic.sv", "model/javrik_afe_model.sv", BENCH]

SCALARS = ["trials", "irq", "margin_changes", "sigma_v", "vth_v",
           "decisions_0", "errors_0", "offset_0_ns", "decisions_1", "errors_1", "offset_1_ns"]
PRINTED = re.compile(r"^([a-z_0-9]+) = (\S+)$")
MARGIN = re.compile(r"^margin ([01]) (\d+) ([01]) (\S+)$")
FAILURE = re.compile(r"^(FATAL|ERROR)\b|\berror:", re.IGNORECASE)

FLIP_KINDS = {3: "an isolated zero", 10: "a one inside the 111 run"}

CASES = {
    "code": "the code",
    "offset_low": "the code with the offset at -3 sigma",
    "offset_high": "the code with the offset at +3 sigma",
    "silence": "silence",
    "phase_near": "the code near the sensitivity",
    "phase_strong": "the code at a strong power",
}

CSV_FIELDS = ["corner", "case", "power_dbm", "offset_mv", "shift_ns", "trials", "seed", "irq",
              "first_offset_ns", "first_decisions", "first_errors", "first_predicted_ber",
              "second_offset_ns", "second_decisions", "second_errors", "second_predicted_ber",
              "min_one_margin_mv", "status"]


@dataclass
class Run:
    corner: str
    case: str
    power_dbm: float | None
    shift_ns: float
    trials: int
    seed: int
    sent: int
    vdd: float
    offset_mv: float = 0.0

    def name(self):
        power = "none" if self.power_dbm is None else f"{self.power_dbm:+.1f}dBm"
        offset = f"_{self.offset_mv:+.2f}mV" if self.offset_mv else ""
        return f"{self.case}_{power}{offset}_{self.shift_ns:g}ns"


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None


def corner_supplies(config_path):
    """VDD of every corner in a signoff configuration and the files it includes."""
    supplies = {}
    pending = [Path(config_path)]
    while pending:
        config = load_toml(pending.pop())
        for corner in config.get("corner", []):
            supplies[corner["name"]] = float(corner["vdd"])
        included = config.get("include", [])
        pending.extend(Path(path) for path in ([included] if isinstance(included, str) else included))
    return supplies


def plan_runs(plan, supplies):
    """Every run of the records, in order, each with its own seed."""
    runs = []

    def add(corner, case, power, shift, trials, sent, offset_mv=0.0):
        if corner["name"] not in supplies:
            raise RecordError(f"corner {corner['name']} is not in {plan['config']}")
        runs.append(Run(corner["name"], case, power, float(shift), int(trials),
                        plan["first_seed"] + len(runs), sent, supplies[corner["name"]], float(offset_mv)))

    for corner in plan["corner"]:
        estimate = corner["sensitivity_dbm"]
        flips = [(f"flipped_{index}", CODE ^ (1 << index)) for index in plan["flipped"]["bits"]]
        for case, sent in [("code", CODE), *flips]:
            table = plan["code" if case == "code" else "flipped"]
            for offset in table["offsets_db"]:
                add(corner, case, round(estimate + offset, 2), 0, table["trials"], sent)
            for power in table["strong_dbm"]:
                add(corner, case, power, 0, table["strong_trials"], sent)
        shifted = plan["offset"]
        for case, sign in (("offset_low", -1), ("offset_high", 1)):
            for offset in shifted[f"{case.split('_')[1]}_offsets_db"]:
                add(corner, case, round(estimate + offset, 2), 0, shifted["trials"], CODE,
                    sign * shifted["sigmas"] * shifted["sigma_mv"])
        add(corner, "silence", None, 0, plan["silence"]["trials"], 0)
        phase = plan["phase"]
        for shift in phase["shifts_ns"]:
            add(corner, "phase_near", estimate, shift, phase["near_trials"], CODE)
            add(corner, "phase_strong", phase["strong_dbm"], shift, phase["strong_trials"], CODE)
    return runs


def parse_run(text, trials):
    """Figures and noise-free margins printed by the records bench."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise RecordError(f"the bench failed: {line.strip()[:100]}")

    values = {}
    margins = {}
    for line in text.splitlines():
        line = line.strip()
        printed = PRINTED.match(line)
        margin = MARGIN.match(line)
        if printed and printed.group(1) in SCALARS:
            try:
                values[printed.group(1)] = float(printed.group(2))
            except ValueError:
                raise RecordError(f"{printed.group(1)} is '{printed.group(2)}'") from None
        elif margin:
            try:
                margins[(int(margin.group(1)), int(margin.group(2)))] = (int(margin.group(3)), float(margin.group(4)))
            except ValueError:
                raise RecordError(f"unreadable margin line '{line[:80]}'") from None

    missing = [name for name in SCALARS if name not in values]
    if missing:
        raise RecordError(f"not printed: {', '.join(missing)}")
    if len(margins) != 2 * BITS:
        raise RecordError(f"{len(margins)} margins printed, {2 * BITS} expected")
    if any(not math.isfinite(value) for value in values.values()) or \
            any(not math.isfinite(value) for _, value in margins.values()):
        raise RecordError("a figure is not finite")
    if values["trials"] != trials:
        raise RecordError(f"{values['trials']:g} trials run, {trials} asked")
    for half in (0, 1):
        if values[f"decisions_{half}"] != trials * BITS:
            raise RecordError(f"{values[f'decisions_{half}']:g} decisions in half {half}, {trials * BITS} expected")
        if not 0 <= values[f"errors_{half}"] <= values[f"decisions_{half}"]:
            raise RecordError(f"{values[f'errors_{half}']:g} errors in half {half}")
    if not 0 <= values["irq"] <= trials:
        raise RecordError(f"IRQ in {values['irq']:g} of {trials} trials")
    if values["margin_changes"] != 0:
        raise RecordError(f"the noise-free margins changed between trials {values['margin_changes']:g} times")
    if values["sigma_v"] <= 0:
        raise RecordError("the model's sigma is not positive")
    return values, margins


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def predicted_ber(margins, half, sigma):
    """Mean error probability of one half's decisions, from their noise-free margins."""
    total = 0.0
    for bit in range(BITS):
        sent, margin = margins[(half, bit)]
        total += q_function(margin / sigma if sent else -margin / sigma)
    return total / BITS


def min_one_margin(margins, half):
    ones = [margin for (place, _), (sent, margin) in margins.items() if place == half and sent]
    return min(ones) if ones else None


def crossing(points, level=LEVEL):
    """Power at which the BER falls through level, as (below, above, interpolated).

    points holds (power, ber) at rising powers. The crossing follows the highest
    power whose BER is at or above level. Where the next power counted no error
    the interpolation is None and only the bracket is known.
    """
    points = sorted(points)
    at_or_above = [index for index, (_, ber) in enumerate(points) if ber >= level]
    if not at_or_above:
        raise RecordError(f"the BER lies below {level:g} at every power from {points[0][0]:g} dBm")
    index = at_or_above[-1]
    if index == len(points) - 1:
        raise RecordError(f"the BER is still {points[index][1]:.3g} at {points[index][0]:g} dBm, the highest power")
    (low_power, low_ber), (high_power, high_ber) = points[index], points[index + 1]
    if high_ber <= 0:
        return low_power, high_power, None
    share = (math.log10(level) - math.log10(low_ber)) / (math.log10(high_ber) - math.log10(low_ber))
    return low_power, high_power, low_power + share * (high_power - low_power)


def compile_bench(out):
    image = out / "model_records_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "model_records_tb", "-o", str(image), *SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"iverilog: {(done.stdout + done.stderr).strip()[:300]}")
    return image


def simulate(run, image, parameters, out):
    """One vvp run, with its log kept; a failure is returned as the row's status."""
    folder = out / run.corner
    folder.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(image), f"+model_params={parameters}", f"+vdd={run.vdd}",
               f"+trials={run.trials}", f"+seed={run.seed}", f"+sent={run.sent}", f"+code={CODE}",
               f"+shift_ns={run.shift_ns:g}", f"+offset_mv={run.offset_mv:g}"]
    if run.power_dbm is not None:
        command.append(f"+power_dbm={run.power_dbm}")
    done = subprocess.run(command, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{run.name()}.log").write_text(" ".join(command) + "\n" + text)

    row = {"corner": run.corner, "case": run.case, "shift_ns": f"{run.shift_ns:g}", "trials": run.trials,
           "offset_mv": f"{run.offset_mv:g}",
           "seed": run.seed, "power_dbm": "" if run.power_dbm is None else f"{run.power_dbm:.2f}"}
    try:
        if done.returncode != 0:
            raise RecordError(f"vvp exit {done.returncode}: {text.strip()[-200:]}")
        values, margins = parse_run(text, run.trials)
    except RecordError as error:
        row["status"] = f"failed: {error}"
        return row, None

    one = min_one_margin(margins, 1)
    row.update({
        "irq": int(values["irq"]),
        "first_offset_ns": f"{values['offset_0_ns']:g}",
        "first_decisions": int(values["decisions_0"]),
        "first_errors": int(values["errors_0"]),
        "first_predicted_ber": f"{predicted_ber(margins, 0, values['sigma_v']):.3e}",
        "second_offset_ns": f"{values['offset_1_ns']:g}",
        "second_decisions": int(values["decisions_1"]),
        "second_errors": int(values["errors_1"]),
        "second_predicted_ber": f"{predicted_ber(margins, 1, values['sigma_v']):.3e}",
        "min_one_margin_mv": "" if one is None else f"{one * 1e3:.3f}",
        "status": "ok",
    })
    return row, {"sigma_v": values["sigma_v"], "vth_v": values["vth_v"]}


def git_state():
    def git(*words):
        done = subprocess.run(["git", *words], capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no", "--", "rtl", "model", "records", "Makefile")
    return commit + (" with uncommitted changes" if changed else "")


def model_views(config_path):
    """The blocks that the configuration simulates from extracted netlists, and the rest, in words."""
    config = load_toml(config_path)
    cells = config.get("library", {}).get("cells", [])
    extracted = [cell["name"] for cell in config.get("cell", []) if cell.get("extracted")]
    schematic = [cell for cell in cells if cell not in extracted]
    words = []
    if extracted:
        words.append(f"the extracted {join_words(extracted)}")
    if schematic:
        words.append(f"the schematic of {join_words(schematic)}")
    return " and ".join(words) or "no blocks"


def join_words(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def list_table(headers, rows, indent=""):
    lines = [f"{indent}.. list-table::", f"{indent}   :header-rows: 1", ""]
    for row in [headers, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"{indent}   {'*' if index == 0 else ' '} - {cell}")
    return "\n".join(lines) + "\n"


def ratio(count, total):
    return f"{count} / {total}"


def ber_text(errors, bits):
    return "0" if errors == 0 else f"{errors / bits:.2e}"


def power_text(power):
    return "none" if power in ("", None) else f"{float(power):.1f} dBm"


def failed(row):
    return row["status"] != "ok"


def write_csv(path, rows, header_lines):
    with open(path, "w", newline="") as handle:
        for line in header_lines:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=CSV_FIELDS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({field: row.get(field, "") for field in CSV_FIELDS})


def waterfall_points(rows, corner, column, case="code"):
    points = []
    for row in rows:
        if row["corner"] == corner and row["case"] == case and not failed(row):
            if column == "counted":
                points.append((float(row["power_dbm"]), row["second_errors"] / row["second_decisions"]))
            else:
                points.append((float(row["power_dbm"]), float(row["second_predicted_ber"])))
    return points


def crossing_text(points):
    try:
        below, above, value = crossing(points)
    except (RecordError, IndexError) as error:
        return f"none ({error})" if points else "none (no run)", None
    if value is None:
        return f"{below:.1f} to {above:.1f} dBm", None
    return f"{value:.2f} dBm", value


def write_rst(path, plan, rows, levels, state):
    corners = [corner["name"] for corner in plan["corner"]]
    estimates = {corner["name"]: corner["sensitivity_dbm"] for corner in plan["corner"]}
    views = model_views(plan["config"])
    code_trials = plan["code"]["trials"]
    out = []

    out.append(".. Generated by `make model-records` with records/model_records.py from the runs in "
               "build/records/model. Do not edit.\n")
    out.append("Model records\n=============\n")
    out.append(
        "These records run the real-number model of the analog front end "
        "(``model/javrik_afe_model.sv``) with the correlator (``rtl/javrik_logic.sv``) in Icarus, "
        "through the testbench ``records/model_records_tb.sv``, many times at each power and corner. "
        f"They were generated by ``make model-records`` on commit {state}. "
        "The model's parameters at each corner are the fitted files committed beside it "
        "(``model/javrik_afe_model_CORNER.txt``), made by ``make model-params`` "
        f"(``signoff sim signoff/javrik.toml model``), which simulates {views}. The first line of each "
        "file names the commit of its run. "
        "Every figure in the tables comes from the model, except the transistor estimates, which are the "
        f"sensitivity from {plan['estimate_source']}.\n")
    out.append(
        "Each trial starts in power-down. PD falls 0.11 us after a falling CLK edge, and the code "
        "(CODE ``10111000110101``, CODE[13] first) starts 20.84 us later at 200 kb/s, with every bit "
        "edge 0.3 us ahead of a rising edge of the 400 kHz clock, as in the wake benches. The carrier is "
        "keyed with instant edges, where the wake benches ramp it in 50 ns. The model decides on each "
        "rising edge and holds D unknown for the comparator delay in its file, and D is read 0.2 us "
        "later and compared with the bit sent. Each bit holds two "
        "decisions, the first 0.3 us and the second 2.8 us into the bit. The second is the late sample, "
        "whose errors give the BER. IRQ is read 5 us after the last bit. Every run has its own seed for "
        "the model's Gaussian decision noise, and a first trial that is not counted.\n")
    out.append(
        "The model's analog state does not depend on its noise, so every counted trial repeats the "
        "noise-free margins (VBASE - VE - V_TH at each decision) of the first, which the testbench "
        "checks. The predicted BER is the mean over the 14 late decisions of Q(margin / sigma), with "
        "the sign of the margin reversed for a zero.\n")

    header = ["Corner", "VDDA", "V_TH", "sigma", "Transistor estimate"]
    table = []
    for corner in corners:
        level = levels.get(corner)
        if level is None:
            table.append([corner, "no run", "", "", f"{estimates[corner]:.1f} dBm"])
            continue
        table.append([corner, f"{level['vdd']:.2f} V", f"{level['vth_v'] * 1e3:.2f} mV",
                      f"{level['sigma_v'] * 1e3:.3f} mV", f"{estimates[corner]:.1f} dBm"])
    out.append(list_table(header, table))

    out.append("BER waterfall\n-------------\n")
    strong = " and ".join(f"{power:.0f} dBm" for power in plan["code"]["strong_dbm"])
    out.append(
        f"The code is sent {code_trials} times at each power near the transistor estimate, in 0.1 dB "
        f"steps, and {plan['code']['strong_trials']} times at {strong}. The BER is the count of late "
        "decisions that differ from the bits sent, over the late decisions read. The BER 1e-3 point is "
        "interpolated in log10(BER) between the highest power whose BER is 1e-3 or more and the next "
        "power. Where that power counted no error, only the interval is given. A positive difference "
        "means that the model needs more power than the transistor estimate.\n")
    out.append(".. image:: ber_waterfall.png\n   :alt: BER against input power at tt, slow_cold and fast_hot\n")
    out.append("The picture is made by ``make ber-png`` from ``doc/model_records.csv``.\n")

    header = ["Corner", "Transistor estimate", "BER 1e-3, counted", "Difference", "BER 1e-3, predicted", "Difference"]
    table = []
    for corner in corners:
        cells = [corner, f"{estimates[corner]:.1f} dBm"]
        for column in ("counted", "predicted"):
            text, value = crossing_text(waterfall_points(rows, corner, column))
            cells += [text, "" if value is None else f"{value - estimates[corner]:+.2f} dB"]
        table.append(cells)
    out.append(list_table(header, table))

    header = ["Corner", "Power", "Seed", "Late errors / decisions", "BER", "Predicted BER", "Smallest late one margin"]
    table = []
    for row in rows:
        if row["case"] != "code":
            continue
        if failed(row):
            table.append([row["corner"], power_text(row["power_dbm"]), row["seed"], row["status"], "", "", ""])
            continue
        table.append([row["corner"], power_text(row["power_dbm"]), row["seed"],
                      ratio(row["second_errors"], row["second_decisions"]),
                      ber_text(row["second_errors"], row["second_decisions"]),
                      f"{float(row['second_predicted_ber']):.2e}", f"{row['min_one_margin_mv']} mV"])
    out.append(list_table(header, table))

    shifted = plan["offset"]
    step = shifted["sigmas"] * shifted["sigma_mv"]
    out.append("Comparator offset\n-----------------\n")
    out.append(
        f"The code is sent {shifted['trials']} times at each power with the model's offset at "
        f"-{step:.2f} mV and +{step:.2f} mV, {shifted['sigmas']:g} sigma of the offset from "
        f"{shifted['source']}, at every corner. A positive offset raises the trip point, so the "
        "model needs more power. The nominal rows are those of the BER waterfall, with zero offset.\n")
    header = ["Corner", "Offset", "BER 1e-3, counted", "BER 1e-3, predicted", "Against zero offset, predicted"]
    table = []
    for corner in corners:
        _, nominal = crossing_text(waterfall_points(rows, corner, "predicted"))
        for case, sign in (("offset_low", -1), ("offset_high", 1)):
            counted, _ = crossing_text(waterfall_points(rows, corner, "counted", case))
            predicted, value = crossing_text(waterfall_points(rows, corner, "predicted", case))
            moved = "" if value is None or nominal is None else f"{value - nominal:+.2f} dB"
            table.append([corner, f"{sign * step:+.2f} mV", counted, predicted, moved])
    out.append(list_table(header, table))

    flips = [f"flipped_{index}" for index in plan["flipped"]["bits"]]
    out.append("Wake-up probability\n-------------------\n")
    out.append(
        "IRQ is counted over the trials of the code, of the code with one bit inverted, and of silence, "
        "with CODE set to the code. Each inverted case is named by the CODE index flipped: "
        + join_words([flip_name(case) for case in flips]) + ". The code's trials are those of the BER "
        "waterfall.\n")
    header = ["Corner", "Power", "Code: IRQ / trials", "Seed"]
    for case in flips:
        header += [f"CODE[{case.split('_')[1]}] inverted: IRQ / trials", "Seed"]
    table = []
    for corner in corners:
        by_power = {}
        for row in rows:
            if row["corner"] == corner and row["case"] in ("code", *flips):
                by_power.setdefault(float(row["power_dbm"]), {})[row["case"]] = row
        for power in sorted(by_power):
            cells = [corner, power_text(power)]
            for case in ("code", *flips):
                row = by_power[power].get(case)
                if row is None:
                    cells += ["no run", ""]
                elif failed(row):
                    cells += [row["status"], row["seed"]]
                else:
                    cells += [ratio(row["irq"], row["trials"]), row["seed"]]
            table.append(cells)
    out.append(list_table(header, table))

    header = ["Corner", "Silence: IRQ / trials", "Decisions reading one", "Seed"]
    table = []
    for row in rows:
        if row["case"] != "silence":
            continue
        if failed(row):
            table.append([row["corner"], row["status"], "", row["seed"]])
            continue
        ones = row["first_errors"] + row["second_errors"]
        table.append([row["corner"], ratio(row["irq"], row["trials"]),
                      ratio(ones, row["first_decisions"] + row["second_decisions"]), row["seed"]])
    out.append(list_table(header, table))

    out.append("Sample phase\n------------\n")
    phase = plan["phase"]
    out.append(
        "The code's start is moved later by the shift, in steps over one clock period, so the two "
        "decisions of each bit move earlier in the bit. The table gives where they fall, their errors "
        "against the bits sent and IRQ, at the corner's transistor estimate "
        f"({phase['near_trials']} trials a shift) and at {phase['strong_dbm']:.0f} dBm "
        f"({phase['strong_trials']} trials a shift).\n")
    for corner in corners:
        out.append(f"{corner}\n{'~' * len(corner)}\n")
        header = ["Shift", "Decisions in the bit", "Power", "First: errors", "Second: errors", "IRQ / trials", "Seed"]
        table = []
        for row in rows:
            if row["corner"] != corner or row["case"] not in ("phase_near", "phase_strong"):
                continue
            shift = f"{float(row['shift_ns']) / 1e3:.2f} us"
            if failed(row):
                table.append([shift, "", power_text(row["power_dbm"]), row["status"], "", "", row["seed"]])
                continue
            places = f"{float(row['first_offset_ns']) / 1e3:.2f} us, {float(row['second_offset_ns']) / 1e3:.2f} us"
            table.append([shift, places, power_text(row["power_dbm"]),
                          ratio(row["first_errors"], row["first_decisions"]),
                          ratio(row["second_errors"], row["second_decisions"]),
                          ratio(row["irq"], row["trials"]), row["seed"]])
        out.append(list_table(header, table))

    out.append("Misses\n------\n")
    misses = record_misses(rows, plan)
    if misses:
        out.append("The runs below did not run, or miss a row that the whole receiver holds on transistors "
                   "(IRQ on the code at -30 dBm without a late decision error, no IRQ with one bit inverted, "
                   "no IRQ without input). They are kept as recorded.\n")
        out.extend(f"- {miss}\n" for miss in misses)
        out.append("")
    else:
        out.append("Every run ran. At -30 dBm the code woke the logic in every trial at every shift with no "
                   "late decision error, the code with one bit inverted never woke it, and silence never "
                   "woke it.\n")
    Path(path).write_text("\n".join(out))


def flip_name(case):
    index = int(case.split("_")[1])
    kind = FLIP_KINDS.get(index)
    return f"CODE[{index}]" + (f" ({kind})" if kind else "")


def record_misses(rows, plan):
    """Runs that failed, and strong-power or silent trials that the specification's rows would fail."""
    strong = plan["phase"]["strong_dbm"]
    misses = []
    for row in rows:
        case = CASES.get(row["case"]) or f"the code with {flip_name(row['case'])} inverted"
        where = f"{row['corner']}, {case}, {power_text(row['power_dbm'])}, shift {row['shift_ns']} ns"
        if failed(row):
            misses.append(f"{where}: {row['status']}")
            continue
        at_strong = row["power_dbm"] != "" and abs(float(row["power_dbm"]) - strong) < 1e-6
        if row["case"] in ("code", "phase_strong") and at_strong:
            if row["irq"] != row["trials"]:
                misses.append(f"{where}: IRQ in {row['irq']} of {row['trials']} trials")
            if row["second_errors"]:
                misses.append(f"{where}: {row['second_errors']} late decision errors")
        if row["case"].startswith("flipped_") and at_strong and row["irq"]:
            misses.append(f"{where}: IRQ in {row['irq']} of {row['trials']} trials")
        if row["case"] == "silence" and row["irq"]:
            misses.append(f"{where}: IRQ in {row['irq']} of {row['trials']} trials")
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan")
    parser.add_argument("out")
    parser.add_argument("csv")
    parser.add_argument("doc")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()

    try:
        plan = load_toml(arguments.plan)
        runs = plan_runs(plan, corner_supplies(plan["config"]))
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        image = compile_bench(out)
        parameters = {corner["name"]: Path(plan["parameters"].format(corner=corner["name"]))
                      for corner in plan["corner"]}
        absent = [str(path) for path in parameters.values() if not path.is_file()]
        if absent:
            raise RecordError(f"no parameter file {', '.join(absent)}: run make model")
    except (RecordError, KeyError) as error:
        print(f"model-records: {error}", file=sys.stderr)
        return 1

    rows = [None] * len(runs)
    levels = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {pool.submit(simulate, run, image, parameters[run.corner], out): index
                   for index, run in enumerate(runs)}
        for future in concurrent.futures.as_completed(futures):
            index = futures[future]
            row, level = future.result()
            rows[index] = row
            if level is not None:
                levels[runs[index].corner] = {**level, "vdd": runs[index].vdd}
            print(f"{runs[index].corner} {runs[index].name()}: {row['status']}", flush=True)

    state = git_state()
    write_csv(arguments.csv, rows, [
        f"Generated by make model-records with records/model_records.py on commit {state}. Do not edit.",
        "Real-number model with parameters from make model; seeds and trials per row.",
    ])
    write_rst(arguments.doc, plan, rows, levels, state)

    broken = [row for row in rows if failed(row)]
    for row in broken:
        print(f"model-records: {row['corner']} {row['case']} {row['power_dbm']}: {row['status']}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
