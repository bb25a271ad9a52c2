#!/usr/bin/env python3
"""Calibrated trim and spare taps from the sweep that tb/coverage.sp wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from joitrim.measure import MeasurementError, read_columns, trim_coverage  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rows = read_columns(folder / "coverage.txt", 2)
        if [int(trim) for trim, _ in rows] != list(range(64)):
            raise MeasurementError("trims are not 0 to 63 in order")
        trim, low, high = trim_coverage([current for _, current in rows])
    except MeasurementError as error:
        print(f"coverage: {error}", file=sys.stderr)
        return 1
    print(f"trim = {trim}")
    print(f"spare_low = {low}")
    print(f"spare_high = {high}")
    print(f"spare_taps = {min(low, high)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
