#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "sequencer_flow"
RESULTS = "ihp-sg13g2/sequencer/base"


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def metric(path, key):
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"can't read {path}: {error}")
    value = data.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        fail(f"{path} has no number under {key}")
    return value


def worst_setup_from_report(path):
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"can't read {path}: {error}")
    found = re.findall(r"^worst slack max (-?[0-9.]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{path} has {len(found)} 'worst slack max' lines, expected one")
    return float(found[0])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # the flow's own lvs target fails as installed, so the run stops at finish
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"NUM_CORES={os.environ.get('FLOW_CORES', '2')}", "finish"]
    start = time.monotonic()
    with open(WORK / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=WORK, stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time: {children.ru_utime + children.ru_stime:.1f} s, wall time: {wall:.1f} s")
    if status != 0:
        fail(f"the flow stopped with status {status}, see {WORK / 'flow.log'}")

    logs = WORK / "logs" / RESULTS
    reports = WORK / "reports" / RESULTS
    if not (WORK / "results" / RESULTS / "6_final.odb").is_file():
        fail("the flow wrote no 6_final.odb")

    # Both slacks are the worst over the slow and fast corners of the final timing.
    setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
    reported = worst_setup_from_report(reports / "6_finish.rpt")
    if abs(reported - setup) > 0.01:
        fail(f"6_finish.rpt gives a setup slack of {reported} ns and its metrics {setup} ns")
    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {int(violations)}")


if __name__ == "__main__":
    main()
