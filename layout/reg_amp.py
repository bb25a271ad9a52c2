#!/usr/bin/env python3
"""Draws the regulation amplifier into build/gds/reg_amp.gds."""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import kit_pcells  # noqa: E402
from kit_pcells import (  # noqa: E402  the kit's GDS layers
    GATPOLY, CONT, PSD, NWELL, TGO, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4,
    VIA4, METAL5, TOPVIA1, TOPMETAL1, PIN, TEXT)

PORTS = ["inp", "inn", "out", "ibias", "vddh", "vss"]

# drain, gate and source of every device in ip/reg_amp.spice
DEVICES = {
    "xpinp": ("fold_left", "inp", "tail"),
    "xpinn": ("fold_right", "inn", "tail"),
    "xpml": ("top_left", "mirror", "vddh"),
    "xpmr": ("top_right", "mirror", "vddh"),
    "xpcl": ("mirror", "pcas_gate", "top_left"),
    "xpcr": ("out", "pcas_gate", "top_right"),
    "xppcas": ("pcas_gate", "pcas_gate", "pcas_source"),
    "xpref": ("ibias", "ibias", "vddh"),
    "xptail": ("tail", "ibias", "vddh"),
    "xpsink": ("sink_ref", "ibias", "vddh"),
    "xpncas": ("ncas_gate", "ibias", "vddh"),
    "xnsl": ("fold_left", "sink_ref", "vss"),
    "xnsr": ("fold_right", "sink_ref", "vss"),
    "xnsink": ("sink_ref", "sink_ref", "vss"),
    "xnpcas": ("pcas_gate", "sink_ref", "vss"),
    "xncl": ("mirror", "ncas_gate", "fold_left"),
    "xncr": ("out", "ncas_gate", "fold_right"),
    "xnncas": ("ncas_gate", "ncas_gate", "ncas_source"),
}
RAIL = {"n": "vss", "p": "vddh"}
MATCHED = [("xpinp", "xpinn"), ("xpml", "xpmr"), ("xnsl", "xnsr")]


def pattern(text, **owners):
    """Gate owners from a letter pattern; "d" is a dummy."""
    return [None if letter == "d" else owners[letter] for letter in text]


def dummy(kind, width, length):
    return (kind, width, length, [None], "s")


# Islands of shared diffusion: kind, finger width, length, gate owners left to right, and the
# role of the first strip. Within an island every drain strip is shared by two fingers of one
# device. The pair, the load mirror and the bias mirror are interdigitated one finger at a
# time (ABBA), which leaves drains at the ends, so their dummies are islands of their own on
# the rail. The folding sinks go two fingers at a time with sources at the ends.
PAIR = ("p", 10.0, 3.0, pattern("abba" * 5, a="xpinp", b="xpinn"), "d")
MIRROR = ("p", 10.0, 3.0, pattern("abba", a="xpml", b="xpmr"), "d")
SINKS = [("n", 10.0, 10.0, pattern(text, a="xnsl", b="xnsr"), "s") for text in ("daabbaad", "dbbaabbd")]
REFERENCE = ("n", 10.0, 10.0, pattern("sssppp", s="xnsink", p="xnpcas"), "d")
BIAS = ("p", 5.0, 2.0, pattern("rttttn", r="xpref", t="xptail", n="xpsink"), "d")


def flanked(island):
    kind, width, length = island[:3]
    return [dummy(kind, width, length), island, dummy(kind, width, length)]


# Rows from the bottom. The sink rows pair off about the reference row, so the two sinks
# share one centroid in both axes and the reference sits on it.
ROWS = [
    ("n", [SINKS[0]]),
    ("n", [SINKS[1]]),
    ("n", flanked(REFERENCE)),
    ("n", [SINKS[1]]),
    ("n", [SINKS[0]]),
    ("n", [("n", 8.0, 2.0, ["xncl"] * 4, "s"), ("n", 8.0, 2.0, ["xnncas"] * 2, "s"),
           ("n", 8.0, 2.0, ["xncr"] * 4, "s")]),
    ("p", [dummy("p", 5.0, 2.0), ("p", 5.0, 2.0, pattern("nd", n="xpncas"), "d")] + flanked(BIAS)
     + [("p", 10.0, 1.0, ["xppcas"], "s"), ("p", 10.0, 1.0, ["xpcl"] * 2, "s")] + flanked(MIRROR)
     + [("p", 10.0, 1.0, ["xpcr"] * 2, "s")]),
    ("p", flanked(PAIR)),
]

