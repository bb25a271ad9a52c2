#!/usr/bin/env python3
"""Draws the six DAC gate drivers into build/gds/code_driver.gds."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from drawing import Drawing, arguments  # noqa: E402
from floorplans import WELL, Rows, row_devices  # noqa: E402

# the two largest second stages folded to the rows' heights of 1 um (nMOS) and 2 um (pMOS)
FINGERS = {"xn4b": 2, "xp4b": 2, "xn5b": 4, "xp5b": 4}


def draw(netlist, cells, names):
    drawing = Drawing("code_driver")
    rows = Rows(netlist, cells, names)

    # each bit, left to right: first inverter, then the driver
    for bit in range(6):
        rows.column(n=f"xn{bit}a", p=f"xp{bit}a")
        rows.column(n=f"xn{bit}b", p=f"xp{bit}b")
    rows.plan(levels=1)
    rows.draw(drawing)

    # rails and the well over the pMOS row
    left, right = -0.3, rows.x - 0.3
    rows.rails(drawing, [(left, right)], {"vdd": [(left, right)]})
    rows.wells(drawing, left - WELL[False], right + WELL[False], False)

    # codes in at the bottom edge, gates out at the top
    pins = {}
    for bit in range(6):
        pins[f"code{bit}"] = ("bottom", 0)
        pins[f"g{bit}"] = ("top", -1)
    rows.route(drawing, [f"{kind}{bit}" for bit in range(6) for kind in ("b", "g")], pins)
    rows.rail_pins(drawing, left)
    return drawing


def main():
    args = arguments(__doc__, "code_driver")
    draw(*row_devices("code_driver", FINGERS)).write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
