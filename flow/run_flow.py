#!/usr/bin/env python3
# readout_ctrl through the OpenROAD flow
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = WORK / "{kind}" / "sky130hd" / "readout_ctrl" / "base"
CORNERS = ("slow", "fast")


def corner_slacks(text):
    """Map (corner, 'setup'|'hold') to the worst slack in ns from 6_corner_slack.rpt."""
    slacks = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = re.fullmatch(r"corner (\S+)", line)
        if match:
            corner = match.group(1)
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if not match or corner is None:
            raise ValueError(f"unexpected line in the slack report: {line!r}")
        check = "setup" if match.group(1) == "max" else "hold"
        key = (corner, check)
        if key in slacks:
            raise ValueError(f"{check} slack of corner {corner} given twice")
        value = float(match.group(2))
        if value != value or abs(value) > 1e6:
            raise ValueError(f"{check} slack of corner {corner} is not a slack: {match.group(2)}")
        slacks[key] = value
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise ValueError(f"no {check} slack for corner {corner}")
    return slacks


def route_violations(metrics):
    """Detailed-route DRC errors plus antenna nets from the route stage's metrics."""
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise ValueError(f"route metrics lack {key}")
        value = metrics[key]
        if not isinstance(value, int) or value < 0:
            raise ValueError(f"{key} is not a count: {value!r}")
        total += value
    return total


def run_flow():
    shutil.rmtree(WORK, ignore_errors=True)
    home = WORK / "home"
    home.mkdir(parents=True)

    # Keep the tools' scratch inside the run folder
    # Yosys caches merged Liberty files under TMPDIR and Qt makes XDG_RUNTIME_DIR, both in /tmp by default.
    scratch = WORK / "tmp"
    scratch.mkdir()
    runtime = WORK / "runtime"
    runtime.mkdir(mode=0o700)
    env = dict(os.environ, PROJECT_ROOT=str(ROOT), HOME=str(home), TMPDIR=str(scratch),
               XDG_RUNTIME_DIR=str(runtime))
    command = [
        "make", "-C", os.environ["FLOW_HOME"],
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={WORK}",
    ]
    print("run_flow: ORFS on sky130hd, about five minutes on one thread", flush=True)
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"the flow exited with {result.returncode}, see {WORK / 'flow.log'}")


def main():
    if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        raise RuntimeError("FLOW_HOME and PDK_ROOT must be set")
    run_flow()

    # Read the flow's reports
    reports = Path(str(STAGE).format(kind="reports"))
    logs = Path(str(STAGE).format(kind="logs"))
    slacks = corner_slacks((reports / "6_corner_slack.rpt").read_text())
    violations = route_violations(json.loads((logs / "5_2_route.json").read_text()))

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[(corner, 'setup')]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[(corner, 'hold')]:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