# Poly resistors as straight segments in series, each chain with both ends at the bottom.
# The extra heads add 0.7% (rncas) and 0.8% (rpcas) to the drawn values.
RESISTORS = [
    ("ncas_source", "vss", 4, 28.75),  # xrncas, 115 um
    ("vddh", "pcas_source", 6, 28.83),  # xrpcas, 173 um
]
RESISTOR_WIDTH = 0.5
RESISTOR_PITCH = 2.0
CAP_SIDE = 32.0  # xcomp, 1.5 pF

# MOS PCell geometry, checked against the cells that KLayout writes
STRIP_SPACE = 0.38
STRIP_METAL = (0.07, 0.23)
GATE_START = 0.34
HEAD = 0.62
HEAD_CONT = 0.36

# wiring
TRACK_WIDTH, TRACK_SPACE = 0.3, 0.3
STUB = 0.2
VIA_SIZE, VIA_SPACE, PAD = 0.19, 0.22, 0.145
ARRAY_SPACE = 0.3  # V1.b1 and Vn.b1, arrays over 3 by 3
TAP_HEIGHT = 1.0
ISLAND_SPACE = 2.0
DUMMY_SPACE = 0.3
TRUNK_WIDTH = {"vss": 1.0, "vddh": 1.0, "out": 1.0}
TRUNK_SPACE = 0.4
WELL_GAP = 2.0


def pitch(length):
    return round(length + STRIP_SPACE, 4)


def island_width(island):
    return len(island[3]) * pitch(island[2]) + 0.3


def strips(island):
    """Net of every diffusion strip, left to right.

    A dummy shares a strip only with the rail, so that source, drain and gate are one net
    and LVS drops it."""
    kind, _, _, owners, first = island
    rail = RAIL[kind]
    if all(o is None for o in owners):
        return [rail] * (len(owners) + 1)
    start = next(i for i, o in enumerate(owners) if o is not None)
    end = len(owners) - next(i for i, o in enumerate(reversed(owners)) if o is not None)
    if any(o is None for o in owners[start:end]):
        raise ValueError("dummies only at the ends of an island")
    real = owners[start:end]
    sources = {DEVICES[o][2] for o in real}
    if len(sources) != 1:
        raise ValueError(f"an island shares one source, not {sorted(sources)}")
    source = sources.pop()
    nets = []
    for k in range(len(real) + 1):
        if (k % 2 == 0) == (first == "s"):
            nets.append(source)
            continue
        drains = {DEVICES[real[i]][0] for i in (k - 1, k) if 0 <= i < len(real)}
        if len(drains) != 1:
            raise ValueError(f"strip {k} is shared by the drains of {sorted(drains)}")
        nets.append(drains.pop())
    if (start and nets[0] != rail) or (end < len(owners) and nets[-1] != rail):
        raise ValueError("a dummy beside a strip off the rail needs an island of its own")
    return [rail] * start + nets + [rail] * (len(owners) - end)


def gates(island):
    kind, _, _, owners, _ = island
    return [RAIL[kind] if o is None else DEVICES[o][1] for o in owners]


def finger_centres(layout):
    """Gate centre of every finger, by device."""
    centres = {}
    for row in layout["rows"]:
        for item in row["islands"]:
            _, width, length, owners, _ = item["island"]
            for i, owner in enumerate(owners):
                if owner is not None:
                    x = item["x"] + i * pitch(length) + GATE_START + length / 2
                    centres.setdefault(owner, []).append((x, row["active"] + width / 2))
    return centres


def centroid(points):
    return tuple(sum(axis) / len(points) for axis in zip(*points))


