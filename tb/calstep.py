#!/usr/bin/env python3
"""Settling of sense after each calibration step that tb/calstep.sp ran."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from joitrim.measure import MeasurementError, read_columns, side_settle, trial_settle  # noqa: E402

# trims in the order of calstep_final.txt's pairs, which end with calref
RANGE_TRIMS = [63, 0]
RANGE_STARTS = [1e-6, 2e-6]
SEARCH_TRIMS = [32, 33, 16]
SEARCH_STARTS = [3e-6, 6e-6, 9e-6]
END = 12e-6

# A range check only has to land on the right side of calref, clear of the comparator's
# offset (9 mV at most). A search trial must settle to a tenth of a tap at sense: 1.354% of
# 1 mA through 2.00 kohm.
RANGE_MARGIN = 10e-3
BAND = 0.1 * 0.01354 * 1e-3 * 2.00e3
TAIL = 0.5e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    trims = RANGE_TRIMS + SEARCH_TRIMS
    try:
        final_rows = read_columns(folder / "calstep_final.txt", 2 * (len(trims) + 1))
        if len(final_rows) != 1:
            raise MeasurementError(f"calstep_final.txt: expected one row, got {len(final_rows)}")
        values = final_rows[0][1::2]
        finals, threshold = values[:-1], values[-1]
        rows = read_columns(folder / "calstep.txt", 2)
        times = [row[0] for row in rows]
        sense = [row[1] for row in rows]
        stops = RANGE_STARTS[1:] + SEARCH_STARTS[:1]
        range_settle = max(side_settle(times, sense, start, stop, threshold, RANGE_MARGIN)
                           for start, stop in zip(RANGE_STARTS, stops))
        search_settle, slowest = trial_settle(times, sense, SEARCH_STARTS, END,
                                              finals[len(RANGE_TRIMS):], BAND, TAIL)
    except MeasurementError as error:
        print(f"calstep: {error}", file=sys.stderr)
        return 1
    print(f"range_settle_us = {range_settle * 1e6:.4f}")
    print(f"slowest_trim = {SEARCH_TRIMS[slowest]}")
    print(f"trial_settle_us = {search_settle * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
