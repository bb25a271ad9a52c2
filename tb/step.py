#!/usr/bin/env python3
"""Settling time of the code 0 to 63 step that tb/step.sp wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from joitrim.measure import MeasurementError, read_columns, settle_time  # noqa: E402

STEP_TIME = 1e-6
TOLERANCE = 0.01


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rows = read_columns(folder / "step.txt", 2)
        times = [row[0] for row in rows]
        current = [row[1] for row in rows]
        settle = settle_time(times, current, STEP_TIME, current[-1], TOLERANCE)
    except MeasurementError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
