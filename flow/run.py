#!/usr/bin/env python3
import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
DESIGN = "seq"
PLATFORM = "sky130hd"
VARIANT = "base"

# figure name: (report file, key)
FIGURES = {
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws"),
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
}


def read_figures(logs):
    """The three figures from the flow's metric reports in its log folder."""
    reports = {}
    figures = {}
    for name, (report, key) in FIGURES.items():
        if report not in reports:
            path = Path(logs) / report
            try:
                reports[report] = json.loads(path.read_text())
            except (OSError, json.JSONDecodeError) as error:
                raise ValueError(f"cannot read {path}: {error}") from error
            if not isinstance(reports[report], dict):
                raise ValueError(f"{path} holds no metric table")
        if key not in reports[report]:
            raise ValueError(f"{report} has no {key}")
        value = reports[report][key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{report} gives {key} as {value!r}")
        figures[name] = value
    if figures["route_violations"] != int(figures["route_violations"]) or figures["route_violations"] < 0:
        raise ValueError(f"route violations read as {figures['route_violations']}")
    figures["route_violations"] = int(figures["route_violations"])
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the stock OpenROAD flow on the sequencer and print its figures.")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="the flow's WORK_HOME")
    parser.add_argument("--cores", type=int, default=2, help="threads for OpenROAD")
    args = parser.parse_args()

    if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        print("flow: FLOW_HOME and PDK_ROOT must be set")
        return 1
    work = args.work.resolve()
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    # FRESH RUN
    for folder in ("logs", "reports", "results", "objects"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN / VARIANT, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log_path = work / f"{DESIGN}_{VARIANT}.log"

    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={args.cores}", "finish"]
    start = time.monotonic()
    with open(log_path, "w") as log:
        flow = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {wall:.1f} s of wall time and {usage.ru_utime + usage.ru_stime:.1f} s of CPU time")

    if flow.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        for line in tail:
            print("flow log: " + line.replace("=", ":"))
        print(f"flow: make exited with {flow.returncode}, log in {log_path}")
        return 1

    try:
        figures = read_figures(logs)
    except ValueError as error:
        print(f"flow: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
