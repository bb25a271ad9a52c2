#!/usr/bin/env python3
"""Draws the cascode block into build/gds/cascode.gds and writes its 1 mA path to ip/cascode_wiring.spice."""

import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from drawing import SHEET, TAP_ACTIV, TAP_METAL, VIA, Drawing, arguments, kit_devices, terminals  # noqa: E402
from kit_pcells import (  # noqa: E402
    GATPOLY, CONT, NWELL, TGO, METAL1, VIA1, METAL2, VIA2, METAL3, METAL5, TOPVIA1, TOPMETAL1)

# kit PCells, as in ip/cascode.spice
HV_N = {"model": "sg13_hv_nmos", "ng": "1"}
HV_P = {"model": "sg13_hv_pmos", "ng": "1"}
DEVICES = {
    "hv_stack": ("nmosHV", dict(HV_N, w="200u", l="0.45u", ng="20")),
    "hv_rep": ("nmosHV", dict(HV_N, w="0.15u", l="4.5u")),
    "hv_lim": ("pmosHV", dict(HV_P, w="4u", l="0.45u")),
    "hv_en_p": ("pmosHV", dict(HV_P, w="2u", l="0.5u")),
    "hv_en_n": ("nmosHV", dict(HV_N, w="2u", l="0.5u")),
    "hv_pd": ("nmosHV", dict(HV_N, w="2u", l="0.45u")),
    "hv_pdx": ("nmosHV", dict(HV_N, w="1u", l="0.45u")),
    "mim": ("cmim", {"model": "cmim", "w": "8u", "l": "8u"}),
}
STACK_FINGERS = 20
STACK_FINGER_W = 10.0

TOP_VIA = 0.42
STRIP = 0.30
FINGER_END = 0.16
TRACK_WIDTH, TRACK_SPACE = 0.3, 0.3
TRUNK_WIDTH, TRUNK_SPACE = 0.8, 0.6
WELL_MARGIN = 0.8
WELL_CLEAR = 1.0

# gate bars, from the edge of the active outwards
BAR_POLY = (0.18, 0.54)
BAR_CONTACT = (0.30, 0.46)
BAR_METAL = (0.23, 0.53)

# vertical plan, in um
PIN_Y = (0.0, 1.0)
BOTTOM_TAP_Y = 0.5
GATE_TRACKS_Y = 1.2
GATE_TRACKS = ["ilim", "ok", "run", "run_b", "cg"]
SOURCE_TRACKS = ["x", "ilim", "vss", "cg", "run_b", "vddh"]
ROW_Y = 4.8
STACK_GAP = 1.0
STRAP_SPLIT = 0.6
ROW_X = 20.0
ROW_GAP = 0.8
WELL_SPACE = 2.0
MIM_Y = 14.0

# row of small devices right of the stack: (instance, cell, source, gate, drain) or a tap
ROW = [
    ("tap", "vss"),
    ("xpdx", "hv_pdx", "vss", "run_b", "x"),
    ("xrep", "hv_rep", "x", "cg", "ilim"),
    ("xpd", "hv_pd", "vss", "run_b", "cg"),
    ("xen4", "hv_en_n", "vss", "ok", "nen"),
    ("xen3", "hv_en_n", "nen", "run", "run_b"),
    ("tap", "vss"),
    ("well", "cg"),
    ("tap", "cg"),
    ("xlim", "hv_lim", "cg", "ilim", "vss"),
    ("end",),
    ("well", "vddh"),
    ("xen1", "hv_en_p", "vddh", "run", "run_b"),
    ("xen2", "hv_en_p", "vddh", "ok", "run_b"),
    ("tap", "vddh"),
    ("end",),
]
# nets joined on Metal1 beside the devices, with no track
LOCAL = {"nen"}

TRUNKS = ["vss", "cg", "run_b", "run", "ok", "vddh", "ilim"]
PINS = ["vss", "cg", "run", "ok", "vddh", "ilim"]


