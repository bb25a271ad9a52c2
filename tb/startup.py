#!/usr/bin/env python3
"""Bias operating point and settling after the vddh ramp that tb/startup.sp ran."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from joitrim.bias import operating_point, ready_time, startup_settle  # noqa: E402
from joitrim.measure import MeasurementError, read_columns  # noqa: E402

TOLERANCE = 0.02

# The bias and Vref must be within a tenth of the trim's 1.35% step before the first decision.
READY_TOLERANCE = 0.001


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    ramp = os.environ.get("SIGNOFF_RAMP_US")
    try:
        if ramp is None:
            raise MeasurementError("SIGNOFF_RAMP_US is not set")
        ramp_end = float(ramp) * 1e-6
        rows = read_columns(folder / "startup.txt", 8)
        times = [row[0] for row in rows]
        current = [row[1] for row in rows]
        point = operating_point(times, current)
    except (MeasurementError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    # The operating point is printed before the run is judged, so a core that never
    # starts still gives the bias_point row a figure.
    print(f"bias_ua = {point * 1e6:.4f}")
    try:
        _, settle = startup_settle(times, current, [row[3] for row in rows], [row[5] for row in rows],
                                   ramp_end, TOLERANCE)
    except MeasurementError as error:
        print(f"startup: run refused, no settling time: {error}", file=sys.stderr)
        return 0
    print(f"settle_us = {settle * 1e6:.4f}")
    try:
        ready = ready_time(times, current, [row[7] for row in rows], [row[3] for row in rows],
                           [row[5] for row in rows], ramp_end, READY_TOLERANCE)
    except MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"ready_us = {ready * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