def fingers(rows):
    """Finger count of every device over all rows."""
    count = {}
    for _, islands in rows:
        for island in islands:
            for owner in island[3]:
                if owner is not None:
                    count[owner] = count.get(owner, 0) + 1
    return count


def netlist_fingers(path):
    """Finger count of every MOS device in the schematic, with its terminals checked."""
    count = {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[5].startswith("sg13_hv_"):
            continue
        name, drain, gate, source = words[:4]
        if DEVICES.get(name) != (drain, gate, source):
            raise SystemExit(f"{path}: {name} is not wired as this script draws it")
        values = dict(w.split("=") for w in words[6:])
        count[name] = int(values.get("ng", "1"))
    return count


def plan():
    """Places of islands, resistors, channels and trunks, in um."""
    channels = []
    rows = []
    y = 0.0
    previous = None
    for index, (kind, islands) in enumerate(ROWS):
        if previous is not None and previous != kind:
            y += TAP_HEIGHT + 2 * WELL_GAP
        bottom = y
        row = {"kind": kind, "bottom": bottom, "islands": [], "resistors": []}

        # S/D channel, then the islands, the gate heads and the gate channel
        sd_nets, gate_nets = [], []
        for island in islands:
            for net in strips(island):
                if net != RAIL[kind] and net not in sd_nets:
                    sd_nets.append(net)
            for net in gates(island):
                if net != RAIL[kind] and net not in gate_nets:
                    gate_nets.append(net)
        if index == 0:
            for top, bottom_net, _, _ in RESISTORS:
                for net in (top, bottom_net):
                    if net != "vss" and net not in sd_nets:
                        sd_nets.append(net)
        first_track = bottom + TAP_HEIGHT + 0.5
        sd_y = {net: first_track + j * (TRACK_WIDTH + TRACK_SPACE) for j, net in enumerate(sd_nets)}
        active = max(bottom + TAP_HEIGHT + 1.5, first_track + len(sd_nets) * (TRACK_WIDTH + TRACK_SPACE) + 0.6)
        heads = active + max(i[1] for i in islands) + HEAD
        gate_y = {net: heads + 0.4 + j * (TRACK_WIDTH + TRACK_SPACE) for j, net in enumerate(gate_nets)}
        top = max(heads + 1.0, heads + 0.4 + len(gate_nets) * (TRACK_WIDTH + TRACK_SPACE) + 0.4)

        row.update(active=active, top=top, heads=heads)
        channels.append({"row": index, "side": "sd", "y": sd_y})
        channels.append({"row": index, "side": "gate", "y": gate_y})
        rows.append(row)
        y = top
        previous = kind

    # trunks on Metal3, left of the rows: the ports, and every net in more than one channel
    users = {}
    for channel in channels:
        for net in channel["y"]:
            users.setdefault(net, set()).add((channel["row"], channel["side"]))
    trunk_nets = ["vss", "vddh"] + [p for p in PORTS if p not in ("vss", "vddh")]
    trunk_nets += sorted(n for n, u in users.items() if len(u) > 1 and n not in trunk_nets)
    trunks = {}
    x = 0.0
    for net in trunk_nets:
        width = TRUNK_WIDTH.get(net, 0.4)
        trunks[net] = (round(x, 3), round(x + width, 3))
        x += width + TRUNK_SPACE
    left = x + 2.0

    # islands left to right, each row from the same left edge
    for row, (kind, islands) in zip(rows, ROWS):
        x = left
        for k, island in enumerate(islands):
            if k:
                alone = all(o is None for o in island[3]) or all(o is None for o in islands[k - 1][3])
                x += DUMMY_SPACE if alone else ISLAND_SPACE
            row["islands"].append({"island": island, "x": round(x, 3)})
            x += island_width(island)
        row["right"] = x

    # resistors right of the bottom row, which they overhang upwards
    x = max(r["right"] for r in rows[:3]) + 4.0
    first = rows[0]
    for top_net, bottom_net, count, length in RESISTORS:
        chain = []
        for k in range(count):
            chain.append(round(x, 3))
            x += RESISTOR_PITCH
        first["resistors"].append({"nets": (top_net, bottom_net), "x": chain, "length": length})
        x += RESISTOR_PITCH
    resistor_right = x - RESISTOR_PITCH + RESISTOR_WIDTH
    resistor_top = first["active"] + max(r[3] for r in RESISTORS) + 0.5
    if any(r["right"] + 3.0 > first["resistors"][0]["x"][0] for r in rows if r["bottom"] < resistor_top):
        raise SystemExit("the resistors overlap a row")

    return {"rows": rows, "channels": channels, "trunks": trunks, "left": left,
            "resistor_right": resistor_right, "top": rows[-1]["top"] + TAP_HEIGHT}


def tap_strips(layout):
    """Tap strips: below each row and above the last row of each kind, as (kind, x0, x1, y)."""
    rows = layout["rows"]
    taps = []
    for k, row in enumerate(rows):
        x0 = layout["left"] - 1.5
        x1 = row["right"] + 1.5
        below = rows[k - 1] if k > 0 and rows[k - 1]["kind"] == row["kind"] else None
        if below is not None:
            x1 = max(x1, below["right"] + 1.5)
        if k == 0:
            x1 = layout["resistor_right"] + 1.5
        taps.append((row["kind"], x0, x1, row["bottom"]))
        above = rows[k + 1] if k + 1 < len(rows) else None
        if above is None or above["kind"] != row["kind"]:
            taps.append((row["kind"], x0, row["right"] + 1.5, row["top"]))
    return [(kind, round(x0, 2), round(x1, 2), y) for kind, x0, x1, y in taps]


def pcell_specs(layout):
    """Every kit PCell that the drawing places, by cell name."""
    specs = {}
    for row in layout["rows"]:
        for item in row["islands"]:
            kind, width, length, owners, _ = item["island"]
            name = mos_name(item["island"])
            pcell, model = ("nmosHV", "sg13_hv_nmos") if kind == "n" else ("pmosHV", "sg13_hv_pmos")
            ng = len(owners)
            specs[name] = f"{pcell}:model={model},w={width * ng:g}u,l={length:g}u,ng={ng}"
    for _, _, _, length in RESISTORS:
        specs[resistor_name(length)] = f"rppd:w={RESISTOR_WIDTH:g}u,l={length:g}u,b=0"
    specs[f"cmim_{CAP_SIDE:g}"] = f"cmim:w={CAP_SIDE:g}u,l={CAP_SIDE:g}u"
    for kind, x0, x1, _ in tap_strips(layout):
        specs[tap_name(kind, x1 - x0)] = f"{'ptap1' if kind == 'n' else 'ntap1'}:w={x1 - x0:.2f}u,l={TAP_HEIGHT:g}u"
    return specs


def mos_name(island):
    kind, width, length, owners, _ = island
    return f"{kind}mos_w{width:g}_l{length:g}_ng{len(owners)}".replace(".", "p")


def resistor_name(length):
    return f"rppd_l{length:g}".replace(".", "p")


def tap_name(kind, length):
    return f"{'ptap' if kind == 'n' else 'ntap'}_{length:.2f}".replace(".", "p")


def write_pcells(path, specs):
    entries = []
    for name, spec in sorted(specs.items()):
        pcell, text = spec.split(":")
        entries.append({"path": path, "name": name, "pcell": pcell,
                        "params": dict(item.split("=") for item in text.split(","))})
    kit_pcells.draw(entries, path.with_suffix(".json"))


def read_pcells(path, specs):
    """The PCells' drawn shapes only: their pins and labels would become ports of the block."""
    cells = {c.name: c for c in gdstk.read_gds(str(path)).cells}
    kept = {}
    for name in specs:
        if name not in cells:
            raise SystemExit(f"{path}: no {name} cell")
        cell = cells[name]
        cell.filter([(layer, PIN) for layer in (METAL1, GATPOLY, NWELL)], remove=True)
        cell.remove(*cell.labels)
        kept[name] = cell
    return kept


def check_mos(cell, island):
    """The finger places that the drawing assumes, against the PCell's own shapes."""
    _, width, length, owners, _ = island
    p = pitch(length)
    metal = sorted(round(b[0][0], 3) for b in (s.bounding_box() for s in cell.polygons if s.layer == METAL1))
    poly = sorted(round(b[0][0], 3) for b in (s.bounding_box() for s in cell.polygons if s.layer == GATPOLY))
    want_metal = [round(k * p + STRIP_METAL[0], 3) for k in range(len(owners) + 1)]
    want_poly = [round(i * p + GATE_START, 3) for i in range(len(owners))]
    if metal != want_metal or poly != want_poly:
        raise SystemExit(f"{cell.name}: the PCell's fingers are not where this script expects them")


def via_array(x0, x1, y0, y1, size=VIA_SIZE, space=VIA_SPACE, margin=0.05):
    """Centres of the vias that fit in a box, with the enclosure margin."""
    def fit(a, b):
        count = int((b - a - 2 * margin + space) // (size + space))
        if count < 1:
            return []
        start = (a + b - count * size - (count - 1) * space + size) / 2
        return [round(start + i * (size + space), 3) for i in range(count)]
    return [(x, y) for x in fit(x0, x1) for y in fit(y0, y1)]


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.points = {}

    def rect(self, x0, y0, x1, y1, layer, datatype=0):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer, datatype=datatype))

    def via(self, x, y, layer, size=VIA_SIZE):
        self.rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2, layer)

    def vias(self, box, layer, size=VIA_SIZE, space=VIA_SPACE, margin=0.05):
        found = via_array(box[0], box[2], box[1], box[3], size=size, space=space, margin=margin)
        if not found:
            raise SystemExit(f"no via fits in {box}")
        for x, y in found:
            self.via(x, y, layer, size)

    def terminal(self, net, x, y):
        """A terminal that reaches a track at (x, y) through Via1."""
        self.points.setdefault(net, []).append((x, y))
        self.rect(x - PAD, y - PAD, x + PAD, y + PAD, METAL1)
        self.via(x, y, VIA1)


