import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "ctrl_config.mk"
CORNERS_TCL = ROOT / "flow" / "ctrl_flow.tcl"
VARIANT = Path("ihp-sg13g2") / "winc_ctrl" / "base"
PERIOD_NS = 20.0


class FlowError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}")
    if done.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-40:])
        raise FlowError(f"{tail}{' '.join(command[:2])} exit status {done.returncode}, log {log}")
    return log.read_text(errors="replace")


def route_violations(work):
    metrics = work / "logs" / VARIANT / "5_2_route.json"
    report = work / "reports" / VARIANT / "5_route_drc.rpt"
    try:
        count = int(json.loads(metrics.read_text())["detailedroute__route__drc_errors"])
        listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    except (OSError, KeyError, ValueError) as error:
        raise FlowError(f"routing violations not read: {error}")

    # Take the larger count if the metric and the report ever disagree.
    if listed != count:
        sys.stderr.write(f"ctrl_flow: {metrics.name} gives {count} violations, {report.name} lists {listed}\n")
    return max(count, listed)


def corner_slacks(work, make):
    listing = run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], work / "libraries.log")
    env = dict(os.environ, CTRL_RESULTS=str(work / "results" / VARIANT))
    for corner in ("SLOW", "FAST"):
        found = re.search(rf"^{corner}_LIB_FILES: (.+)$", listing, re.MULTILINE)
        if not found or not found.group(1).split():
            raise FlowError(f"{corner}_LIB_FILES not read from the flow")
        env[f"{corner}_LIB_FILES"] = found.group(1).strip()

    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "2", str(CORNERS_TCL)]
    text = run(command, work / "corners.log", env)

    slacks = {}
    for corner, path, value in re.findall(r"^worst (slow|fast) (max|min) (\S+)$", text, re.MULTILINE):
        slack = float(value)
        # OpenSTA gives a huge slack where no path is timed
        if not math.isfinite(slack) or abs(slack) > 10 * PERIOD_NS:
            raise FlowError(f"no timed {path} path at the {corner} corner (slack {value})")
        slacks[corner, path] = slack
    if len(slacks) != 4:
        raise FlowError(f"slacks read for {sorted(slacks)} only, log {work / 'corners.log'}")
    return slacks


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        sys.stderr.write("ctrl_flow: FLOW_HOME does not hold the OpenROAD flow\n")
        return 1
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_flow").resolve()
    if work == flow_home.resolve() or flow_home.resolve() in work.parents:
        sys.stderr.write(f"ctrl_flow: work folder {work} lies inside FLOW_HOME\n")
        return 1
    work.mkdir(parents=True, exist_ok=True)

    # A fresh run each time, so that no stage is taken from an older configuration
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage, ignore_errors=True)

    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]
    started = time.monotonic()
    try:
        run(make, work / "flow.log")
        seconds = time.monotonic() - started
        violations = route_violations(work)
        slacks = corner_slacks(work, make)
    except FlowError as error:
        sys.stderr.write(f"ctrl_flow: {error}\n")
        return 1

    for corner in ("slow", "fast"):
        print(f"{corner} corner: setup slack {slacks[corner, 'max']:.4f} ns, hold slack {slacks[corner, 'min']:.4f} ns")
    print(f"flow run {seconds:.0f} s")
    print(f"drc_violations = {violations}")
    print(f"slack_slow_ns = {min(slacks['slow', 'max'], slacks['slow', 'min']):.4f}")
    print(f"slack_fast_ns = {min(slacks['fast', 'max'], slacks['fast', 'min']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
