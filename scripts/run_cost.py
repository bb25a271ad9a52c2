#!/usr/bin/env python3
"""What each bench, check and fault of a signoff run cost, from its run folders under build/signoff."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# checks whose time report.json gives; spec and faults are summed from their run folders
TIMED_CHECKS = ("drc", "lvs", "pex", "lef")


class CostError(ValueError):
    """A run folder or report that cannot be read."""


def span(folder):
    """Seconds from a run folder's first file to its last one.

    Every ngspice run is one thread, so this is the core time of the run. Links (the d_cosim
    image) keep the time of what they point to and are left out."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if not times:
        raise CostError(f"{folder}: no files")
    return max(times) - min(times)


def bench_runs(spec):
    """{bench: [seconds of each run]} from a spec folder with one folder a run."""
    costs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [span(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise CostError(f"{bench}: no runs")
        costs[bench.name] = runs
    return costs


def configuration(folder):
    """Rows (item, runs, seconds) for one configuration's run folder."""
    report = folder / "report.json"
    if not report.is_file():
        raise CostError(f"{report}: missing")
    try:
        checks = json.loads(report.read_text())["checks"]
    except (ValueError, KeyError) as error:
        raise CostError(f"{report}: {error}") from None
    rows = []
    for check in TIMED_CHECKS:
        seconds = checks.get(check, {}).get("seconds")
        if seconds:
            rows.append((check, 1, float(seconds)))
    if (folder / "spec").is_dir():
        for bench, runs in bench_runs(folder / "spec").items():
            rows.append((f"bench {bench}", len(runs), sum(runs)))
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            rows.append((f"fault {fault.name}", 1, fault_cost(fault)))
    return rows


def fault_cost(fault):
    """The planted copy's build, and the checks and benches that its run repeated."""
    seconds = 0.0
    build = fault / "build.log"
    if build.is_file():
        seconds += build.stat().st_mtime - (fault / "build.log.cmd").stat().st_mtime
    if (fault / "run").is_dir():
        seconds += sum(row[2] for row in configuration(fault / "run"))
    return seconds


def table(build, names):
    lines = ["| configuration | item | runs | core-minutes |", "|---|---|---|---|"]
    total = 0.0
    for name in names:
        folder = build / name
        if not folder.is_dir():
            raise CostError(f"{folder}: no run folder")
        for item, runs, seconds in sorted(configuration(folder), key=lambda row: -row[2]):
            total += seconds
            lines.append(f"| {name} | {item} | {runs} | {seconds / 60:.1f} |")
    lines.append(f"| all | | | {total / 60:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="+", help="configurations, as named under build/signoff")
    parser.add_argument("--build", default=str(ROOT / "build/signoff"))
    args = parser.parse_args()
    try:
        print(table(Path(args.build), args.names))
    except CostError as error:
        print(f"run_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