def draw_island(drawing, device, item, row, channel_sd, channel_gate, tap_below, tap_above):
    island = item["island"]
    kind, width, length, owners, _ = island
    x0, y0 = item["x"], row["active"]
    p = pitch(length)
    drawing.cell.add(gdstk.Reference(device, (x0, y0)))
    rail = RAIL[kind]

    # diffusion strips down to their tracks, or to the tap strip for the rail
    for k, net in enumerate(strips(island)):
        sx0, sx1 = x0 + k * p + STRIP_METAL[0], x0 + k * p + STRIP_METAL[1]
        if net == rail:
            drawing.rect(sx0, tap_below + 0.1, sx1, y0, METAL1)
            continue
        y = channel_sd[net] + TRACK_WIDTH / 2
        drawing.rect(sx0, y, sx1, y0, METAL1)
        drawing.terminal(net, (sx0 + sx1) / 2, y)

    # gate heads up to their tracks, or to the tap strip above for the dummies
    for i, net in enumerate(gates(island)):
        gx0 = x0 + i * p + GATE_START
        gx1 = gx0 + length
        cx = (gx0 + gx1) / 2
        top = y0 + width
        drawing.rect(gx0, top, gx1, top + HEAD, GATPOLY)
        drawing.rect(cx - 0.08, top + HEAD_CONT, cx + 0.08, top + HEAD_CONT + 0.16, CONT)
        drawing.rect(cx - 0.15, top + HEAD_CONT - 0.07, cx + 0.15, top + HEAD_CONT + 0.23, METAL1)
        if net == rail:
            drawing.rect(cx - STUB / 2, top + HEAD_CONT, cx + STUB / 2, tap_above + 0.9, METAL1)
            continue
        y = channel_gate[net] + TRACK_WIDTH / 2
        drawing.rect(cx - STUB / 2, top + HEAD_CONT, cx + STUB / 2, y, METAL1)
        drawing.terminal(net, cx, y)

    # pMOS gate heads stay inside the implant
    if kind == "p":
        drawing.rect(x0 - 0.18, y0 - 0.4, x0 + island_width(island) + 0.18, y0 + width + HEAD + 0.1, PSD)


