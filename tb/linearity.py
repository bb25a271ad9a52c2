#!/usr/bin/env python3
"""DNL and INL from the currents that tb/linearity.sp wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from joitrim.measure import MeasurementError, linearity, read_transfer  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        dnl, inl = linearity(read_transfer(folder / "linearity.txt"))
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
