#!/usr/bin/env python3
"""Draws the calibration comparator into build/gds/cal_comp.gds."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from drawing import CONT_SIZE, Drawing, arguments, kit_devices, read_netlist, terminals, via_array  # noqa: E402
from floorplans import HEAD, STUB, VIA_PAD as PAD  # noqa: E402
from kit_pcells import GATPOLY, CONT, PSD, NWELL, TGO, METAL1, VIA1, METAL2, VIA2, METAL3  # noqa: E402

PORTS = ["sense", "calref", "clk", "clkb", "cmp", "vddh", "vss"]
RAIL = {"n": "vss", "p": "vddh"}

# drain, gate and source of every device in ip/cal_comp.spice
DEVICES = {
    "xtail": ("tail", "clkb", "vddh"),
    "xinp": ("p", "sense", "tail"),
    "xinn": ("q", "calref", "tail"),
    "xlpp": ("outp", "outn", "p"),
    "xlpn": ("outn", "outp", "q"),
    "xlnp": ("outp", "outn", "vss"),
    "xlnn": ("outn", "outp", "vss"),
    "xrsp": ("p", "clkb", "vss"),
    "xrsq": ("q", "clkb", "vss"),
    "xrsop": ("outp", "clkb", "vss"),
    "xrson": ("outn", "clkb", "vss"),
    "xs1": ("s1", "outn", "vddh"),
    "xs2": ("cmp", "cmpb", "s1"),
    "xs3": ("cmp", "outn", "vss"),
    "xs4": ("cmp", "cmpb", "vss"),
    "xr1": ("r1", "outp", "vddh"),
    "xr2": ("cmpb", "cmp", "r1"),
    "xr3": ("cmpb", "outp", "vss"),
    "xr4": ("cmpb", "cmp", "vss"),
}

# The two sides of the comparator. Every net's wiring is the mirror image of its partner's
# about the axis x = 0, or symmetric about it, so both sides carry the same capacitance.
PARTNER = {"p": "q", "q": "p", "outp": "outn", "outn": "outp", "cmp": "cmpb", "cmpb": "cmp"}
MIRRORED = [("xlpp", "xlpn"), ("xlnp", "xlnn"), ("xrsp", "xrsq"), ("xrsop", "xrson"),
            ("xs1", "xr1"), ("xs2", "xr2"), ("xs3", "xr3"), ("xs4", "xr4")]


def island(kind, width, length, fingers, strips):
    """One PCell: kind, finger width, length, fingers as (device, gate head) left to right,
    and strips as (net, exit). A device of None is a dummy. A head is "u" or "d", the side
    of the active it is contacted on. An exit is "u" or "d" to a track of the channel on
    that side, "U" onto the net's trunk above the strip, "o" to the net's line over the
    active, or "-" for none."""
    return {"kind": kind, "width": width, "length": length, "fingers": fingers, "strips": strips}


def dummy(kind, width, length, head, drop=False):
    """A finger with every terminal on the rail, which LVS drops; its strips and gate join on
    a bar on the head's side, which runs out to the well ties or, with drop, down to the
    rail's track in the channel below."""
    rail = RAIL[kind]
    item = island(kind, width, length, [(None, head)], [(rail, "-"), (rail, "-")])
    item["drop"] = drop
    return item


