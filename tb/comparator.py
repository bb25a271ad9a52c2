#!/usr/bin/env python3
"""Comparator offset and decision time from the trials that tb/comparator.sp wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from joitrim.measure import MeasurementError, comparator, read_columns  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        trials = read_columns(folder / "comparator_trials.txt", 3)
        decisions = read_columns(folder / "comparator_decision.txt", 4)
        figures = comparator(trials, decisions)
    except MeasurementError as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {figures['offset'] * 1e3:.4f}")
    print(f"hysteresis_mv = {figures['hysteresis'] * 1e3:.4f}")
    print(f"decision_rise_ns = {figures['rise'] * 1e9:.3f}")
    print(f"decision_fall_ns = {figures['fall'] * 1e9:.3f}")
    print(f"decision_ns = {figures['decision'] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
