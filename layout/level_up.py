#!/usr/bin/env python3
"""Draws the level shifter from 1.2 V up to vddh into build/gds/level_up.gds."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from drawing import Drawing, arguments, snap  # noqa: E402
from floorplans import (  # noqa: E402
    COLUMN_SPACE, CUT_END, OXIDE_SPACE, TAP, TAP_SPACE, WELL, WELL_APART, WELL_TIE, Rows, row_devices)
from kit_pcells import GATPOLY, TGO, METAL1, VIA1, METAL4, VIA3, METAL5, VIA4, TOPVIA1, TOPMETAL1  # noqa: E402

# every finger at most 1.5 um (nMOS) or 2 um (pMOS), so the rows stay low under the weak pMOS,
# which sets the block's width
FINGERS = {"xpda": 4, "xpdb": 2, "xoutn": 2, "xoutbn": 2, "xoutp": 2, "xoutbp": 2}

# weak pMOS above the vddh ties, and its gate contact from the drain end
WEAK_GATE = 0.95

# MIMs side by side, their top plates out on TopMetal1 to Metal5 islands beside them, which
# drop on Metal4 to their tracks. TopMetal1 needs 1.64 um between the plates (TM1.b).
MIM_SIDE = 4.0
MIM_CELL = "mim_w4_l4"
MIM_PLATE = 0.6
MIM_APART = 1.5
ISLAND = 0.62
ISLAND_SPACE = 0.25
TAB = 1.64


def draw(netlist, cells, names):
    drawing = Drawing("level_up")
    rows = Rows(netlist, cells, names)
    rect = drawing.rect

    # lv input inverter in its own well on vdd
    rows.column(n="xinn", p="xinp")
    lv_left, lv_right = -0.3, rows.x - COLUMN_SPACE
    lv_well = (min(-WELL[False], lv_left - WELL_TIE[False]), lv_right + WELL[False])

    # hv columns past the wells' spacing, in thick oxide from its middle
    oxide_left = lv_well[1] + WELL_APART / 2
    hv_well_left = lv_well[1] + WELL_APART
    rows.x = hv_well_left + WELL[True]
    rows.column(n="xpda", p="xlda")
    rows.column(n="xpdb")
    rows.column(n="xkeep", p="xldb")
    rows.column(n="xoutn", p="xoutp")
    rows.column(n="xoutbn", p="xoutbp")
    rows.plan(levels=4)
    rows.draw(drawing)

    # weak pMOS over the vddh ties, source straight onto them
    weak = rows.device("xweak", hv_well_left + WELL[True])
    strips = weak["parts"]["strips"]
    weak_y = snap(rows.tap_p + TAP + TAP_SPACE)
    drawing.place(weak["cell"], weak["x"], weak_y)
    weak_top = weak_y + weak["parts"]["active"][3]
    rect(weak["x"] + strips[0][0], rows.tap_p + TAP / 2, weak["x"] + strips[0][2], weak_y, METAL1)
    drain_x = snap(weak["x"] + (strips[1][0] + strips[1][2]) / 2)
    rect(drain_x - 0.105, weak_y, drain_x + 0.105, weak_top + 0.16, METAL1)
    drawing.cut(drain_x, snap(weak_y + CUT_END), VIA1)
    rows.terminal("a", drain_x, snap(weak_y + CUT_END))
    gate_x = snap(drain_x - WEAK_GATE)
    pad_y = snap(weak_top + 0.19 + 0.15)
    rect(gate_x - 0.15, weak_top, gate_x + 0.15, pad_y + 0.15, GATPOLY)
    rows.gate_pad(drawing, gate_x, pad_y)
    rows.terminal("out", gate_x, pad_y)
    right = snap(weak["x"] + weak["parts"]["active"][2] + WELL[True])
    top = snap(weak_top + WELL[True])

    # the power-up MIMs over the rows' right end: xcout on the vss rail with its island to
    # the left, xcup on the vddh rail with its island to the right
    reach = MIM_PLATE + ISLAND_SPACE + ISLAND / 2
    cup_x = snap(right - TAB / 2 - reach - MIM_SIDE)
    places = {"xcout": (snap(cup_x - MIM_APART - MIM_SIDE), rows.tap_n + MIM_PLATE, -1),
              "xcup": (cup_x, rows.tap_p + TAP - MIM_PLATE - MIM_SIDE, 1)}
    islands = {}
    for name, (x, y, side) in places.items():
        mim = netlist[name]
        drawing.place(cells[MIM_CELL], x, y)
        middle = snap(y + MIM_SIDE / 2)
        island_x = snap(x - reach if side < 0 else x + MIM_SIDE + reach)
        islands[mim["top"]] = (island_x, middle)
        rows.reaches[mim["top"]] = [island_x]
        rect(island_x + side * TAB / 2, middle - TAB / 2, x + MIM_SIDE / 2, middle + TAB / 2, TOPMETAL1)
        drawing.cut(island_x, middle, TOPVIA1, 0.42)
        half = ISLAND / 2
        rect(island_x - half, middle - half, island_x + half, middle + half, METAL5)
        drawing.cut(island_x, middle, VIA4)
        rail = rows.tap_n if mim["bottom"] == "vss" else rows.tap_p
        drawing.stack(x + 1.0, rail, x + 3.0, rail + TAP, METAL1, METAL5)
        rows.m2.append((mim["bottom"], (x + 1.0, rail, x + 3.0, rail + TAP)))

    # wells, ties and the oxide
    rows.rails(drawing, [(lv_left, oxide_left - OXIDE_SPACE),
                         (oxide_left + OXIDE_SPACE, right - OXIDE_SPACE)],
               {"vdd": [(lv_left, lv_well[1] - WELL_TIE[False])],
                "vddh": [(hv_well_left + WELL_TIE[True], right - WELL_TIE[True])]})
    rows.wells(drawing, *lv_well, False)
    rows.wells(drawing, hv_well_left, right, True)
    rect(oxide_left, rows.tap_n - OXIDE_SPACE, right, top, TGO)

    # tracks, with out and outb leaving at the top edge over the weak pMOS
    rows.edge_top = top
    rows.route(drawing, ["in", "b", "inb", "a", "out"],
               {"in": ("bottom", 0), "out": ("top", 1), "outb": ("top", -1)},
               {"in": [0], "b": [3], "inb": [1, 2], "a": [1, 2]})
    for net, (x, y) in islands.items():
        track = rows.track_y[net]
        rect(x - 0.15, min(track, y) - CUT_END, x + 0.15, max(track, y) + CUT_END, METAL4)
        drawing.cut(x, track, VIA3)

    rows.rail_pins(drawing, lv_left)
    drawing.pin("vddh", right - 1.2, rows.tap_p, right - 0.6, rows.tap_p + TAP, METAL1)
    return drawing


def main():
    args = arguments(__doc__, "level_up")
    netlist, cells, names = row_devices("level_up", FINGERS,
                                        {MIM_CELL: ("cmim", {"w": f"{MIM_SIDE:g}u", "l": f"{MIM_SIDE:g}u"})})
    sides = {(d["w"], d["l"]) for d in netlist.values() if d["model"] == "cap_cmim"}
    if sides != {(MIM_SIDE, MIM_SIDE)}:
        raise SystemExit(f"the MIM column is drawn for {MIM_SIDE} um squares, not {sorted(sides)}")
    draw(netlist, cells, names).write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
