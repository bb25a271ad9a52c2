#!/usr/bin/env python3
"""Draws the buffer from vddh down to 1.2 V into build/gds/level_down.gds."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from drawing import Drawing, arguments  # noqa: E402
from floorplans import OXIDE_SPACE, TAP, WELL, Rows, row_devices  # noqa: E402
from kit_pcells import TGO  # noqa: E402


def draw(netlist, cells, names):
    drawing = Drawing("level_down")
    rows = Rows(netlist, cells, names)

    # the hv-gate inverter in thick oxide, then the lv inverter beyond the oxide's edge
    hv = rows.column(n="xhvn", p="xhvp")
    width = max(hv[kind]["parts"]["active"][2] for kind in ("n", "p"))
    oxide_right = hv["n"]["x"] + width + WELL[True]
    rows.x = oxide_right + OXIDE_SPACE
    rows.column(n="xlvn", p="xlvp")
    rows.plan(levels=1)
    rows.draw(drawing)

    # rails, split at the oxide's edge, and one well on vdd
    left, right = -0.3, rows.x - 0.3
    pieces = [(left, oxide_right - OXIDE_SPACE), (oxide_right + OXIDE_SPACE, right)]
    rows.rails(drawing, pieces, {"vdd": pieces})
    rows.wells(drawing, left - WELL[True], right + WELL[True], True)
    drawing.rect(left - WELL[True], rows.tap_n - OXIDE_SPACE, oxide_right,
                 rows.tap_p + TAP + OXIDE_SPACE, TGO)

    rows.route(drawing, ["mid"], {"in": ("bottom", 0), "out": ("top", -1)})
    rows.rail_pins(drawing, left)
    return drawing


def main():
    args = arguments(__doc__, "level_down")
    draw(*row_devices("level_down")).write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