def tap(drawing, x, y0, y1, well, inset=0.25):
    """A vertical p+ substrate tie, or an n+ well tie when well is True."""
    drawing.tap(x - TAP_ACTIV / 2, y0, x + TAP_ACTIV / 2, y1, well,
                metal=(x - TAP_METAL / 2, y0, x + TAP_METAL / 2, y1),
                contacts=[(x, y) for y in numpy.arange(y0 + inset, y1 - inset + 0.01, 0.5)])


def tap_bar(drawing, x0, x1, y):
    """A horizontal p+ substrate tie centred on y."""
    drawing.tap(x0, y - TAP_ACTIV / 2, x1, y + TAP_ACTIV / 2, metal=(x0, y - 0.3, x1, y + 0.3),
                contacts=[(x, y) for x in numpy.arange(x0 + 0.25, x1 - 0.2, 0.5)])


def tracks(base, nets):
    placed, y = {}, base
    for net in nets:
        placed[net] = (round(y, 3), round(y + TRACK_WIDTH, 3))
        y += TRACK_WIDTH + TRACK_SPACE
    return placed


def draw(devices):
    drawing = Drawing("cascode")
    rect = drawing.rect
    stack = terminals(devices["hv_stack"])
    if len(stack["gates"]) != STACK_FINGERS:
        raise SystemExit(f"hv_stack: {len(stack['gates'])} gates, not {STACK_FINGERS}")
    gate_tracks = tracks(GATE_TRACKS_Y, GATE_TRACKS)

    # stack: the cascode's gate bar lines up with the cg gate track
    cg_centre = sum(gate_tracks["cg"]) / 2
    cascode_y = round(cg_centre + sum(BAR_METAL) / 2, 3)
    guard_y = round(cascode_y + STACK_FINGER_W + STACK_GAP, 3)
    drawing.place(devices["hv_stack"], 0.0, cascode_y)
    drawing.place(devices["hv_stack"], 0.0, guard_y)
    strip_x = [((b[0] + b[2]) / 2) for b in stack["strips"]]
    gate_x = [((b[0] + b[2]) / 2) for b in stack["gates"]]
    left = min(strip_x) - STRIP / 2 - 0.1
    right = max(strip_x) + STRIP / 2 + 0.1

    # source and drain strips widened for Via1
    for y0 in (cascode_y, guard_y):
        for x in strip_x:
            rect(x - STRIP / 2, y0, x + STRIP / 2, y0 + STACK_FINGER_W, METAL1)

    # gate bars: the cascode's below it, the guard's above it
    poly_x0, poly_x1 = stack["gates"][0][0], stack["gates"][-1][2]
    bars = {}
    for name, y0, side in (("cg", cascode_y, -1), ("vddh", guard_y, 1)):
        edge = y0 if side < 0 else y0 + STACK_FINGER_W
        poly, contact, metal = ([edge + side * d for d in pair] for pair in (BAR_POLY, BAR_CONTACT, BAR_METAL))
        rect(poly_x0, poly[0], poly_x1, poly[1], GATPOLY)
        for x in gate_x:
            rect(x - 0.08, min(contact), x + 0.08, max(contact), CONT)
        bars[name] = (min(metal), max(metal))
    half = STACK_FINGER_W / 2
    split = STRAP_SPLIT / 2

    # straps on Metal2: x below, mid between the devices, out above
    top_tap_y = bars["vddh"][1] + 0.65
    out_pin = (top_tap_y + 0.5, top_tap_y + 1.5)
    straps = {
        "x": (PIN_Y[0], cascode_y + half - split),
        "mid": (cascode_y + half + split, guard_y + half - split),
        "out": (guard_y + half + split, out_pin[1]),
    }
    for net, (y0, y1) in straps.items():
        rect(left, y0, right, y1, METAL2)
    drawing.label("x", left, PIN_Y[0], right, PIN_Y[1], METAL2)
    drawing.label("out", left, out_pin[0], right, out_pin[1], METAL2)

    # Via1 columns: sources are the even strips
    via_rows = {}
    for device, y0, source, drain in (("cascode", cascode_y, "x", "mid"), ("guard", guard_y, "mid", "out")):
        for k, x in enumerate(strip_x):
            net = source if k % 2 == 0 else drain
            y_lo, y_hi = max(straps[net][0], y0), min(straps[net][1], y0 + STACK_FINGER_W)
            found = drawing.cuts(x - STRIP / 2, y_lo, x + STRIP / 2, y_hi, VIA1)
            via_rows[device, k] = sorted({y for _, y in found})

    # substrate ties round the stack, open on the right for the gate bars
    tie_x = left - 1.2
    tie_right = right + 0.5
    tap_bar(drawing, tie_x - 0.3, tie_right, top_tap_y)
    tap(drawing, tie_x, BOTTOM_TAP_Y, top_tap_y, well=False, inset=0.6)

    # small devices
    row = draw_row(drawing, devices)
    source_tracks = tracks(row["track_base"], SOURCE_TRACKS)
    trunk_x = {}
    x = row["right"] + 1.5
    for net in TRUNKS:
        if net == "ilim":
            x += 1.4
        trunk_x[net] = (round(x, 3), round(x + TRUNK_WIDTH, 3))
        x += TRUNK_WIDTH + TRUNK_SPACE
    tap_bar(drawing, tie_x - 0.3, trunk_x["vss"][1], BOTTOM_TAP_Y)

    def track(channel, net):
        return (gate_tracks if channel == "gate" else source_tracks)[net]

    # fingers to the tracks
    spans = {}
    for net, fx, bottom, top, channel in row["fingers"]:
        if net in LOCAL:
            continue
        y0, y1 = track(channel, net)
        middle = (y0 + y1) / 2
        if channel == "gate":
            rect(fx - STRIP / 2, middle - FINGER_END, fx + STRIP / 2, top, METAL1)
        else:
            rect(fx - STRIP / 2, bottom, fx + STRIP / 2, middle + FINGER_END, METAL1)
        drawing.cuts(fx - STRIP / 2, middle - 0.15, fx + STRIP / 2, middle + 0.15, VIA1)
        spans.setdefault((channel, net), []).append(fx)

    # local joins
    for net in LOCAL:
        ends = [f for f in row["fingers"] if f[0] == net]
        xs = [f[1] for f in ends]
        y = max(f[3] for f in ends) + 0.3
        for _, fx, bottom, _, _ in ends:
            rect(fx - STRIP / 2, bottom, fx + STRIP / 2, y + 0.3, METAL1)
        rect(min(xs) - STRIP / 2, y, max(xs) + STRIP / 2, y + 0.3, METAL1)

    # cascode gate bar onto the cg gate track
    cg_via_x = ROW_X - 1.0
    rect(poly_x0, bars["cg"][0], cg_via_x + 0.25, bars["cg"][1], METAL1)
    drawing.cuts(cg_via_x - 0.2, bars["cg"][0], cg_via_x + 0.2, bars["cg"][1], VIA1)
    spans.setdefault(("gate", "cg"), []).append(cg_via_x)

    # the x track reaches the x strap through an ear right of the stack
    ear_x = right + 0.6
    rect(right - 0.1, cascode_y + 0.5, ear_x + 0.9, straps["x"][1], METAL2)
    rect(ear_x, straps["x"][1] - 0.1, ear_x + 0.9, source_tracks["x"][1], METAL2)
    spans.setdefault(("source", "x"), []).append(ear_x + 0.45)

    # tracks on Metal2, out to their trunks
    for (channel, net), xs in spans.items():
        y0, y1 = track(channel, net)
        if net in trunk_x:
            t0, t1 = trunk_x[net]
            rect(min(xs) - 0.25, y0, t1, y1, METAL2)
            drawing.cuts(t0, y0, t1, y1, VIA2)
        else:
            rect(min(xs) - 0.25, y0, max(xs) + STRIP / 2, y1, METAL2)

    # trunks on Metal3 span their tracks, and pins reach down to the bottom edge
    trunk_bottom, trunk_top = {}, {}
    for net in TRUNKS:
        ys = [y for channel, name in spans if name == net for y in track(channel, net)]
        trunk_bottom[net] = PIN_Y[0] if net in PINS else min(ys)
        trunk_top[net] = max(ys)
    trunk_top["vddh"] = bars["vddh"][1]

    # the guard's gate bar runs right to the vddh trunk
    x0, x1 = trunk_x["vddh"]
    rect(poly_x0, bars["vddh"][0], x1, bars["vddh"][1], METAL1)
    rect(x0, bars["vddh"][0], x1, bars["vddh"][1], METAL2)
    drawing.cuts(x0, bars["vddh"][0], x1, bars["vddh"][1], VIA1)
    drawing.cuts(x0, bars["vddh"][0], x1, bars["vddh"][1], VIA2)

    # the bottom tie meets the vss trunk
    x0, x1 = trunk_x["vss"]
    rect(x0, BOTTOM_TAP_Y - 0.3, x1, BOTTOM_TAP_Y + 0.3, METAL2)
    drawing.cuts(x0, BOTTOM_TAP_Y - 0.3, x1, BOTTOM_TAP_Y + 0.3, VIA1)
    drawing.cuts(x0, BOTTOM_TAP_Y - 0.3, x1, BOTTOM_TAP_Y + 0.3, VIA2)

    # limiter capacitor: bottom plate to vddh, top plate to ilim
    mim = devices["mim"]
    plate_right = mim.bounding_box()[1][0]
    cap_x = trunk_x["vddh"][0] - 1.0 - plate_right
    drawing.place(mim, cap_x, MIM_Y)
    x0, x1 = trunk_x["vddh"]
    rect(cap_x + plate_right - 0.5, MIM_Y + 1.0, x1, MIM_Y + 2.0, METAL5)
    drawing.stack(x0, MIM_Y + 1.0, x1, MIM_Y + 2.0, METAL3, METAL5, ends=False)
    x0, x1 = trunk_x["ilim"]
    island = (x0 - 0.1, MIM_Y + 5.0, x1 + 0.1, MIM_Y + 6.0)
    drawing.stack(*island, METAL3, METAL5, ends=False)
    trunk_top["ilim"] = island[3]
    rect(*island, METAL5)
    centre = ((island[0] + island[2]) / 2, (island[1] + island[3]) / 2)
    drawing.cut(*centre, TOPVIA1, TOP_VIA)
    rect(cap_x + 4.0, centre[1] - 0.82, centre[0] + 0.82, centre[1] + 0.82, TOPMETAL1)

    for net in TRUNKS:
        x0, x1 = trunk_x[net]
        rect(x0, trunk_bottom[net], x1, trunk_top[net], METAL3)
        if net in PINS:
            drawing.label(net, x0, PIN_Y[0], x1, PIN_Y[1], METAL3)

    # thick gate oxide over every device
    rect(tie_x - 0.6, PIN_Y[0], trunk_x[TRUNKS[0]][0] - 0.5, top_tap_y + 0.6, TGO)

    geometry = {
        "stack": stack, "cascode_y": cascode_y, "guard_y": guard_y, "strip_x": strip_x,
        "straps": straps, "via_rows": via_rows, "left": left, "right": right,
        "out_pin": out_pin,
    }
    return drawing, geometry


