#!/usr/bin/env python3
# =============================================================================
# run.py  ORFS flow of range_ctrl with corner timing
# =============================================================================
"""Runs the stock OpenROAD flow on range_ctrl, then times the routed design at
the slow and the fast corner, one corner to a session, and prints
slack_slow_ns, slack_fast_ns and route_violations.

Usage: flow/run.py [--keep]

Any failed step, missing report or unreadable line ends the run with exit
status 1 and no figure.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
FLOW_SOURCE = ROOT / "flow"
WORK_HOME   = ROOT / "build" / "flow"
CONFIG      = FLOW_SOURCE / "config.mk"
SDC         = FLOW_SOURCE / "constraint.sdc"
TIMING_TCL  = FLOW_SOURCE / "timing.tcl"
CORNERS     = ("slow", "fast")
NUM_CORES   = "2"


class FlowError(Exception):
    pass


def make_command(flow_home, *targets):
    return ["make", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={NUM_CORES}", *targets]


def flow_variables(flow_home, names):
    command = make_command(flow_home, *(f"print-{name}" for name in names))
    result = subprocess.run(command, cwd=WORK_HOME, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print- failed:\n{result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def run_logged(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=WORK_HOME, env=env,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"{' '.join(command[:2])} exited {result.returncode}, "
                        f"see {log}\n" + "\n".join(tail))
    return log.read_text(errors="replace")


def existing(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------

def route_violations(log_dir, reports_dir):
    log = existing(log_dir / "5_2_route.log").read_text(errors="replace")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the detailed router did not complete")
    lines = [line for line in log.splitlines() if "DRT-0199" in line]
    if not lines:
        raise FlowError("no violation count in 5_2_route.log")
    match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", lines[-1].strip())
    if not match:
        raise FlowError(f"unreadable violation count: {lines[-1].strip()}")
    final = int(match.group(1))

    # The router writes an empty report when it ends clean.
    report = existing(reports_dir / "5_route_drc.rpt").read_text(errors="replace")
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and listed == 0:
        raise FlowError("5_route_drc.rpt holds no readable violation")
    if listed != final:
        raise FlowError(f"the router log counts {final} violations, "
                        f"5_route_drc.rpt lists {listed}")
    return final


# -----------------------------------------------------------------------------
# Corner timing
# -----------------------------------------------------------------------------

def corner_slack(corner, liberty, results_dir, timing_dir):
    env = dict(os.environ,
               FLOW_RESULTS=str(results_dir),
               FLOW_CORNER=corner,
               FLOW_LIBERTY=" ".join(liberty),
               FLOW_SDC=str(SDC),
               FLOW_REPORT=str(timing_dir / f"{corner}.rpt"))
    output = run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING_TCL)],
                        timing_dir / f"{corner}.log", env)
    pattern = rf"^corner {corner} setup_ns (\S+) hold_ns (\S+)$"
    found = re.findall(pattern, output, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"no slack line for corner {corner} in {timing_dir / (corner + '.log')}")
    try:
        setup, hold = (float(value) for value in found[0])
    except ValueError:
        raise FlowError(f"unreadable slack at corner {corner}: {found[0]}") from None
    return setup, hold


def design_size(log_dir):
    metrics = json.loads(existing(log_dir / "6_report.json").read_text())
    keys = ("finish__design__instance__count", "finish__design__instance__area",
            "finish__design__die__area")
    return [metrics.get(key, "?") for key in keys]


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--keep", action="store_true",
                        help="reuse the results of an earlier run")
    arguments = parser.parse_args()

    start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    os.environ["FLOW_HOME"] = flow_home

    # Stale results would be timed as if they were new, so the folders the
    # flow writes are removed first.
    if not arguments.keep:
        for folder in ("logs", "objects", "reports", "results", "timing"):
            shutil.rmtree(WORK_HOME / folder, ignore_errors=True)
    timing_dir = WORK_HOME / "timing"
    timing_dir.mkdir(parents=True, exist_ok=True)

    run_logged(make_command(flow_home), WORK_HOME / "flow.log")

    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = flow_variables(flow_home, names)
    results_dir = Path(variables["RESULTS_DIR"][0])
    log_dir     = Path(variables["LOG_DIR"][0])
    reports_dir = Path(variables["REPORTS_DIR"][0])
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        existing(results_dir / name)

    violations = route_violations(log_dir, reports_dir)
    slack = {}
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"]
        setup, hold = corner_slack(corner, liberty, results_dir, timing_dir)
        slack[corner] = min(setup, hold)
        print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)

    cells, area, die = design_size(log_dir)
    print(f"{cells} cells, {area} um^2 of cells on a {die} um^2 die, "
          f"{time.monotonic() - start:.0f} s", file=sys.stderr)

    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(1)
