#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py   ORFS flow of the controller and its figures
# ----------------------------------------------------------------------------

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "flow" / "config.mk"
STA     = ROOT / "flow" / "sta.tcl"
DESIGN  = Path("sky130hd") / "damsac_ctrl" / "base"
CORNERS = ("slow", "fast")
NUMBER  = r"(-?\d+(?:\.\d+)?)"


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except ValueError:
        raise FlowError(f"{path}: not JSON") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if type(value) is not int or value < 0:
        raise FlowError(f"{path}: no count under {key}")
    return value


def read_one(text, pattern, path, convert):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{path}: {len(found)} lines match {pattern!r}, not one")
    return convert(found[0])


def read_sta(path):
    text = read_text(path)
    return {
        "setup":    read_one(text, rf"^worst slack max {NUMBER}$", path, float),
        "hold":     read_one(text, rf"^worst slack min {NUMBER}$", path, float),
        "antenna":  read_one(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.$", path, int),
        "unrouted": read_one(text, r"^unrouted nets (\d+)$", path, int),
    }


def figures(logs):
    drc = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    sta = {corner: read_sta(logs / f"sta_{corner}.log") for corner in CORNERS}
    antenna = max(report["antenna"] for report in sta.values())
    unrouted = max(report["unrouted"] for report in sta.values())

    result = {
        "drc_violations":     drc,
        "antenna_violations": antenna,
        "unrouted_nets":      unrouted,
        "violations":         drc + antenna + unrouted,
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = sta[corner]["setup"]
        result[f"hold_slack_{corner}_ns"] = sta[corner]["hold"]
    return result


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow(work):
    if work.exists() and any(work.iterdir()):
        raise FlowError(f"{work} is not empty")
    work.mkdir(parents=True, exist_ok=True)

    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    steps = [("finish", make + ["finish"], {})]
    for corner in CORNERS:
        command = make + ["run", f"RUN_SCRIPT={STA}", f"RUN_LOG_NAME_STEM=sta_{corner}"]
        steps.append((f"sta_{corner}", command, {"STA_CORNER": corner}))

    log = work / "make.log"
    with open(log, "w") as out:
        for name, command, extra in steps:
            status = subprocess.run(command, cwd=work, env=dict(env, **extra),
                                    stdout=out, stderr=subprocess.STDOUT).returncode
            if status:
                raise FlowError(f"{name} failed with status {status}, see {log}")


def main(argv):
    if len(argv) != 2:
        print("usage: flow.py WORK_DIR", file=sys.stderr)
        return 2

    start = time.monotonic()
    try:
        work = Path(argv[1]).resolve()
        run_flow(work)
        result = figures(work / "logs" / DESIGN)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime
    print(f"flow: {time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU, in {work}")
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
