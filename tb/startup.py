#!/usr/bin/env python3
"""Bias settling after the vddh ramp that tb/startup.sp ran."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from joitrim.bias import startup_settle  # noqa: E402
from joitrim.measure import MeasurementError, read_columns  # noqa: E402

TOLERANCE = 0.02


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    ramp = os.environ.get("SIGNOFF_RAMP_US")
    try:
        if ramp is None:
            raise MeasurementError("SIGNOFF_RAMP_US is not set")
        ramp_end = float(ramp) * 1e-6
        rows = read_columns(folder / "startup.txt", 6)
        times = [row[0] for row in rows]
        point, settle = startup_settle(times, [row[1] for row in rows], [row[3] for row in rows],
                                       [row[5] for row in rows], ramp_end, TOLERANCE)
    except (MeasurementError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"bias_ua = {point * 1e6:.4f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