# Rows from the bottom, each centred on the axis, with the gap between its islands. The
# input pair is two islands, a b and b a, with a dummy at each end and one on the axis. One
# abba island would leave both p strips at its ends and q on one shared strip. Two islands
# give p and q two end strips each, and the middle dummy gives the q strips the same rail
# beside them that the end dummies give the p strips. Both matter: at tt, 0.7 fF more on p
# than on q moved the offset by about 6 mV.
ROWS = [
    ("n", 0.0, [island("n", 0.5, 0.45, [("xs3", "u"), ("xs4", "u"), ("xr4", "u"), ("xr3", "u")],
                       [("vss", "d"), ("cmp", "d"), ("vss", "d"), ("cmpb", "d"), ("vss", "d")])]),
    ("n", 0.6, [island("n", 1.0, 0.45, [("xrsp", "u"), ("xrsop", "u")],
                       [("p", "d"), ("vss", "d"), ("outp", "d")]),
                island("n", 2.0, 1.0, [("xlnp", "u"), ("xlnn", "u")],
                       [("outp", "-"), ("vss", "d"), ("outn", "-")]),
                island("n", 1.0, 0.45, [("xrson", "u"), ("xrsq", "u")],
                       [("outn", "d"), ("vss", "d"), ("q", "d")])]),
    ("p", 0.0, [island("p", 2.0, 0.4, [("xs2", "u"), ("xs1", "u"), ("xr1", "u"), ("xr2", "u")],
                       [("cmp", "d"), ("s1", "-"), ("vddh", "d"), ("r1", "-"), ("cmpb", "d")])]),
    ("p", 0.8, [island("p", 4.0, 1.0, [("xlpp", "d")], [("p", "U"), ("outp", "d")]),
                island("p", 1.0, 8.0, [("xtail", "d")], [("tail", "U"), ("vddh", "d")]),
                island("p", 4.0, 1.0, [("xlpn", "d")], [("outn", "d"), ("q", "U")])]),
    ("p", 0.3, [dummy("p", 4.0, 2.0, "u"),
                island("p", 4.0, 2.0, [("xinp", "u"), ("xinn", "d")], [("p", "o"), ("tail", "o"), ("q", "o")]),
                dummy("p", 4.0, 2.0, "d", drop=True),
                island("p", 4.0, 2.0, [("xinn", "d"), ("xinp", "u")], [("q", "o"), ("tail", "o"), ("p", "o")]),
                dummy("p", 4.0, 2.0, "d")]),
]
PAIR_ROW = 4

# The tail's gate is contacted at two places, symmetric about the axis.
HEADS = {"xtail": [-2.0, 2.0]}

# Lines of the pair's drains and sources on Metal2 over its active, from its centre. Each
# crosses every finger, so sense and calref see the same coupling from all three.
LINES = {"p": 0.6, "tail": 0.0, "q": -0.6}

# Metal2 tracks of each channel from the bottom; channel k lies below row k and the last
# one above the top row. "a|b" is a pair of tracks at one height, a on the left and b on
# the right, and "|" the edge of the well. Each side's track has the same neighbours as
# its partner's, which is why rails and a second clkb track sit among the signals.
CHANNELS = [
    ["cmp|cmpb"],
    ["vss", "outp", "cmp", "p|q", "cmpb", "outn", "vss"],
    ["clkb", "outp", "outn", "clkb", "|", "cmp|cmpb", "vddh"],
    ["vddh", "outp", "outn", "vddh", "clkb", "cmp", "cmpb", "vddh"],
    ["vddh", "calref"],
    ["sense"],
]

# Metal3 trunks joining a net's tracks, lines and landings. Those of p and q run down
# through the gaps between the pair and its end dummies, so no trunk crosses an input gate.
TRUNKS = {"outp": -7.6, "p": "gap", "cmp": -2.6, "clkb": 0.0, "tail": 0.0, "cmpb": 2.6, "q": "gap", "outn": 7.6}
CLK_X = 4.0

# gate heads, as the MOS PCells leave room for them
HEAD_CONT = (0.36, 0.52)
HEAD_PAD = (0.29, 0.59)
HEAD_WIDTH = 0.5

TRACK_WIDTH, TRACK_PITCH = 0.3, 0.6
TRACK_MARGIN = 0.45
LANDING = 0.2
TRUNK_WIDTH = 0.3
TAP = 0.5
WELL_GAP = 1.6
COLUMN_X = 10.9
EDGE = 11.7


def hv(kind, width, length, count):
    pcell, model = ("nmosHV", "sg13_hv_nmos") if kind == "n" else ("pmosHV", "sg13_hv_pmos")
    return (pcell, {"model": model, "w": f"{width * count:g}u", "l": f"{length:g}u", "ng": str(count)})


def cell_name(item):
    return (f"{item['kind']}_w{item['width']:g}_l{item['length']:g}_ng{len(item['fingers'])}").replace(".", "p")


