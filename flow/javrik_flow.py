import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "javrik.sdc"
DESIGN = "javrik_logic"
CORNERS = ["slow", "fast"]

TIMING = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
read_sdc {sdc}
set_propagated_clock [all_clocks]
puts "javrik setup [sta::worst_slack -max]"
puts "javrik hold [sta::worst_slack -min]"
puts "javrik antenna [check_antennas]"
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {status}, see {log}")
    return Path(log).read_text(errors="replace")


def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        fail(f"expected one {what}, found {len(found)}")
    return found[0]


def router_violations(report, log):
    # an empty report means a clean route
    count = 0
    for line in report.read_text().splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"\s*(srcs:|bbox\s*=|congestion information)", line):
            fail(f"unparsed line in {report.name}: {line}")
    last = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log.read_text())
    if not last:
        fail(f"no violation count in {log.name}")
    if int(last[-1]) != count:
        fail(f"{report.name} lists {count} violations, the router's log {last[-1]}")
    return count


def drc_items(database):
    root = ElementTree.parse(database).getroot()
    descriptions = {}
    for category in root.iter("category"):
        descriptions[category.findtext("name")] = category.findtext("description") or ""
    geometry = density = 0
    for item in root.iter("item"):
        name = item.findtext("category", "").strip("'")
        if name not in descriptions:
            fail(f"unknown DRC category {name}")
        # global density and coverage rules are met by the chip's fill, not the macro
        if re.search(r"density|coverage", descriptions[name]):
            density += 1
        else:
            geometry += 1
    return geometry, density


def corner_timing(log, corner):
    warnings = re.findall(r"^(?:Warning|\[WARNING|\[ERROR).*$", log, re.MULTILINE)
    if warnings:
        fail(f"timing at {corner} warned: {warnings[0]}")
    setup = float(single(r"^javrik setup (\S+)$", log, f"setup slack at {corner}"))
    hold = float(single(r"^javrik hold (\S+)$", log, f"hold slack at {corner}"))
    antennas = int(single(r"^javrik antenna (\d+)$", log, f"antenna count at {corner}"))

    # OpenSTA gives a huge slack where no path was timed
    for name, slack in (("setup", setup), ("hold", hold)):
        if not abs(slack) < 1e6:
            fail(f"{name} slack at {corner} is {slack} ns, so no path was timed")
    return min(setup, hold), setup, hold, antennas


def main():
    if len(sys.argv) > 1:
        work = Path(sys.argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()
    if not work.is_relative_to(ROOT / "build"):
        fail(f"run folder {work} is not under build/")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    flow_home = Path(os.environ["FLOW_HOME"])
    results = work / "results" / "ihp-sg13g2" / DESIGN / "base"
    reports = work / "reports" / "ihp-sg13g2" / DESIGN / "base"
    logs = work / "logs" / "ihp-sg13g2" / DESIGN / "base"

    # stock flow, synthesis to GDS and the kit's minimal DRC deck
    start = time.monotonic()
    make = run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                "NUM_CORES=2", "all", "drc"] + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS],
               work / "make.log")

    # routing and DRC
    routed = router_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    geometry, density = drc_items(reports / "6_drc.lyrdb")

    # timing, one corner a session
    figures = {}
    for corner in CORNERS:
        liberty = single(rf"^{corner.upper()}_LIB_FILES: (\S+)\s*$", make, f"{corner} Liberty file")
        script = work / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(liberty=liberty, results=results, sdc=SDC))
        log = run(["openroad", "-exit", "-no_splash", "-threads", "1", str(script)], work / f"timing_{corner}.log")
        figures[corner] = corner_timing(log, corner)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    antennas = max(figures[corner][3] for corner in CORNERS)
    print(f"route_violations = {routed + antennas + geometry}")
    for corner in CORNERS:
        worst, setup, hold, _ = figures[corner]
        print(f"slack_{corner}_ns = {worst:.4f}")
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
    print(f"router_violations = {routed}")
    print(f"antenna_violations = {antennas}")
    print(f"drc_errors = {geometry}")
    print(f"drc_density_items = {density}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
