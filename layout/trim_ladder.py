#!/usr/bin/env python3
"""Draws the trim ladder into build/gds/trim_ladder.gds."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from gen_trim_ladder import BOTTOM_SEGMENTS, TAPS, WIDTH_UM, bottom_length_um, segment_length_um  # noqa: E402
sys.path.insert(0, str(ROOT / "layout"))
from drawing import GRID, RPPD_HEAD, RPPD_OUTLINE, RPPD_SPAN, Drawing, arguments, kit_devices, snap  # noqa: E402
from kit_pcells import (  # noqa: E402
    GATPOLY, CONT, NWELL, PSD, TGO, EXTBLOCK, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4,
    METAL5, TOPVIA1, TOPMETAL1)

# string columns and the two bottom-resistor rows
PITCH = 1.4
ROW_PITCH = 3.68
ROW_GAP = 1.2
CENTRE_X = (TAPS - 2) / 2 * PITCH + WIDTH_UM / 2

# switch tree rows, relative to each device's origin
ROW_STEP = 4.6
ON_Y, SEL_Y = -1.45, -2.05
JOIN_Y = (-2.75, -2.45)
OUT_VIA_Y = -2.60
SOURCE_VIA_Y = 0.80
STRIP_Y = (-3.45, -3.15)
SOURCE_TO_DRAIN = 0.88

# side rails
LEFT_VSS = (-5.0, -4.0)
RIGHT_VSS = (92.0, 93.0)
VDD_RAIL = (-12.5, -11.5)
BUFFER_X = -9.6
BUFFER_STEP = 1.6
PIN_X = -13.5

# hv clamp and Vref MIM
CLAMP_X, CLAMP_Y = 95.0, 0.0
CAP_X, CAP_Y = 95.5, -38.7
CAP_SIDE = 36.5
VREF_PAD = (100.0, -41.6, 102.0, -39.6)

TOP_VIA_SIZE, TOP_VIA_SPACE = 0.42, 0.42


def floor_grid(value):
    return round(math.floor(value / GRID + 1e-9) * GRID, 4)


def contact_row(x0, x1, y):
    """Contacts from x0 along a tie, 0.5 um apart."""
    return [(x0 + 0.08 + k * 0.5, y) for k in range(int((x1 - x0 - 0.16) // 0.5) + 1)]


def device_requests():
    lengths = sorted({round(segment_length_um(k), 3) for k in range(TAPS - 1)} | {round(bottom_length_um(), 3)})
    requests = {rppd_name(length): ("rppd", {"w": f"{WIDTH_UM}u", "l": f"{length:.3f}u", "b": "0"})
                for length in lengths}
    requests.update({
        # switch, l = 0.5 um to keep the off leakage low at ff_hot
        "switch": ("nmos", {"model": "sg13_lv_nmos", "w": "0.5u", "l": "0.5u", "ng": "1"}),
        # buffer pair at minimum length, the tree's gates being their only load
        "buffer_n": ("nmos", {"model": "sg13_lv_nmos", "w": "0.3u", "l": "0.13u", "ng": "1"}),
        "buffer_p": ("pmos", {"model": "sg13_lv_pmos", "w": "0.6u", "l": "0.13u", "ng": "1"}),
        # node T clamp, 0.75 V at I_0 with little leakage at 0.3 V
        "clamp": ("nmosHV", {"model": "sg13_hv_nmos", "w": "40u", "l": "1u", "ng": "4"}),
        # Vref filter, 2 pF at 1.5 fF/um2 and inside rule MIM.g
        "filter": ("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}),
    })
    return requests


def rppd_name(length):
    return f"rppd_{round(length, 3):.3f}".replace(".", "p")


# resistors: each with its nodes at the bottom and top heads

def string_columns():
    """The 63 segments as one run of columns, current turning at every head, with a dummy at each end."""
    columns = []
    for column in range(-1, TAPS):
        if column in (-1, TAPS - 1):
            length = segment_length_um(0 if column < 0 else TAPS - 2)
            bottom = top = "vss"
        else:
            length = segment_length_um(column)
            low = f"tap{column}"
            high = "t" if column == TAPS - 2 else f"tap{column + 1}"
            bottom, top = (low, high) if column % 2 == 0 else (high, low)
        columns.append({"x": column * PITCH, "y": -floor_grid(length / 2), "l": round(length, 3),
                        "bottom": bottom, "top": top, "row": "string"})
    return columns


def bottom_node(index):
    if index == 0:
        return "vss"
    return "tap0" if index == BOTTOM_SEGMENTS else f"b{index}"


def bottom_rows(string_half):
    """Half of the bottom resistor in a row above the string and half below, centred on it.

    The upper row runs from vss at its left end to the right, the lower row back to tap 0
    under the string's first segment."""
    length = round(bottom_length_um(), 3)
    half = BOTTOM_SEGMENTS // 2
    upper_y = string_half + ROW_GAP + RPPD_OUTLINE
    lower_y = -(string_half + ROW_GAP + RPPD_OUTLINE + length)
    rows = []
    for position in range(-1, half + 1):
        x = CENTRE_X + (position - (half - 1) / 2) * ROW_PITCH - WIDTH_UM / 2
        dummy = position in (-1, half)
        for name, y in (("upper", upper_y), ("lower", lower_y)):
            if dummy:
                bottom = top = "vss"
            else:
                segment = position if name == "upper" else BOTTOM_SEGMENTS - 1 - position
                low, high = bottom_node(segment), bottom_node(segment + 1)
                high_on_top = position % 2 == (1 if name == "upper" else 0)
                bottom, top = (low, high) if high_on_top else (high, low)
            rows.append({"x": snap(x), "y": snap(y), "l": length, "bottom": bottom, "top": top, "row": name})
    return rows