def check_netlist(path):
    """Every device of the schematic, with its terminals, width, length and fingers as drawn."""
    drawn = {}
    for _, _, items in ROWS:
        for item in items:
            for k, (device, _) in enumerate(item["fingers"]):
                if device is None:
                    continue
                drain, _, source = DEVICES[device]
                sides = [item["strips"][k][0], item["strips"][k + 1][0]]
                if sorted(sides) != sorted([drain, source]):
                    raise SystemExit(f"{device}: strips {sides} are not its drain and source")
                width, length, count = drawn.get(device, (0.0, item["length"], 0))
                if length != item["length"]:
                    raise SystemExit(f"{device}: fingers of two lengths")
                drawn[device] = (width + item["width"], length, count + 1)
    wanted = {}
    for name, device in read_netlist(path)[1].items():
        if DEVICES.get(name) != (device["drain"], device["gate"], device["source"]):
            raise SystemExit(f"{path}: {name} is not wired as this script draws it")
        wanted[name] = (device["w"], device["l"], device["ng"])
    if drawn != wanted:
        raise SystemExit(f"drawn devices {drawn} are not the schematic's {wanted}")


class Plan:
    """Places of the islands, channels, tracks, lines and trunks, in um."""

    def __init__(self, cells):
        self.rows = []
        self.tracks = []
        self.well = None
        for _, gap, items in ROWS:
            for item in items:
                item["cell"] = terminals(cells[cell_name(item)])
                if len(item["cell"]["gates"]) != len(item["fingers"]):
                    raise SystemExit(f"{cell_name(item)}: the PCell has {len(item['cell']['gates'])} gates")
            widths = [item["cell"]["active"][2] for item in items]
            x = -(sum(widths) + gap * (len(items) - 1)) / 2
            for item, width in zip(items, widths):
                item["x"] = round(x, 3)
                x += width + gap
        self.stack()
        self.check_mirror()

    def stack(self):
        y = TAP + TRACK_MARGIN
        for index, (kind, _, items) in enumerate(ROWS):
            y = self.channel(index, y)
            down = any(head == "d" for item in items for _, head in item["fingers"])
            active = round(y + (HEAD if down else 0.3), 3)
            height = max(item["width"] for item in items)
            up = any(head == "u" for item in items for _, head in item["fingers"])
            for item in items:
                item["y"] = active
            self.rows.append({"kind": kind, "active": active, "top": round(active + height, 3)})
            y = active + height + (HEAD if up else 0.3) + TRACK_MARGIN
        y = self.channel(len(ROWS), y)
        self.top = round(y + TAP, 3)

    def channel(self, index, y):
        tracks = {}
        for entry in CHANNELS[index]:
            if entry == "|":
                self.well = round(y + WELL_GAP / 2, 3)
                y += WELL_GAP
                continue
            for net in entry.split("|"):
                tracks.setdefault(net, []).append(round(y + TRACK_WIDTH / 2, 3))
            y += TRACK_PITCH
        self.tracks.append(tracks)
        return y + TRACK_MARGIN - (TRACK_PITCH - TRACK_WIDTH)

    def check_mirror(self):
        """Matched devices sit at mirror places about the axis, and the pair on one centroid."""
        centres = {}
        for _, _, items in ROWS:
            for item in items:
                for (device, _), gate in zip(item["fingers"], item["cell"]["gates"]):
                    if device is not None:
                        centres.setdefault(device, []).append(item["x"] + (gate[0] + gate[2]) / 2)
        mean = {device: sum(xs) / len(xs) for device, xs in centres.items()}
        for left, right in MIRRORED + [("xinp", "xinp"), ("xinn", "xinn")]:
            if abs(mean[left] + mean[right]) > 1e-6:
                raise SystemExit(f"{left} and {right} are not mirrored about the axis")

    def line_y(self, net):
        row = self.rows[PAIR_ROW]
        width = ROWS[PAIR_ROW][2][1]["width"]
        return round(row["active"] + width / 2 + LINES[net], 3)


def strip_x(item, k):
    strip = item["cell"]["strips"][k]
    return round(item["x"] + (strip[0] + strip[2]) / 2, 3)