def draw_row(drawing, devices):
    """Places the row left to right; x is where the next active starts."""
    rect = drawing.rect
    fingers = []
    x = ROW_X
    well = None
    after_well = False
    top = ROW_Y
    for item in ROW:
        kind = item[0]
        if kind == "well":
            x0 = x - ROW_GAP + (WELL_SPACE if after_well else WELL_CLEAR)
            well = {"net": item[1], "x0": x0, "top": ROW_Y}
            x = x0 + WELL_MARGIN
            continue
        if kind == "end":
            x1 = x - ROW_GAP + WELL_MARGIN
            rect(well["x0"], ROW_Y - WELL_MARGIN, x1, well["top"] + WELL_MARGIN, NWELL)
            x = x1 + ROW_GAP
            well, after_well = None, True
            continue
        after_well = False

        if kind == "tap":
            centre = x + TAP_ACTIV / 2
            tap(drawing, centre, ROW_Y, ROW_Y + 2.0, well=well is not None)
            fingers.append((item[1], centre, ROW_Y, ROW_Y + 2.0, "source"))
            width, height = TAP_ACTIV, 2.0
        else:
            _, cell_name, source, gate, drain = item
            device = devices[cell_name]
            parts = terminals(device)
            ax0, ay0, ax1, ay1 = parts["active"]
            origin = (x - ax0, ROW_Y - ay0)
            drawing.place(device, *origin)
            (strip_s, strip_d), (gate_box,) = parts["strips"], parts["gates"]
            for net, strip in ((source, strip_s), (drain, strip_d)):
                centre = origin[0] + (strip[0] + strip[2]) / 2
                fingers.append((net, centre, origin[1] + strip[1], origin[1] + strip[3], "source"))

            # gate contact below the device
            gx = origin[0] + (gate_box[0] + gate_box[2]) / 2
            rect(gx - 0.2, origin[1] + gate_box[1], gx + 0.2, ROW_Y - 0.72, GATPOLY)
            rect(gx - 0.08, ROW_Y - 0.62, gx + 0.08, ROW_Y - 0.46, CONT)
            rect(gx - STRIP / 2, ROW_Y - 0.67, gx + STRIP / 2, ROW_Y - 0.41, METAL1)
            fingers.append((gate, gx, ROW_Y - 0.67, ROW_Y - 0.41, "gate"))
            width, height = ax1 - ax0, ay1 - ay0

        x += width + ROW_GAP
        top = max(top, ROW_Y + height)
        if well is not None:
            well["top"] = max(well["top"], ROW_Y + height)
    return {"fingers": fingers, "right": x, "track_base": round(top + 0.3, 3)}


