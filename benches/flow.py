#!/usr/bin/env python3
"""Control logic flow bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mqc.spice import cpu_seconds  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "mqc_logic.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
PLOT = ROOT / "scripts" / "plot_routed_logic.py"
STAGES = ("synth", "floorplan", "place", "cts", "route")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# Half the machine, at most four: the router's time falls with threads, and in
# a sign-off run three other benches share the machine.
NUM_CORES = max(1, min(4, (os.cpu_count() or 2) // 2))

# A slack this large means that no path was timed.
NO_PATH_PS = 1e6
# Stop after clock-tree synthesis when its worst setup slack is below this,
# because repair after global route recovers tens of ps, not an eighth of the
# reference period, and routing such a block takes most of the flow's time.
ROUTE_SLACK_FLOOR_PS = -500.0
CTS_SLACK = re.compile(r"^worst slack max (-?\d+(?:\.\d+)?)$", re.M)

MARKER_TYPE = re.compile(r"^\s*violation type: \S.*$")
MARKER_SOURCES = re.compile(r"^\s*srcs:.*$")
NUMBER = r"\s*-?\d+(?:\.\d+)?\s*"
MARKER_BOX = re.compile(rf"^\s*bbox = \({NUMBER},{NUMBER}\) - \({NUMBER},{NUMBER}\) on Layer \S+$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
REPORT_LINE = re.compile(r"^(setup_clean|antenna_nets|cells|area_um2|slack (?:slow|fast) (?:setup|hold)) "
                         r"(-?\d+(?:\.\d+)?)$")


class FlowFailed(Exception):
    pass


def drc_markers(text):
    """Markers in a detailed-route DRC report, three lines each."""
    lines = [line for line in text.splitlines() if line.strip()]
    patterns = (MARKER_TYPE, MARKER_SOURCES, MARKER_BOX)
    for index, line in enumerate(lines):
        if not patterns[index % 3].match(line):
            raise FlowFailed(f"unparsed line {index + 1} of the DRC report: {line.strip()!r}")
    if len(lines) % 3:
        raise FlowFailed("the DRC report ends inside a marker")
    return len(lines) // 3


def router_violations(log):
    """The violation count of the router's last iteration."""
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowFailed("the detailed-route log gives no violation count")
    return int(counts[-1])


def timing_report(text):
    """Figures of the timing session's report, every one present exactly once."""
    lines = text.splitlines()
    if not lines or lines[-1] != "end":
        raise FlowFailed("the timing report is cut short")
    found = {}
    for line in lines[:-1]:
        match = REPORT_LINE.match(line)
        if not match:
            raise FlowFailed(f"unparsed line of the timing report: {line!r}")
        name = match.group(1)
        if name in found:
            raise FlowFailed(f"'{name}' given twice in the timing report")
        found[name] = float(match.group(2))

    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            name = f"slack {corner} {check}"
            if name not in found:
                raise FlowFailed(f"the timing report has no {check} slack at the {corner} corner")
            if abs(found[name]) >= NO_PATH_PS:
                raise FlowFailed(f"no {check} path was timed at the {corner} corner")
            slacks[(corner, check)] = found[name]
    for name in ("setup_clean", "antenna_nets", "cells", "area_um2"):
        if name not in found:
            raise FlowFailed(f"the timing report has no '{name}'")
    return {"slacks": slacks, "setup_clean": found["setup_clean"] == 1,
            "antenna_nets": int(found["antenna_nets"]), "cells": int(found["cells"]),
            "area_um2": found["area_um2"]}


def worst(values):
    """The corner with the least slack, and that slack."""
    if not values:
        raise FlowFailed("no corner to pick from")
    corner = min(values, key=lambda name: values[name])
    return corner, values[corner]


def make(folder, target, log):
    """Run one ORFS target with its output in log."""
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", f"NUM_CORES={NUM_CORES}", target]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowFailed(f"make {target} exited with {done.returncode}:\n" + "\n".join(tail))


def variable(folder, name):
    """One variable as the ORFS Makefile sets it for this design."""
    log = folder / f"print_{name}.log"
    make(folder, f"print-{name}", log)
    for line in log.read_text().splitlines():
        if line.startswith(f"{name}: "):
            value = line[len(name) + 2:].split()
            if value:
                return value
    raise FlowFailed(f"ORFS gives no value for {name}")


def read(path, what):
    if not path.is_file():
        raise FlowFailed(f"no {what} ({path})")
    return path.read_text(errors="replace")