def draw(cells, plan):
    drawing = Drawing("cal_comp")
    reach = {}      # (channel, net): terminal x
    on_line = {}    # net: strip x under its line
    landings = {}   # net: (x, y) where a strip meets its trunk

    def terminal(net, channel, x, from_below):
        """A terminal on the nearest track of its net in the channel."""
        reach.setdefault((channel, net), []).append(x)
        ys = plan.tracks[channel].get(net)
        if not ys:
            raise SystemExit(f"channel {channel} has no track for {net}")
        y = min(ys) if from_below else max(ys)
        drawing.rect(x - PAD, y - PAD, x + PAD, y + PAD, METAL1)
        drawing.cuts(x - PAD, y - PAD, x + PAD, y + PAD, VIA1)
        return y

    for index, (kind, _, items) in enumerate(ROWS):
        below, above = index, index + 1
        for item in items:
            x0, y0 = item["x"], item["y"]
            top = y0 + item["width"]
            drawing.place(cells[cell_name(item)], x0, y0)
            parts = item["cell"]

            # gate heads, each with a stub to its track
            pads = []
            for (device, side), gate in zip(item["fingers"], parts["gates"]):
                net = DEVICES[device][1] if device is not None else RAIL[kind]
                sign = 1 if side == "u" else -1
                edge = top if side == "u" else y0
                centre = (gate[0] + gate[2]) / 2
                places = HEADS.get(device, [None])
                for offset in places:
                    if offset is None:
                        gx0, gx1 = x0 + gate[0], x0 + gate[2]
                    else:
                        gx0 = x0 + centre + offset - HEAD_WIDTH / 2
                        gx1 = gx0 + HEAD_WIDTH
                    cx = round((gx0 + gx1) / 2, 3)
                    drawing.rect(gx0, edge, gx1, edge + sign * HEAD, GATPOLY)
                    drawing.rect(cx - 0.08, edge + sign * HEAD_CONT[0], cx + 0.08, edge + sign * HEAD_CONT[1],
                                 CONT)
                    drawing.rect(cx - 0.15, edge + sign * HEAD_PAD[0], cx + 0.15, edge + sign * HEAD_PAD[1], METAL1)
                    pads.append((cx, edge + sign * HEAD_PAD[0], edge + sign * HEAD_PAD[1]))
                    if device is not None:
                        y = terminal(net, above if side == "u" else below, cx, side == "u")
                        drawing.rect(cx - STUB / 2, edge + sign * HEAD_CONT[0], cx + STUB / 2, y, METAL1)

            # strips to their tracks, lines or trunks
            for k, (net, exit_) in enumerate(item["strips"]):
                strip = parts["strips"][k]
                sx0, sx1 = x0 + strip[0], x0 + strip[2]
                cx = strip_x(item, k)
                if exit_ == "u":
                    y = terminal(net, above, cx, True)
                    drawing.rect(sx0, top, sx1, y, METAL1)
                elif exit_ == "d" and net == "vss" and net not in plan.tracks[below]:
                    drawing.rect(sx0, TAP - 0.1, sx1, y0, METAL1)
                elif exit_ == "d":
                    y = terminal(net, below, cx, False)
                    drawing.rect(sx0, y, sx1, y0, METAL1)
                elif exit_ == "o":
                    y = plan.line_y(net)
                    drawing.rect(cx - PAD, y - PAD, cx + PAD, y + PAD, METAL1)
                    drawing.cuts(cx - PAD, y - PAD, cx + PAD, y + PAD, VIA1)
                    on_line.setdefault(net, []).append(cx)
                elif exit_ == "U":
                    y = round(top + LANDING, 3)
                    drawing.rect(sx0, top, sx1, y + PAD, METAL1)
                    drawing.rect(cx - PAD, y - PAD, cx + PAD, y + PAD, METAL1)
                    drawing.cuts(cx - PAD, y - PAD, cx + PAD, y + PAD, VIA1)
                    landings[net] = (cx, y)

            # a dummy's strips and gate join on a bar
            if all(device is None for device, _ in item["fingers"]):
                (hx, py0, py1), = pads
                bar = (min(py0, py1), max(py0, py1))
                edge = top if bar[0] > top else y0
                xs = [strip_x(item, k) for k in range(len(parts["strips"]))]
                for x in xs:
                    drawing.rect(x - 0.08, edge, x + 0.08, py0, METAL1)
                if item.get("drop"):
                    y = terminal(RAIL[kind], below, hx, False)
                    drawing.rect(hx - STUB / 2, y, hx + STUB / 2, bar[0], METAL1)
                else:
                    xs.append(COLUMN_X if x0 > 0 else -COLUMN_X)
                drawing.rect(min(xs) - 0.08, bar[0], max(xs) + 0.08, bar[1], METAL1)

            # pMOS gate heads stay inside the implant
            if kind == "p":
                drawing.rect(x0 - 0.18, y0 - HEAD - 0.1, x0 + parts["active"][2] + 0.18, top + HEAD + 0.1, PSD)

        # drains left without an exit join the other strips of their net on a bar below the row
        for net in ("outp", "outn"):
            xs = [strip_x(item, k) for item in items for k, (name, _) in enumerate(item["strips"]) if name == net]
            loose = any(exit_ == "-" for item in items for name, exit_ in item["strips"] if name == net)
            if loose:
                y0 = items[0]["y"]
                for x in xs:
                    drawing.rect(x - 0.08, y0 - 0.45, x + 0.08, y0, METAL1)
                drawing.rect(min(xs) - 0.08, y0 - 0.45, max(xs) + 0.08, y0 - 0.15, METAL1)
    return drawing, reach, on_line, landings


