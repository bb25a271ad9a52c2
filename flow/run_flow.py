#!/usr/bin/env python3
"""Run joitrim_ctrl through the kit's OpenROAD flow and print its route and timing figures."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "joitrim_ctrl"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CORNERS = ("slow", "fast")
ROUTE_KEY = "detailedroute__route__drc_errors"

# worst_slack gives OpenSTA's infinity (about 1e39 ns) where nothing is constrained
SLACK_LIMIT_NS = 1e6


class ReportError(Exception):
    pass


def read_route_violations(path):
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error
    count = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{path}: no count under {ROUTE_KEY}")
    return count


def read_corner_slacks(path, corners=CORNERS):
    """Worst setup and hold slack over the given corners, from 6_corner_slack.rpt."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error

    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\S+) (setup|hold) (\S+)", line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unreadable line: {line!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"{path}:{number}: unreadable slack: {line!r}") from None
        if not math.isfinite(slack) or abs(slack) > SLACK_LIMIT_NS:
            raise ReportError(f"{path}:{number}: no constrained path: {line!r}")
        if (corner, check) in slacks:
            raise ReportError(f"{path}:{number}: {corner} {check} given twice")
        slacks[corner, check] = slack

    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: missing {', '.join(missing)}")
    setup = min(slacks[corner, "setup"] for corner in corners)
    hold = min(slacks[corner, "hold"] for corner in corners)
    return setup, hold


def print_figures(work, out=None, err=None):
    """Print the figures that the reports under work give; 1 if any is missing."""
    out = out or sys.stdout
    err = err or sys.stderr
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    status = 0

    try:
        print(f"route_violations = {read_route_violations(logs / '5_2_route.json')}", file=out)
    except ReportError as error:
        print(f"route_violations: {error}", file=err)
        status = 1

    try:
        setup, hold = read_corner_slacks(reports / "6_corner_slack.rpt")
    except ReportError as error:
        print(f"setup_slack_ns, hold_slack_ns: {error}", file=err)
        return 1
    print(f"setup_slack_ns = {setup:.4f}", file=out)
    print(f"hold_slack_ns = {hold:.4f}", file=out)
    return status


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")

    # Stale reports must never stand in for this run
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN / VARIANT, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", "NUM_CORES=2"]
    log = work / "flow.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow failed ({result.returncode}), see {log}", file=sys.stderr)
        return 1

    return print_figures(work)


if __name__ == "__main__":
    sys.exit(main())