def series_resistance(edges, feed, drain):
    """Resistance between two groups of nodes of a resistor network.

    The unit current enters at the feed nodes and leaves at the drain nodes, shared by
    their weights. The result is the weighted mean potential of the feed nodes less that
    of the drain nodes, which is what a device whose current spreads the same way sees."""
    nodes = sorted({a for a, _, _ in edges} | {b for _, b, _ in edges}, key=str)
    index = {node: k for k, node in enumerate(nodes)}
    if not feed or not drain:
        raise ValueError("the current must enter and leave somewhere")
    for node, weight in feed + drain:
        if node not in index:
            raise ValueError(f"{node} is not on the network")
        if not weight > 0:
            raise ValueError(f"{node} has weight {weight}")
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, r in edges:
        if not (r > 0 and math.isfinite(r)):
            raise ValueError(f"segment {a} to {b} has resistance {r}")
        for p, q in ((a, b), (b, a)):
            conductance[index[p], index[p]] += 1.0 / r
            conductance[index[p], index[q]] -= 1.0 / r
    current = numpy.zeros(len(nodes))
    total_feed = sum(w for _, w in feed)
    total_drain = sum(w for _, w in drain)
    for node, weight in feed:
        current[index[node]] += weight / total_feed
    for node, weight in drain:
        current[index[node]] -= weight / total_drain

    # one drain node is the reference
    ground = index[drain[0][0]]
    keep = [k for k in range(len(nodes)) if k != ground]
    voltage = numpy.zeros(len(nodes))
    matrix = conductance[numpy.ix_(keep, keep)]
    if numpy.linalg.matrix_rank(matrix) < len(keep):
        raise ValueError("a part of the network is not joined to the rest")
    voltage[keep] = numpy.linalg.solve(matrix, current[keep])
    high = sum(w * voltage[index[n]] for n, w in feed) / total_feed
    low = sum(w * voltage[index[n]] for n, w in drain) / total_drain
    return float(high - low)


