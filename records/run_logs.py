"""Figures, views and CPU times of the runs that signoff sim leaves behind."""

import csv
import math
import re
import subprocess
import tomllib
from pathlib import Path

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
VIEWS = {"layout": "extracted", "schematic": "schematic"}


class RecordError(Exception):
    pass


def source_commit():
    """The commit whose sources the runs used, as git names it in this checkout."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot name the commit of the sources: {error}")
    return f"commit {commit} with uncommitted changes" if changed else f"commit {commit}"


def load_config(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def run_log(folder, bench, corner, name="run.log"):
    """A deck's output is run.log, and a command's is command.log."""
    return Path(folder) / "spec" / bench / corner / name


def printed_values(path, name):
    """Every value printed as 'name = number' in a run log, in order."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        raise RecordError(f"no run log at {path}") from None

    # an ngspice error voids the run even when a figure was printed before it
    for line in text.splitlines():
        if line.startswith("Error") or "error:" in line.lower():
            raise RecordError(f"ngspice error in {path}: {line.strip()[:80]}")

    values = []
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) == name:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RecordError(f"{name} is '{match.group(2)}' in {path}") from None
            if not math.isfinite(value):
                raise RecordError(f"{name} is {value} in {path}")
            values.append(value)
    if not values:
        last = [line.strip() for line in text.splitlines() if line.strip()]
        ending = f", and the log ends with '{last[-1][:80]}'" if last else ", and the log is empty"
        raise RecordError(f"{name} is not printed in {path}{ending}")
    return values


def margin(value, low=None, high=None):
    """Distance inside the limit, negative when the value misses it."""
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    if not margins:
        raise RecordError("a limit needs a min or a max")
    return min(margins)


def worst(values, low=None, high=None):
    return min(values, key=lambda value: margin(value, low, high))


def figure(path, name, low=None, high=None):
    """The worst value printed under name, when a run prints it more than once."""
    return worst(printed_values(path, name), low, high)


def cpu_seconds(path):
    """User plus system time from the file that GNU time wrote for the run."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise RecordError(f"no CPU time at {path}") from None

    # GNU time creates its file when the run starts and fills it when the run ends
    if not lines:
        raise RecordError(f"the run had not ended when the table was written ({path} is empty)")
    for line in lines:
        words = line.split()
        if words and words[0] == "cpu_seconds":
            try:
                return float(words[1]) + float(words[2])
            except (IndexError, ValueError):
                raise RecordError(f"garbled CPU time in {path}: '{line.strip()}'") from None
    raise RecordError(f"no CPU time in {path}")


def view(folder, row, corner):
    """Extracted or schematic, as signoff recorded the netlist of the row's run."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                if entry.get("row") == row and entry.get("where") == corner:
                    if entry.get("netlist") in VIEWS:
                        return VIEWS[entry["netlist"]]
    except OSError:
        pass

    # a run that printed no value leaves no line in values.csv, but its summary names the netlists
    summary = Path(str(folder) + ".out")
    try:
        text = summary.read_text(errors="replace").lower()
    except OSError:
        raise RecordError(f"no record of the netlists for {folder}") from None
    if "extracted netlists" in text:
        return "extracted"
    if "schematic" in text:
        return "schematic"
    raise RecordError(f"no record of the netlists for {folder}")


def limit_text(low=None, high=None, unit=""):
    suffix = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{suffix}"
    if low is not None:
        return f"at least {low:g}{suffix}"
    return f"at most {high:g}{suffix}"


def list_table(header, rows, indent=""):
    lines = [f"{indent}.. list-table::", f"{indent}   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"{indent}   * - {cells[0]}")
        lines.extend(f"{indent}     - {cell}" for cell in cells[1:])
    return lines
