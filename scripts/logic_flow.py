#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_flow.py   calctl through the OpenROAD flow on sky130hd
# ---------------------------------------------------------------------------

import json
import math
import os
import shutil
import subprocess
import sys
import time

ROOT          = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG        = os.path.join(ROOT, "flow", "calctl", "config.mk")
DEFAULT_WORK  = os.path.join(ROOT, "build", "flow", "calctl")
PLATFORM      = "sky130hd"
DESIGN        = "calctl"
VARIANT       = "base"
CORNERS       = ("slow", "fast")
TOOLS         = ("make", "yosys", "openroad", "klayout")
FLOW_FOLDERS  = ("logs", "objects", "reports", "results")
SLACK_HEADER  = ["corner", "setup_ns", "hold_ns"]
SLACK_BOUND   = 1e6   # ns, beyond any real slack (OpenSTA gives 1e30 where no path is timed)
ROUTE_METRIC  = "detailedroute__route__drc_errors"
CELL_METRIC   = "finish__design__instance__count__stdcell"
LOG_TAIL      = 20


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report readers
# ---------------------------------------------------------------------------

def read_corner_slack(path):
    """Setup and hold slack in ns of each corner, from the report that
    flow/calctl/corner_slack.tcl writes in the final stage."""
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    if not lines or lines[0][1] != SLACK_HEADER:
        raise FlowError(f"{path}: no header line '{' '.join(SLACK_HEADER)}'")

    slack = {}
    for number, fields in lines[1:]:
        if len(fields) != 3:
            raise FlowError(f"{path}:{number}: expected a corner and two slacks")
        corner = fields[0]
        try:
            setup, hold = float(fields[1]), float(fields[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: unreadable slack") from None
        for value in (setup, hold):
            if not math.isfinite(value) or abs(value) >= SLACK_BOUND:
                raise FlowError(f"{path}:{number}: slack {value} means no timed path")
        if corner in slack:
            raise FlowError(f"{path}:{number}: corner {corner} given twice")
        slack[corner] = (setup, hold)

    if sorted(slack) != sorted(CORNERS):
        raise FlowError(f"{path}: corners {sorted(slack)}, expected {sorted(CORNERS)}")
    return slack


def worst_slack(slack):
    """Worst setup and worst hold slack over the corners."""
    return (min(setup for setup, _ in slack.values()),
            min(hold for _, hold in slack.values()))


def read_metric(path, name):
    """One integer metric of a stage's JSON file."""
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unreadable JSON ({error})") from None
    if not isinstance(metrics, dict) or name not in metrics:
        raise FlowError(f"{path}: no metric {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {name} is {value!r}, not a count")
    return value


def read_route_violations(path):
    """Violations left by the last pass of the detailed router."""
    return read_metric(path, ROUTE_METRIC)


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    makefile = os.path.join(home, "Makefile")
    if not os.path.isfile(makefile):
        raise FlowError(f"{makefile}: missing")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    return makefile


def flow_environment():
    environment = dict(os.environ)

    # Yosys's abc hangs on a long temporary path.
    environment["TMPDIR"] = "/tmp"

    # A caller's make must not hand its jobs or variables down to the flow.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def run_flow(work, log_path):
    makefile = flow_home()
    if not os.path.isfile(CONFIG):
        raise FlowError(f"{CONFIG}: missing")

    # fresh run
    for folder in FLOW_FOLDERS:
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)

    command = ["make", "-f", makefile,
               f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}"]
    start = time.monotonic()
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n\n")
        log.flush()
        result = subprocess.run(command, cwd=work, env=flow_environment(),
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start

    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.readlines()[-LOG_TAIL:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"the flow stopped with exit code {result.returncode} after "
                        f"{seconds:.0f} s (log in {log_path})")
    return seconds


def stage_path(work, kind, name):
    return os.path.join(work, kind, PLATFORM, DESIGN, VARIANT, name)


def write_summary(path, seconds, cells, slack, violations):
    with open(path, "w") as handle:
        handle.write(f"calctl on {PLATFORM}: {seconds:.0f} s of wall time, "
                     f"{cells} cells with taps, without fill\n\n")
        handle.write(f"{'corner':<8} {'setup_ns':>12} {'hold_ns':>12}\n")
        for corner in CORNERS:
            setup, hold = slack[corner]
            handle.write(f"{corner:<8} {setup:>12.4f} {hold:>12.4f}\n")
        handle.write(f"\nroute violations: {violations}\n")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    work = os.environ.get("SIGNOFF_DIR") or DEFAULT_WORK
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)

    try:
        seconds = run_flow(work, os.path.join(work, "flow.log"))
        slack = read_corner_slack(stage_path(work, "reports", "6_corner_slack.rpt"))
        violations = read_route_violations(stage_path(work, "logs", "5_2_route.json"))
        cells = read_metric(stage_path(work, "logs", "6_report.json"), CELL_METRIC)
    except FlowError as error:
        sys.stderr.write(f"logic_flow: {error}\n")
        return 1

    setup, hold = worst_slack(slack)
    write_summary(os.path.join(work, "flow_summary.txt"), seconds, cells, slack, violations)
    sys.stderr.write(f"logic_flow: {seconds:.0f} s, {cells} cells, summary in {work}\n")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