def head_band(resistor, side):
    y = resistor["y"] if side == "bottom" else resistor["y"] + resistor["l"]
    inner, outer = RPPD_HEAD
    return (y - outer, y - inner) if side == "bottom" else (y + inner, y + outer)


def joints(resistors):
    """M1 straps between neighbours in a row that share a node at the same end."""
    straps = []
    for row in ("string", "upper", "lower"):
        members = sorted((r for r in resistors if r["row"] == row), key=lambda r: r["x"])
        for left, right in zip(members, members[1:]):
            for side in ("bottom", "top"):
                if left[side] == right[side] and left[side] != "vss":
                    (a0, a1), (b0, b1) = head_band(left, side), head_band(right, side)
                    straps.append({"net": left[side], "row": row, "side": side,
                                   "x": (left["x"] + RPPD_SPAN[1], right["x"] + RPPD_SPAN[0]),
                                   "y": (max(a0, b0), min(a1, b1))})
    return straps


def tap_x(k):
    return round(k * PITCH - 0.2, 3)


def tree_positions():
    """Source x of every switch, level by level, and the x where each level's output leaves."""
    levels = [[tap_x(k) for k in range(TAPS)]]
    while len(levels[-1]) > 1:
        below = levels[-1]
        levels.append([round((below[2 * j] + below[2 * j + 1]) / 2 + SOURCE_TO_DRAIN, 3)
                       for j in range(len(below) // 2)])
    return levels


def draw(devices):
    drawing = Drawing("trim_ladder", grid=GRID)
    rect, cut = drawing.rect, drawing.cut

    columns = string_columns()
    string_half = max(max(c["y"] + c["l"], -c["y"]) for c in columns) + RPPD_OUTLINE
    rows = bottom_rows(string_half)
    resistors = columns + rows
    for resistor in resistors:
        drawing.place(devices[rppd_name(resistor["l"])], resistor["x"], resistor["y"])

    # The columns abut, so their implant and EXTBlock would leave slivers between them.
    left, right = columns[0]["x"], columns[-1]["x"] + WIDTH_UM
    for layer in (PSD, EXTBLOCK):
        rect(left - 0.2, -string_half, right + 0.2, string_half, layer)

    straps = joints(resistors)
    for strap in straps:
        rect(strap["x"][0], strap["y"][0], strap["x"][1], strap["y"][1], METAL1)

    # dummies and the vss end of the upper row to the side rails
    for resistor in resistors:
        for side in ("bottom", "top"):
            if resistor[side] != "vss":
                continue
            y0, y1 = head_band(resistor, side)
            if resistor["x"] < CENTRE_X:
                rect(LEFT_VSS[1], y0, resistor["x"] + RPPD_SPAN[1], y1, METAL1)
            else:
                rect(resistor["x"] + RPPD_SPAN[0], y0, RIGHT_VSS[0], y1, METAL1)

    # tap lines down to the first switches, on Metal2
    levels = tree_positions()
    lower_bottom = min(r["y"] for r in rows) - RPPD_OUTLINE
    tree_y = [snap(lower_bottom - 0.6 - 0.95 - level * ROW_STEP) for level in range(len(levels))]
    names = [f"tap{k}" for k in range(TAPS - 1)] + ["t"]
    heads = {}
    for column in columns:
        for side in ("bottom", "top"):
            heads.setdefault(column[side], []).append((column, side))
    for k, net in enumerate(names):
        x = tap_x(k)
        strap = [s for s in straps if s["net"] == net and s["row"] == "string"]
        if strap:
            y = sum(strap[0]["y"]) / 2
        else:
            column, side = heads[net][0]
            y = sum(head_band(column, side)) / 2
            head_x = column["x"] + (0.2 if x < column["x"] else 0.7)
            cut(head_x, y, VIA1)
            rect(min(x, head_x) - 0.15, y - 0.15, max(x, head_x) + 0.15, y + 0.15, METAL2)
        if strap:
            cut(x, y, VIA1)
        rect(x - 0.15, tree_y[0] + SOURCE_VIA_Y - 0.145, x + 0.15, y + 0.15, METAL2)

    # tap 0 from the lower row's last segment to the string's first head
    first = [c for c in columns if c["bottom"] == "tap0"][0]
    end = [r for r in rows if r["row"] == "lower" and r["top"] == "tap0"][0]
    head_y0, head_y1 = head_band(first, "bottom")
    end_y0, end_y1 = head_band(end, "top")
    rect(first["x"] + 0.3, end_y0, first["x"] + 0.7, head_y1, METAL1)
    rect(first["x"] + 0.3, end_y0, end["x"] + RPPD_SPAN[1], end_y1, METAL1)

    # middle of the bottom resistor, from the upper row to the lower row on Metal3 over the string
    middle = bottom_node(BOTTOM_SEGMENTS // 2)
    ends = [r for r in rows if middle in (r["top"], r["bottom"])]
    taps = [tap_x(k) for k in range(TAPS)]
    points = []
    for resistor in ends:
        side = "top" if resistor["top"] == middle else "bottom"
        y = sum(head_band(resistor, side)) / 2
        lo, hi = resistor["x"] + RPPD_SPAN[0] + 0.105, resistor["x"] + RPPD_SPAN[1] - 0.105
        x = snap(max((lo + i * (hi - lo) / 20 for i in range(21)), key=lambda v: min(abs(v - t) for t in taps)))
        cut(x, y, VIA1)
        rect(x - 0.2, y - 0.2, x + 0.2, y + 0.2, METAL2)
        cut(x, y, VIA2)
        points.append((x, y))
    (x0, y0), (x1, y1) = points
    rect(x0 - 0.2, min(y0, y1) - 0.2, x0 + 0.2, max(y0, y1) + 0.2, METAL3)
    rect(min(x0, x1) - 0.2, y1 - 0.2, max(x0, x1) + 0.2, y1 + 0.2, METAL3)

    # switch tree and the buffers that drive it
    switch = devices["switch"]
    for level, sources in enumerate(levels[:-1]):
        y = tree_y[level]
        outputs = levels[level + 1]
        for index, x_source in enumerate(sources):
            x = x_source - 0.15
            drawing.place(switch, x, y)
            rect(x + 0.04, y, x + 0.26, y + 0.95, METAL1)
            cut(x_source, y + SOURCE_VIA_Y, VIA1)
            rect(x + 0.34, y - 0.60, x + 0.84, y, GATPOLY)
            rect(x + 0.51, y - 0.50, x + 0.67, y - 0.34, CONT)
            rect(x + 0.46, y - 0.92, x + 0.72, y - 0.29, METAL1)
            cut(x + 0.59, y - 0.77, VIA1)
            bus = ON_Y if index % 2 == 0 else SEL_Y
            rect(x + 0.49, y + bus - 0.145, x + 0.69, y - 0.625, METAL2)
            cut(x + 0.59, y + bus, VIA2)
            rect(x + 0.93, y + JOIN_Y[0], x + 1.13, y + 0.5, METAL1)
        for index, x_out in enumerate(outputs):
            a, b = sources[2 * index] - 0.15, sources[2 * index + 1] - 0.15
            rect(a + 0.93, y + JOIN_Y[0], b + 1.13, y + JOIN_Y[1], METAL1)
            cut(x_out, y + OUT_VIA_Y, VIA1)
            if level + 1 < len(levels) - 1:
                rect(x_out - 0.1, tree_y[level + 1] + SOURCE_VIA_Y - 0.145, x_out + 0.1,
                     y + OUT_VIA_Y + 0.145, METAL2)

        # gate buses on Metal3, from the buffer to the last switch
        buffer_y = y - 2.65
        on_end = max(sources[0::2]) - 0.15 + 0.69
        sel_end = max(sources[1::2]) - 0.15 + 0.69
        rect(BUFFER_X + 0.47, y + ON_Y - 0.15, on_end + 0.1, y + ON_Y + 0.15, METAL3)
        rect(BUFFER_X + BUFFER_STEP + 0.47, y + SEL_Y - 0.15, sel_end + 0.1, y + SEL_Y + 0.15, METAL3)
        draw_buffer(drawing, devices, level, BUFFER_X, buffer_y)

        # substrate strip under the row, rail to rail
        drawing.tap(LEFT_VSS[0], y + STRIP_Y[0], RIGHT_VSS[1], y + STRIP_Y[1],
                    contacts=contact_row(LEFT_VSS[1] + 0.3, RIGHT_VSS[0] - 0.3, y + sum(STRIP_Y) / 2))

    # vref from the last level to the MIM's top plate
    vref_x = levels[-1][0]
    last_y = tree_y[len(levels) - 2]
    pad_x0, pad_y0, pad_x1, pad_y1 = VREF_PAD
    route_y = (pad_y0 + pad_y1) / 2
    rect(vref_x - 0.15, route_y - 0.15, vref_x + 0.15, last_y + OUT_VIA_Y + 0.145, METAL2)
    rect(vref_x - 0.15, route_y - 0.15, pad_x0, route_y + 0.15, METAL2)
    drawing.label("vref", vref_x - 0.15, route_y - 0.15, vref_x + 0.15, route_y + 0.15, METAL2)
    for layer in (METAL2, METAL3, METAL4, METAL5):
        rect(*VREF_PAD, layer)

    # at most three cuts a side, so the wider spacing of larger arrays never applies
    for layer in (VIA2, VIA3, VIA4):
        drawing.cuts(*VREF_PAD, layer, most=3)
    drawing.cuts(*VREF_PAD, TOPVIA1, size=TOP_VIA_SIZE, space=TOP_VIA_SPACE, margin=0.37, most=3)
    rect(pad_x0 - 0.3, pad_y0 - 0.42, pad_x1 + 0.3, CAP_Y + 1.0, TOPMETAL1)
    draw_filter(drawing, devices)

    top = max(r["y"] + r["l"] for r in rows) + RPPD_OUTLINE + 0.5
    bottom = route_y - 1.0
    draw_clamp(drawing, devices, columns)
    draw_rails(drawing, tree_y, top, bottom)
    return drawing


def draw_buffer(drawing, devices, bit, x, y):
    """Two inverters: trim to on, on to sel. Their drains carry the Metal3 gate buses."""
    rect, cut = drawing.rect, drawing.cut
    p_y = 1.3
    for step in (0, 1):
        bx = x + step * BUFFER_STEP
        drawing.place(devices["buffer_n"], bx, y)
        drawing.place(devices["buffer_p"], bx, y + p_y)
        rect(bx + 0.34, y + 0.40, bx + 0.47, y + p_y, GATPOLY)
        rect(bx + 0.03, y + 0.65, bx + 0.47, y + 0.95, GATPOLY)
        rect(bx + 0.10, y + 0.72, bx + 0.26, y + 0.88, CONT)
        rect(bx + 0.05, y + 0.55, bx + 0.31, y + 1.05, METAL1)
        rect(bx + 0.555, y, bx + 0.765, y + p_y + 0.6, METAL1)
        rect(bx + 0.07, y - 0.35, bx + 0.23, y + 0.3, METAL1)
        rect(bx + 0.07, y + p_y, bx + 0.23, y + 2.40, METAL1)

    # trim in, on to the second inverter, both outputs up to Metal3
    cut(x + 0.18, y + 0.70, VIA1)
    rect(PIN_X, y + 0.60, x + 0.325, y + 0.80, METAL2)
    drawing.label(f"trim{bit}", PIN_X, y + 0.60, PIN_X + 0.5, y + 0.80, METAL2)
    rect(x + 0.555, y + 0.62, x + BUFFER_STEP + 0.31, y + 0.98, METAL1)
    for step, out_y in ((0, 1.2), (1, 0.6)):
        ox = x + step * BUFFER_STEP + 0.66
        cut(ox, y + out_y, VIA1)
        rect(ox - 0.19, y + out_y - 0.19, ox + 0.19, y + out_y + 0.19, METAL2)
        cut(ox, y + out_y, VIA2)

    # vss rail over a substrate tie, vdd rail over a well tie
    right = x + BUFFER_STEP + 0.81
    drawing.tap(x, y - 0.70, right, y - 0.40, metal=(x - 0.2, y - 0.75, LEFT_VSS[0], y - 0.35),
                contacts=contact_row(x + 0.1, right - 0.1, y - 0.55))
    drawing.tap(x, y + 2.45, right, y + 2.75, well=True, metal=(VDD_RAIL[0], y + 2.40, right + 0.2, y + 2.80),
                contacts=contact_row(x + 0.1, right - 0.1, y + 2.60))
    rect(x - 0.31, y + p_y - 0.31, x + BUFFER_STEP + 1.12, y + 3.0, NWELL)


def draw_clamp(drawing, devices, columns):
    """Diode-connected hv nMOS from node T to vss, beside the string's top end."""
    rect, cut = drawing.rect, drawing.cut
    x, y = CLAMP_X, CLAMP_Y
    drawing.place(devices["clamp"], x, y)
    fingers = [(0.34, 1.34), (1.72, 2.72), (3.1, 4.1), (4.48, 5.48)]
    sources, drains = (0.07, 2.83, 5.59), (1.45, 4.21)
    rect(x + fingers[0][0], y + 10.18, x + fingers[-1][1], y + 10.62, GATPOLY)
    for g0, g1 in fingers:
        rect(x + (g0 + g1) / 2 - 0.08, y + 10.32, x + (g0 + g1) / 2 + 0.08, y + 10.48, CONT)
    for d in drains:
        rect(x + d, y + 10.0, x + d + 0.16, y + 10.22, METAL1)
    for s in sources:
        rect(x + s, y - 0.22, x + s + 0.16, y, METAL1)
    rect(RIGHT_VSS[1] + 0.5, y + 10.22, x + 5.82, y + 10.82, METAL1)
    drawing.tap(x, y - 1.1, x + 5.82, y - 0.8, metal=(RIGHT_VSS[1], y - 1.2, x + 5.82, y - 0.22),
                contacts=contact_row(x + 0.1, x + 5.72, y - 0.95))
    rect(x - 0.6, y - 1.5, x + 6.42, y + 11.2, TGO)

    # node T from the string's top head, and its pin
    head = [c for c in columns if c["top"] == "t"][0]
    y0, y1 = head_band(head, "top")
    riser = RIGHT_VSS[1] + 0.8
    rect(tap_x(TAPS - 1), y0, riser + 0.1, y1, METAL2)
    rect(riser - 0.1, y0, riser + 0.1, y + 10.52 + 0.145, METAL2)
    cut(riser, y + 10.52, VIA1)
    drawing.label("t", riser - 0.1, y1 + 1.0, riser + 0.1, y1 + 1.5, METAL2)


def draw_filter(drawing, devices):
    """2 pF MIM on vref; its Metal5 bottom plate reaches the right vss rail."""
    rect = drawing.rect
    drawing.place(devices["filter"], CAP_X, CAP_Y)
    plate_y0, plate_y1 = CAP_Y - 0.6, CAP_Y + CAP_SIDE + 0.6
    rect(RIGHT_VSS[0], plate_y0, CAP_X, plate_y1, METAL5)
    for layer in (METAL2, METAL3, METAL4):
        rect(RIGHT_VSS[0], plate_y0 + 0.5, RIGHT_VSS[1], plate_y1 - 0.5, layer)
    for y in (plate_y0 + 1.0, (plate_y0 + plate_y1) / 2, plate_y1 - 3.0):
        for layer in (VIA1, VIA2, VIA3, VIA4):
            drawing.cuts(RIGHT_VSS[0], y, RIGHT_VSS[1], y + 2.0, layer, most=3)


def draw_rails(drawing, tree_y, top, bottom):
    rect = drawing.rect
    for x0, x1 in (LEFT_VSS, RIGHT_VSS):
        drawing.tap(x0 + 0.1, bottom + 0.1, x1 - 0.1, top - 0.1, metal=(x0, bottom, x1, top),
                    contacts=[(x, bottom + 0.3 + k * 0.5) for k in range(int((top - bottom - 0.4) // 0.5))
                              for x in (x0 + 0.3, x1 - 0.3)])
    drawing.label("vss", LEFT_VSS[0], top - 1.0, LEFT_VSS[1], top, METAL1)
    vdd_top = tree_y[0] - 2.65 + 2.80
    vdd_bottom = tree_y[-2] - 2.65 + 2.40
    rect(VDD_RAIL[0], vdd_bottom, VDD_RAIL[1], vdd_top, METAL1)
    drawing.label("vdd", VDD_RAIL[0], vdd_top - 1.0, VDD_RAIL[1], vdd_top, METAL1)


def main():
    args = arguments(__doc__, "trim_ladder")
    devices = kit_devices(device_requests(), ROOT / "build/layout/trim_ladder_pcells.gds")
    draw(devices).write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
