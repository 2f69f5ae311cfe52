#!/usr/bin/env python3
"""OpenROAD flow of the trim decoder on sky130hd, printed as its slack and routing figures."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
WORK = os.path.join(ROOT, "build", "flow")
DESIGN = os.path.join("sky130hd", "culvref_trim", "base")
CORES = 2

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"

# The text reports give slack to 10 ps and the metrics to 10 fs; both must agree.
REPORT_DIGITS = 0.0051

# The timer reports a slack of 1e30 where no path is constrained.
UNTIMED_NS = 1e3


def fail(message):
    sys.exit(f"flow: {message}")


def read(path):
    if not os.path.isfile(path):
        raise ValueError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def metric(path, key):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}")
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path} has no finite {key}")
    return value


def section(report, title):
    """Body of one '==== / finish TITLE / ----' section of a report_metrics file."""
    match = re.search(rf"^finish {re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", report, re.M | re.S)
    if not match:
        raise ValueError(f"the final report has no section '{title}'")
    return match.group(1)


def figures(reports, logs):
    """Setup and hold slack, worst over both corners, and the violations after detailed routing."""
    final = read(os.path.join(reports, "6_finish.rpt"))
    power = section(final, "report_power")
    for corner in ("slow", "fast"):
        if not re.search(rf"^Corner: {corner}$", power, re.M):
            raise ValueError(f"the final report has no {corner} corner")

    worst = re.fullmatch(rf"\s*worst slack max {NUMBER}\s*", section(final, "report_worst_slack"))
    if not worst:
        raise ValueError("the final report's worst setup slack is not a number")
    hold_paths = re.findall(rf"^\s+{NUMBER}\s+slack \((?:MET|VIOLATED)\)$",
                            section(final, "report_checks -path_delay min"), re.M)
    if len(hold_paths) != 1:
        raise ValueError(f"the final report lists {len(hold_paths)} hold paths, not one")

    setup = metric(os.path.join(logs, "6_report.json"), "finish__timing__setup__ws")
    hold = metric(os.path.join(logs, "6_report.json"), "finish__timing__hold__ws")
    if abs(setup - float(worst.group(1))) > REPORT_DIGITS:
        raise ValueError(f"setup slack {setup} in the metrics but {worst.group(1)} in the report")
    if abs(hold - float(hold_paths[0])) > REPORT_DIGITS:
        raise ValueError(f"hold slack {hold} in the metrics but {hold_paths[0]} in the report")
    if max(abs(setup), abs(hold)) > UNTIMED_NS:
        raise ValueError(f"setup slack {setup} and hold slack {hold} ns: the paths are not timed")

    # detailed_route writes an empty report when it ends clean
    listed = len(re.findall(r"^\s*violation type:", read(os.path.join(reports, "5_route_drc.rpt")), re.M))
    violations = metric(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")
    if violations != listed:
        raise ValueError(f"{violations} routing violations in the metrics but {listed} in the report")
    return setup, hold, int(violations)


def run_flow():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")

    # a fresh tree, so that no report of an earlier run can be read
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    log_path = os.path.join(WORK, "flow.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
                                 f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"],
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.read().splitlines()[-30:]
        fail(f"the flow stopped with exit code {result.returncode}; end of {log_path}:\n"
             + "\n".join(tail))

    for view in ("6_final.gds", "6_final.v"):
        path = os.path.join(WORK, "results", DESIGN, view)
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            fail(f"the flow wrote no {path}")
    return os.path.join(WORK, "reports", DESIGN), os.path.join(WORK, "logs", DESIGN)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", help="read the figures from this reports folder, without running")
    parser.add_argument("--logs", help="the matching logs folder (default: the reports folder)")
    args = parser.parse_args()

    if args.reports:
        reports, logs = args.reports, args.logs or args.reports
    else:
        reports, logs = run_flow()
    try:
        setup, hold, violations = figures(reports, logs)
    except ValueError as error:
        fail(str(error))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
