#!/usr/bin/env python3
"""Settling of the code 0 to 63 step that tb/step.sp wrote, against its DC final value."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from joitrim.measure import MeasurementError, check_final, read_columns, step_settle  # noqa: E402

STEP_TIME = 4e-6
TOLERANCE = 0.01
TAIL = 2e-6
FULL_SCALE = 1e-3
FINAL_WINDOW = 0.025


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        final_rows = read_columns(folder / "step_final.txt", 2)
        if len(final_rows) != 1:
            raise MeasurementError(f"step_final.txt: expected one value, got {len(final_rows)}")
        final = final_rows[0][1]
    except MeasurementError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1

    # The final value is printed before it is judged, so a step to a wrong current gives the
    # step_final row a figure even though the settling time is refused.
    print(f"final_error_pct = {(final / FULL_SCALE - 1) * 100:.4f}")
    try:
        check_final(final, FULL_SCALE, FINAL_WINDOW)
    except MeasurementError as error:
        print(f"step: run refused, no settling time: {error}", file=sys.stderr)
        return 0
    try:
        rows = read_columns(folder / "step.txt", 2)
        settle, settled = step_settle([row[0] for row in rows], [row[1] for row in rows],
                                      STEP_TIME, final, TOLERANCE, TAIL)
    except MeasurementError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    if not settled:
        print(f"step: outside 1% of the final value in the last {TAIL * 1e6:g} us; "
              "the figure is the whole run after the step, a lower bound", file=sys.stderr)
    print(f"settle_us = {settle * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
