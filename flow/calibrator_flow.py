#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calibrator_flow.py    Calibrator through the stock OpenROAD flow
# ----------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "calibrator_flow"
STAGE = Path("sky130hd") / "calibrator" / "base"

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATE = 0.05

# A slack this large means that no path was timed at that corner.
UNTIMED_NS = 1e6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^(\w+)\s+(setup|hold)\s+({NUMBER})$")
DERATE_LINE = re.compile(rf"^set_timing_derate\s+(-early|-late)\s+({NUMBER})\s*$")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable route metrics {path}: {error}")
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"no violation count in {path}")
    return count


def corner_slacks(path):
    slacks = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ReportError(f"unparsed line in {path}: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in slacks:
            raise ReportError(f"{corner} {check} given twice in {path}")
        slacks[(corner, check)] = value
    return slacks


def worst_slacks(slacks):
    worst = {}
    for check in CHECKS:
        values = []
        for corner in CORNERS:
            value = slacks.get((corner, check))
            if value is None:
                raise ReportError(f"no {check} slack at the {corner} corner")
            if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
                raise ReportError(f"{check} at the {corner} corner has no timed path")
            values.append(value)
        worst[check] = min(values)
    return worst


def derates(sdc_text):
    found = {}
    for line in sdc_text.splitlines():
        match = DERATE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if "-early" not in found or "-late" not in found:
        raise ReportError("final constraints carry no early and late derate")
    if found["-early"] > 1 - DERATE + 1e-9 or found["-late"] < 1 + DERATE - 1e-9:
        raise ReportError(f"derates {found['-early']} and {found['-late']} are under 5%")
    return found["-early"], found["-late"]


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow(source):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold the stock flow")

    # Stale reports must never be read as this run's.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Yosys's abc can hang under a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp", CALIBRATOR_SOURCE=str(source))
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "finish"]
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=WORK, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = (WORK / "flow.log").read_text().splitlines()[-20:]
        print("\n".join(tail))
        raise ReportError(f"flow stopped with exit code {result.returncode}")


def main():
    source = Path(os.environ.get("CALIBRATOR_SOURCE", ROOT / "logic" / "calibrator.sv")).resolve()
    try:
        if not source.is_file():
            raise ReportError(f"missing source {source}")
        run_flow(source)

        violations = route_violations(WORK / "logs" / STAGE / "5_2_route.json")
        derates(read_text(WORK / "results" / STAGE / "6_final.sdc"))
        worst = worst_slacks(corner_slacks(WORK / "reports" / STAGE / "6_corner_slack.rpt"))
    except ReportError as error:
        print(f"calibrator_flow: {error}")
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
