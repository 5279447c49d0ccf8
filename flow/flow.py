#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  Stock ORFS flow and derated slack of the sequencer
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import runtime  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
RUN = ROOT / "build" / "flow"
LOGS = RUN / "logs" / "ihp-sg13g2" / "abicheb_seq" / "base"
CORNERS = ["slow", "fast"]
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)


class FlowError(Exception):
    """A flow step, report or figure that gives no result."""


# ============================================================================
# Report readers
# ============================================================================

def read_metrics(path):
    """Metrics of one ORFS step, as written in its log folder."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path.name}: no metrics")
    try:
        metrics = json.loads(path.read_text())
    except ValueError:
        raise FlowError(f"{path.name}: not JSON") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path.name}: not a table of metrics")
    return metrics


def metric(metrics, key, kind=float):
    """One non-negative figure; a count must be a whole number."""
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key}: {value!r} is not a figure")
    if kind is int and value != int(value):
        raise FlowError(f"{key}: {value} is not a count")
    if not math.isfinite(value) or value < 0:
        raise FlowError(f"{key}: {value}")
    return kind(value)


def route_violations(metrics):
    """DRC errors left by the detailed router plus nets that break the antenna rule."""
    return (metric(metrics, "detailedroute__route__drc_errors", int)
            + metric(metrics, "detailedroute__antenna__violating__nets", int))


def worst_slack(text):
    """Setup and hold slack in ns from one corner's report_worst_slack lines."""
    found = {}
    for check, value in WORST_SLACK.findall(text):
        if check in found:
            raise FlowError(f"worst slack {check} reported twice")
        try:
            found[check] = float(value)
        except ValueError:
            raise FlowError(f"worst slack {check}: '{value}' is not a number") from None
        if not math.isfinite(found[check]):
            raise FlowError(f"worst slack {check} is {value}, so nothing is timed")
    if set(found) != {"max", "min"}:
        raise FlowError("no worst setup and hold slack in the report")
    return found["max"], found["min"]


def worst(slacks):
    """Least setup and least hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


# ============================================================================
# Flow
# ============================================================================

def make(target, log, **environment):
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={RUN}", target]
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=RUN, stdout=out, stderr=subprocess.STDOUT,
                              env={**os.environ, **environment})
    if done.returncode != 0:
        raise FlowError(f"make {target} failed, see {log.relative_to(ROOT)}")


def run():
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    if not Path(os.environ.get("FLOW_HOME", ""), "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS flow")

    # Fresh run folder
    shutil.rmtree(RUN, ignore_errors=True)
    RUN.mkdir(parents=True)
    make("finish", RUN / "flow.log")

    # One corner loaded at a time
    slacks = {}
    for corner in CORNERS:
        log = RUN / f"sta_{corner}.log"
        make("run", log, RUN_SCRIPT=str(FLOW / "sta.tcl"), RUN_LOG_NAME_STEM=f"sta_{corner}",
             STA_CORNER=corner)
        slacks[corner] = worst_slack(log.read_text())

    final = read_metrics(LOGS / "6_report.json")
    return {
        "route_violations": route_violations(read_metrics(LOGS / "5_2_route.json")),
        "slacks": slacks,
        "cells": metric(final, "finish__design__instance__count__stdcell", int),
        "area_um2": metric(final, "finish__design__instance__area__stdcell"),
    }


def main():
    try:
        result = run()
        setup, hold = worst(result["slacks"])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, (corner_setup, corner_hold) in result["slacks"].items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"cells = {result['cells']}")
    print(f"cell_area_um2 = {result['area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        runtime.report()
