#!/usr/bin/env python3
"""Tap steps of the trim ladder from the readings that tb/ladder.sp wrote."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[0:0] = [str(ROOT), str(ROOT / "scripts")]
from gen_trim_ladder import RATIO, TAPS  # noqa: E402
from joitrim.measure import MeasurementError, read_columns  # noqa: E402



def tap_steps(voltages):
    """Ratio of each tap to the one below it, minus 1, in %."""
    if len(voltages) != TAPS:
        raise MeasurementError(f"expected {TAPS} taps, got {len(voltages)}")
    if not all(v > 0 for v in voltages):
        raise MeasurementError("a tap is at or below 0 V")
    return [(upper / lower - 1) * 100 for lower, upper in zip(voltages, voltages[1:])]


def read_taps(path):
    """Vref at trims 0 to 63, from a DC sweep of the trim."""
    rows = read_columns(path, 2)
    for k, (trim, _) in enumerate(rows):
        if abs(trim - k) > 1e-6:
            raise MeasurementError(f"{path}: reading {k} is at trim {trim:g}")
    return [voltage for _, voltage in rows]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        steps = tap_steps(read_taps(folder / "ladder.txt"))
    except MeasurementError as error:
        print(f"ladder: {error}", file=sys.stderr)
        return 1
    law = (RATIO - 1) * 100
    print(f"min_step_pct = {min(steps):.5f}")
    print(f"max_step_pct = {max(steps):.5f}")
    print(f"step_error_pct = {max(abs(step / law - 1) for step in steps) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