def device_side(geometry, device, parity, strap):
    """Edges and taps of one side (sources or drains) of a stack device and its strap.

    Every contact takes the current of the gates beside its strip: one gate at the end
    strips, two elsewhere. A strip is a Metal1 chain from contact to contact, and the
    strap a Metal2 chain along y, as wide as the device, because its pin spans it."""
    stack = geometry["stack"]
    y0 = geometry["cascode_y" if device == "cascode" else "guard_y"]
    width = geometry["right"] - geometry["left"]
    edges, taps = [], []
    last = len(geometry["strip_x"]) - 1
    for k, x in enumerate(geometry["strip_x"]):
        if k % 2 != parity:
            continue
        contact_y = sorted({round(y0 + (c[1] + c[3]) / 2, 4) for c in stack["contacts"]
                            if c[0] < x < c[2] and c[1] >= -0.01 and c[3] <= STACK_FINGER_W + 0.01})
        vias = geometry["via_rows"][device, k]
        if not contact_y or not vias:
            raise ValueError(f"{device} strip {k} has no contacts or no vias")
        gates = 1 if k in (0, last) else 2
        for y in contact_y:
            edges.append(((device, k, "active", y), (device, k, y), VIA["Cont"]))
            taps.append(((device, k, "active", y), gates))
        chain = sorted(set(contact_y) | set(vias))
        for a, b in zip(chain, chain[1:]):
            edges.append(((device, k, a), (device, k, b), SHEET["Metal1"] * (b - a) / STRIP))
        for y in vias:
            edges.append(((device, k, y), (strap, y), VIA["Via1"]))
    return edges, taps, width