def cts_slack(reports):
    """Worst setup slack of the clock-tree stage's final report."""
    found = CTS_SLACK.findall(read(reports / "4_cts_final.rpt", "clock-tree report"))
    if len(found) != 1:
        raise FlowFailed(f"the clock-tree report gives {len(found)} worst setup slacks, one expected")
    return float(found[0])


def time_block(folder, results, reports):
    """Time the routed block at both corners in a session of its own."""
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowFailed(f"the flow left no {name}")
    report = folder / "timing.rpt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ,
                       MQC_RESULTS=str(results), MQC_SDC=str(SDC), MQC_REPORT=str(report),
                       MQC_ANTENNA_REPORT=str(reports / "final_antennas.rpt"),
                       MQC_SLOW_LIBS=" ".join(variable(folder, "SLOW_LIB_FILES")),
                       MQC_FAST_LIBS=" ".join(variable(folder, "FAST_LIB_FILES")))
    log = folder / "timing.log"
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)], cwd=folder,
                              env=environment, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.startswith(("[ERROR", "Error"))]
    if done.returncode != 0 or errors:
        raise FlowFailed(f"the timing session failed: {errors[0] if errors else done.returncode}")
    result = timing_report(read(report, "timing report"))
    if not result["setup_clean"]:
        warnings = [line for line in text.splitlines() if line.startswith("Warning: There")]
        raise FlowFailed("check_setup is not clean: " + "; ".join(warnings or ["see timing.log"]))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", type=Path, help="also draw the routed block into this PNG")
    options = parser.parse_args()

    if not os.environ.get("FLOW_HOME"):
        raise FlowFailed("FLOW_HOME is not set")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("results", "logs", "reports", "objects"):
        shutil.rmtree(folder / name, ignore_errors=True)
    platform = Path("asap7") / "mqc_logic" / "base"
    results = folder / "results" / platform
    reports = folder / "reports" / platform
    logs = folder / "logs" / platform

    # run the stock flow a stage at a time
    # The last stage stops at the final report, which writes 6_final.odb and
    # the extracted 6_final.spef. The merged GDS is made only for the plot.
    started = time.time()
    targets = [(stage, stage) for stage in STAGES] + [("report", str(logs / "6_report.log"))]
    for name, target in targets:
        begun = time.time()
        make(folder, target, folder / f"make_{name}.log")
        print(f"flow: {name} done in {time.time() - begun:.0f} s", flush=True)

        # give up before routing a block that misses setup by far
        if name == "cts":
            slack = cts_slack(reports)
            if slack < ROUTE_SLACK_FLOOR_PS:
                print(f"flow: stopped after cts, worst setup slack {slack:.2f} ps is below "
                      f"{ROUTE_SLACK_FLOOR_PS:.0f} ps, so the block is not routed", flush=True)
                print("# setup_slack_ps: worst setup slack after clock-tree synthesis; no routed figure is made")
                print(f"setup_slack_ps = {slack:.2f}")
                print(f"cpu_seconds = {cpu_seconds():.0f}", flush=True)
                return

    # count what the router and the antenna check left
    markers = drc_markers(read(reports / "5_route_drc.rpt", "DRC report"))
    counted = router_violations(read(logs / "5_2_route.log", "detailed-route log"))
    if counted != markers:
        raise FlowFailed(f"the router counted {counted} violations and its report holds {markers}")
    result = time_block(folder, results, reports)
    print(f"flow: timed in {time.time() - started:.0f} s from the start", flush=True)

    # Route violations are the DRC markers of the final detailed route (5_route_drc.rpt)
    # and the nets that check_antennas finds on 6_final.odb.
    slacks = result["slacks"]
    print(f"drc_markers = {markers}")
    print(f"antenna_nets = {result['antenna_nets']}")
    print(f"route_violations = {markers + result['antenna_nets']}")
    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ps = {slacks[(corner, check)]:.2f}")
        corner, slack = worst({corner: slacks[(corner, check)] for corner in CORNERS})
        print(f"{check}_slack_ps = {slack:.2f}")
        print(f"flow: worst {check} slack at the {corner} corner", flush=True)
    print(f"cells = {result['cells']}")
    print(f"area_um2 = {result['area_um2']:.2f}")
    print(f"cpu_seconds = {cpu_seconds():.0f}", flush=True)

    if options.plot:
        make(folder, "gds", folder / "make_gds.log")
        subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(PLOT), str(results / "6_final.gds"),
                        str(options.plot)], check=True)


if __name__ == "__main__":
    try:
        main()
    except (FlowFailed, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"flow: {error}")