def draw_resistors(drawing, cells, row, channel_sd, tap_below):
    for chain in row["resistors"]:
        length = chain["length"]
        device = cells[resistor_name(length)]
        y0 = row["active"]
        xs = chain["x"]
        for x in xs:
            drawing.cell.add(gdstk.Reference(device, (x, y0)))

        # series bridges alternate top and bottom, so both ends come out at the bottom
        for k, (a, b) in enumerate(zip(xs, xs[1:])):
            ya, yb = (y0 + length + 0.13, y0 + length + 0.43) if k % 2 == 0 else (y0 - 0.43, y0 - 0.13)
            drawing.rect(a + 0.02, ya, b + 0.48, yb, METAL1)
        for net, x in zip(chain["nets"], (xs[0], xs[-1])):
            cx = x + RESISTOR_WIDTH / 2
            if net == "vss":
                drawing.rect(cx - 0.15, tap_below + 0.1, cx + 0.15, y0 - 0.13, METAL1)
                continue
            y = channel_sd[net] + TRACK_WIDTH / 2
            drawing.rect(cx - 0.15, y, cx + 0.15, y0 - 0.13, METAL1)
            drawing.terminal(net, cx, y)


def draw(layout, cells):
    drawing = Drawing("reg_amp")
    rows, trunks = layout["rows"], layout["trunks"]
    strips_y = {}
    for kind, x0, x1, y in tap_strips(layout):
        strips_y.setdefault(kind, []).append(y)

    def tap_at(kind, y, above):
        found = [t for t in strips_y[kind] if (t >= y if above else t <= y)]
        return min(found) if above else max(found)

    # islands and resistors on their channels
    channels = {(c["row"], c["side"]): c["y"] for c in layout["channels"]}
    for index, row in enumerate(rows):
        below = tap_at(row["kind"], row["active"], above=False)
        above = tap_at(row["kind"], row["heads"], above=True)
        for item in row["islands"]:
            device = cells[mos_name(item["island"])]
            check_mos(device, item["island"])
            draw_island(drawing, device, item, row, channels[index, "sd"], channels[index, "gate"], below, above)
        draw_resistors(drawing, cells, row, channels[index, "sd"], below)

    # tracks on Metal2, out to their trunks
    for (index, side), ys in channels.items():
        for net, y in ys.items():
            xs = [x for x, py in drawing.points[net] if abs(py - (y + TRACK_WIDTH / 2)) < 1e-6]
            if not xs:
                raise SystemExit(f"track {net} of row {index} has no terminal")
            x0 = trunks[net][0] if net in trunks else min(xs) - 0.25
            drawing.rect(x0, y, max(xs) + 0.25, y + TRACK_WIDTH, METAL2)
            if net in trunks:
                t0, t1 = trunks[net]
                drawing.vias((t0, y, t1, y + TRACK_WIDTH), VIA2, margin=0.005)

    # tap strips, joined on Metal1 to their rail's trunk
    reach = {}
    for kind, x0, x1, y in tap_strips(layout):
        drawing.cell.add(gdstk.Reference(cells[tap_name(kind, x1 - x0)], (x0, y)))
        net = RAIL[kind]
        t0, t1 = trunks[net]
        drawing.rect(t0, y + 0.1, x1, y + 0.9, METAL1)
        drawing.vias((t0, y + 0.1, t1, y + 0.9), VIA1)
        drawing.rect(t0, y + 0.1, t1, y + 0.9, METAL2)
        drawing.vias((t0, y + 0.1, t1, y + 0.9), VIA2)
        reach.setdefault(net, []).append(y + 0.5)

    # wells and thick oxide
    left = layout["left"]
    for kind in "np":
        kind_rows = [r for r in rows if r["kind"] == kind]
        y0 = min(r["bottom"] for r in kind_rows)
        y1 = max(r["top"] for r in kind_rows) + TAP_HEIGHT
        x1 = max(r["right"] for r in kind_rows)
        if kind == "p":
            drawing.rect(left - 2.5, y0 - 1.0, x1 + 2.5, y1 + 1.0, NWELL)

        # one band a row, clear of the tap strips
        for row in kind_rows:
            drawing.rect(left - 1.0, row["active"] - 0.7, row["right"] + 1.0, row["heads"] + 0.3, TGO)

    # compensation capacitor over the sink rows, top plate to out
    cap_x, cap_y = left + 1.0, rows[0]["active"]
    drawing.cell.add(gdstk.Reference(cells[f"cmim_{CAP_SIDE:g}"], (cap_x, cap_y)))
    t0, t1 = trunks["vss"]
    strap = (cap_y + 2.0, cap_y + 6.0)
    drawing.rect(t0, strap[0], cap_x + 3.0, strap[1], METAL4)
    drawing.vias((t0, strap[0], t1, strap[1]), VIA3, space=ARRAY_SPACE)
    drawing.vias((cap_x - 0.5, strap[0], cap_x + 3.0, strap[1]), VIA4, space=ARRAY_SPACE)
    reach["vss"] += [strap[0] + 0.5, strap[1] - 0.5]
    t0, t1 = trunks["out"]
    island = (cap_x - 6.0, cap_y + 20.0, cap_x - 1.6, cap_y + 30.0)
    drawing.rect(*island, METAL5)
    drawing.rect(island[0], island[1], cap_x + 1.0, island[3], TOPMETAL1)
    drawing.vias((island[0] + 0.32, island[1] + 0.32, island[2], island[3] - 0.32), TOPVIA1,
                 size=0.42, space=0.42, margin=0.1)
    strap = (island[1] + 2.0, island[3] - 2.0)
    drawing.rect(t0, strap[0], island[2], strap[1], METAL4)
    drawing.vias((t0, strap[0], t1, strap[1]), VIA3, space=ARRAY_SPACE)
    drawing.vias((island[0], strap[0], island[2], strap[1]), VIA4, space=ARRAY_SPACE)
    reach.setdefault("out", []).extend([strap[0] + 0.5, strap[1] - 0.5])

    # trunks, the ports reaching the top edge with their labels
    top = layout["top"] + 1.0
    for net, (x0, x1) in trunks.items():
        ys = [y + TRACK_WIDTH / 2 for (_, _), c in channels.items() for n, y in c.items() if n == net]
        ys += reach.get(net, [])
        y0, y1 = min(ys) - 0.5, max(ys) + 0.5
        if net in PORTS:
            y1 = top
            drawing.rect(x0, top - 1.0, x1, top, METAL3, PIN)
            drawing.cell.add(gdstk.Label(net, ((x0 + x1) / 2, top - 0.5), layer=METAL3, texttype=TEXT))
        drawing.rect(x0, y0, x1, y1, METAL3)
    return drawing.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/gds/reg_amp.gds"))
    args = parser.parse_args()

    count, want = fingers(ROWS), netlist_fingers(ROOT / "ip/reg_amp.spice")
    if count != want:
        raise SystemExit(f"finger counts {count} are not the netlist's {want}")

    layout = plan()
    centres = finger_centres(layout)
    for a, b in MATCHED:
        (xa, ya), (xb, yb) = centroid(centres[a]), centroid(centres[b])
        if abs(xa - xb) > 1e-3 or abs(ya - yb) > 1e-3:
            raise SystemExit(f"{a} and {b} do not share a centroid")

    specs = pcell_specs(layout)
    work = ROOT / "build/layout"
    work.mkdir(parents=True, exist_ok=True)
    write_pcells(work / "reg_amp_pcells.gds", specs)
    cells = read_pcells(work / "reg_amp_pcells.gds", specs)

    cell = draw(layout, cells)
    gds = Path(args.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("reg_amp", unit=1e-6, precision=1e-9)
    library.add(cell, *cells.values())
    library.write_gds(str(gds))

    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"reg_amp: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