def strap_chain(strap, ys, width):
    ys = sorted(set(ys))
    return [((strap, a), (strap, b), SHEET["Metal2"] * (b - a) / width) for a, b in zip(ys, ys[1:])]


def path_resistance(geometry):
    """Out pin to guard drains, guard sources to cascode drains, cascode sources to x pin."""
    rows = geometry["via_rows"]
    result = {}

    edges, taps, width = device_side(geometry, "guard", 1, "out")
    ys = [y for (device, k), found in rows.items() if device == "guard" and k % 2 == 1 for y in found]
    pin = sum(geometry["out_pin"]) / 2
    edges += strap_chain("out", ys + [pin], width)
    result["out"] = series_resistance(edges, [(("out", pin), 1)], taps)

    guard_edges, guard_taps, width = device_side(geometry, "guard", 0, "mid")
    cascode_edges, cascode_taps, _ = device_side(geometry, "cascode", 1, "mid")
    ys = [y for (device, k), found in rows.items() if (device == "guard") == (k % 2 == 0) for y in found]
    edges = guard_edges + cascode_edges + strap_chain("mid", ys, width)
    result["mid"] = series_resistance(edges, guard_taps, cascode_taps)

    edges, taps, width = device_side(geometry, "cascode", 0, "x")
    ys = [y for (device, k), found in rows.items() if device == "cascode" and k % 2 == 0 for y in found]
    pin = sum(PIN_Y) / 2
    edges += strap_chain("x", ys + [pin], width)
    result["x"] = series_resistance(edges, taps, [(("x", pin), 1)])
    return result


def wiring_netlist(resistance):
    top = resistance["out"] + resistance["mid"]
    lines = [
        "* cascode_wiring: resistance of the drawn 1 mA path of the cascode block",
        "* Generated by layout/cascode.py from the layout it draws; edit the script, not this file.",
        "*",
        "* Typical sheet and via resistance of the kit's interconnect technology file",
        "* (libs.tech/parasitics/itf/sg13g2_typ.itf). Each side of the guard and the cascode is",
        "* the network of its contacts, widened Metal1 strips, Via1 columns and Metal2 strap, with",
        "* the current spread over the contacts as the fingers spread it.",
        "* The mid plate between the guard and the cascode lies inside the block, so its share is",
        "* added on the out side, which carries the same current. The guard is in deep triode, so",
        "* the cascode sees the same drain voltage either way.",
        "",
        ".subckt cascode_wiring out guard_drain cascode_source x",
        f"xwout out guard_drain Rparasitic r={top:.4f} $ out strap {resistance['out']:.4f}, mid plate {resistance['mid']:.4f}",
        f"xwx cascode_source x Rparasitic r={resistance['x']:.4f} $ x strap",
        ".ends cascode_wiring",
        "",
    ]
    return "\n".join(lines)


def main():
    args = arguments(__doc__, "cascode", wiring=True)
    devices = kit_devices(DEVICES, ROOT / "build/layout/cascode_pcells.gds")
    drawing, geometry = draw(devices)
    drawing.write(args.gds)
    Path(args.wiring).write_text(wiring_netlist(path_resistance(geometry)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