def trunk_x(net):
    if TRUNKS[net] != "gap":
        return TRUNKS[net]
    items = ROWS[PAIR_ROW][2]
    left = (items[0]["x"] + items[0]["cell"]["active"][2] + items[1]["x"]) / 2
    return round(left if net == "p" else -left, 3)


def extent(net, xs, partner_xs, margin=0.25):
    """Span of a track: its partner's mirrored, or symmetric for a net of both sides."""
    low, high = min(xs) - margin, max(xs) + margin
    if net in PARTNER:
        if not partner_xs:
            raise SystemExit(f"{net} has a track without its partner's")
        low = min(low, -(max(partner_xs) + margin))
        high = max(high, -(min(partner_xs) - margin))
    else:
        high = max(abs(low), abs(high))
        low = -high
    return round(low, 3), round(high, 3)


def finish(drawing, plan, reach, on_line, landings):
    trunk_ys = {net: [] for net in TRUNKS}

    def via2(net, y):
        x = trunk_x(net)
        drawing.cuts(x - 0.15, y - TRACK_WIDTH / 2, x + 0.15, y + TRACK_WIDTH / 2, VIA2, margin=0.005)
        trunk_ys[net].append(y)

    # tracks on Metal2, out to their trunks, the rails to the tie columns
    width = max(abs(x) for c, n in reach if n in ("sense", "calref") for x in reach[c, n]) + 0.25
    for channel, tracks in enumerate(plan.tracks):
        def ends(net):
            xs = list(reach.get((channel, net), []))
            if net in TRUNKS and (xs or net == "clkb"):
                xs.append(trunk_x(net))
            return xs

        for net, ys in tracks.items():
            for y in ys:
                if net in ("vddh", "vss"):
                    x0, x1 = -COLUMN_X - 0.3, COLUMN_X + 0.3
                    for side in (-1, 1):
                        drawing.cuts(side * COLUMN_X - 0.3, y - 0.15, side * COLUMN_X + 0.3, y + 0.15, VIA1)
                elif net in ("sense", "calref"):
                    # the two inputs' tracks are equal in length, layer and vias
                    x0, x1 = (-EDGE, width) if net == "sense" else (-width, EDGE)
                    edge = x0 if net == "sense" else x1 - 1.0
                    drawing.pin(net, edge, y - TRACK_WIDTH / 2, edge + 1.0, y + TRACK_WIDTH / 2, METAL2)
                else:
                    xs = ends(net)
                    if not xs:
                        raise SystemExit(f"track {net} of channel {channel} has no terminal")
                    x0, x1 = extent(net, xs, ends(PARTNER[net]) if net in PARTNER else None)
                    if net in TRUNKS:
                        via2(net, y)
                drawing.rect(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2, METAL2)

    # lines over the pair, each reaching its trunk
    for net, xs in on_line.items():
        y = plan.line_y(net)
        partner = PARTNER.get(net)
        x0, x1 = extent(net, xs + [trunk_x(net)], partner and on_line[partner] + [trunk_x(partner)])
        drawing.rect(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2, METAL2)
        via2(net, y)

    # landings: Metal2 from the strip to the trunk
    for net, (x, y) in landings.items():
        t = trunk_x(net)
        drawing.rect(min(x, t) - PAD, y - 0.3, max(x, t) + PAD, y + 0.3, METAL2)
        drawing.cuts(t - PAD, y - PAD, t + PAD, y + PAD, VIA2)
        trunk_ys[net].append(y)

    # trunks on Metal3; the ports among them reach the bottom edge
    for net, ys in trunk_ys.items():
        x = trunk_x(net)
        y0 = 0.0 if net in PORTS else min(ys) - 0.2
        drawing.rect(x - TRUNK_WIDTH / 2, y0, x + TRUNK_WIDTH / 2, max(ys) + 0.2, METAL3)
        if net in PORTS:
            drawing.pin(net, x - TRUNK_WIDTH / 2, 0.0, x + TRUNK_WIDTH / 2, 1.0, METAL3)
    drawing.pin("clk", CLK_X - TRUNK_WIDTH / 2, 0.0, CLK_X + TRUNK_WIDTH / 2, 1.0, METAL3)

    # substrate ties: a strip along the bottom and a column up each side
    top = plan.top
    sub_top = plan.well - 0.8
    tie(drawing, (-COLUMN_X - 0.18, 0.0, COLUMN_X + 0.18, TAP), well=False)
    for side in (-1, 1):
        x = side * COLUMN_X
        tie(drawing, (x - 0.18, TAP - 0.1, x + 0.18, sub_top), well=False, clear=(TAP + 0.15, None))
    drawing.rect(-EDGE, 0.0, EDGE, TAP, METAL2)
    drawing.cuts(-COLUMN_X, 0.0, COLUMN_X, TAP, VIA1)
    drawing.pin("vss", -EDGE, 0.0, -EDGE + 1.0, TAP, METAL2)

    # well ties: a strip along the top and a column down each side
    tie(drawing, (-COLUMN_X - 0.18, top - TAP, COLUMN_X + 0.18, top), well=True)
    for side in (-1, 1):
        x = side * COLUMN_X
        tie(drawing, (x - 0.18, plan.well + 0.7, x + 0.18, top - TAP + 0.1), well=True,
            clear=(None, top - TAP - 0.15))
    drawing.rect(-EDGE, top - TAP, EDGE, top, METAL2)
    drawing.cuts(-COLUMN_X, top - TAP, COLUMN_X, top, VIA1)
    drawing.pin("vddh", -EDGE, top - TAP, -EDGE + 1.0, top, METAL2)

    # well, and thick oxide over every device
    drawing.rect(-COLUMN_X - 1.0, plan.well, COLUMN_X + 1.0, top + 0.8, NWELL)
    drawing.rect(-COLUMN_X - 1.0, -0.6, COLUMN_X + 1.0, top + 0.8, TGO)


def tie(drawing, box, well, clear=(None, None)):
    """A tie whose contacts keep to the y range `clear`, where it overlaps another tie."""
    x0, y0, x1, y1 = box
    low = y0 if clear[0] is None else clear[0]
    high = y1 if clear[1] is None else clear[1]
    drawing.tap(x0, y0, x1, y1, well, contacts=via_array(x0, x1, low, high, CONT_SIZE, 0.18, 0.07))


def main():
    args = arguments(__doc__, "cal_comp")

    check_netlist(ROOT / "ip/cal_comp.spice")
    specs = {cell_name(item): hv(item["kind"], item["width"], item["length"], len(item["fingers"]))
             for _, _, items in ROWS for item in items}
    cells = kit_devices(specs, ROOT / "build/layout/cal_comp_pcells.gds")
    plan = Plan(cells)
    drawing, reach, on_line, landings = draw(cells, plan)
    finish(drawing, plan, reach, on_line, landings)
    drawing.write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
