"""Floorplans that several blocks share: columns over an nMOS and a pMOS row, and rows of diffusion islands."""

from drawing import MODELS, ROOT, Drawing, gap, kit_devices, read_netlist, snap, terminals
from kit_pcells import (
    GATPOLY, CONT, PSD, NWELL, TGO, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5,
    TOPVIA1, TOPMETAL1)

# well and oxide rules, thin and thick: NWell round P+ and away from N+ (NW.c, NW.d, NW.c1,
# NW.d1), round its ties (NW.e, NW.e1) and between wells of two nets (NW.b1); thick oxide
# round active and away from it (TGO.a, TGO.b); P+ implant as far out as the pMOS PCells draw it
WELL = {False: 0.31, True: 0.62}
WELL_TIE = {False: 0.24, True: 0.62}
WELL_APART = 1.8
OXIDE_SPACE = 0.27
IMPLANT = {False: 0.3, True: 0.4}

# columns
TAP = 0.36
TAP_SPACE = 0.6
COLUMN_SPACE = 0.6
PAD_LINE = 0.34
LEVEL_PITCH = 0.48
SPLIT_GAP = 1.2

# column wiring
CUT_END = 0.145
PAD = 0.31
SHORT_STRIP = 0.6
LONG_PAD = 0.45
MIN_WIRE = 0.75
WIRE = 0.2
M2_SPACE = 0.21
M3_SPACE = 0.21


def pcell_requests(netlist, fingers=None):
    """One kit PCell for every MOS size, by cell name; fingers may fold a device further."""
    fingers = fingers or {}
    requests, names = {}, {}
    for name, device in netlist.items():
        if device["model"] == "cap_cmim":
            continue
        if device["model"] not in MODELS:
            raise SystemExit(f"{name} has model {device['model']}, which the rows cannot draw")
        if device["source"] != device["bulk"]:
            raise SystemExit(f"{name} has its source off its bulk, and the rows tie every source "
                             "straight to its rail")
        pcell = MODELS[device["model"]][0]
        ng = fingers.get(name, device["ng"])
        cell = f"{pcell}_w{device['w']:g}_l{device['l']:g}_ng{ng}".replace(".", "p")
        requests[cell] = (pcell, {"model": device["model"], "w": f"{device['w']:g}u",
                                  "l": f"{device['l']:g}u", "ng": str(ng)})
        names[name] = cell
    return requests, names


def row_devices(block, fingers=None, extra=None):
    """The block's schematic and the kit PCells of its MOS devices, with any extra PCells."""
    _, netlist = read_netlist(ROOT / f"ip/{block}.spice")
    requests, names = pcell_requests(netlist, fingers)
    requests.update(extra or {})
    return netlist, kit_devices(requests, ROOT / f"build/layout/{block}_pcells.gds"), names


class Rows:
    """An nMOS row on a vss tie and a pMOS row under its well ties, in columns.

    Every gate has a poly contact on a pad line in the gap between the rows, over its
    first strip, which is a source. Drains and gate pads reach horizontal Metal3 tracks in
    the gap through Metal2 risers, and sources run straight out to their rail."""

    def __init__(self, netlist, cells, names):
        self.netlist = netlist
        self.cells = cells
        self.names = names
        self.columns = []
        self.x = 0.0
        self.reaches = {}
        self.track_y = {}

    def device(self, name, x):
        device = dict(self.netlist[name], name=name)
        device["cell"] = self.cells[self.names[name]]
        device["parts"] = terminals(device["cell"])
        device["kind"], device["thick"] = MODELS[device["model"]][1:]
        device["x"] = snap(x)
        return device

    def column(self, n=None, p=None):
        """Places an nMOS and a pMOS one over the other; a shared gate is one poly."""
        column = {"n": None, "p": None}
        width = 0.0
        for kind, name in (("n", n), ("p", p)):
            if name is None:
                continue
            device = self.device(name, self.x)
            if device["kind"] != kind:
                raise SystemExit(f"{name} is not an {kind}MOS")
            column[kind] = device
            width = max(width, device["parts"]["active"][2])
        if n and p:
            column["shared"] = column["n"]["gate"] == column["p"]["gate"]
        self.columns.append(column)
        self.x = snap(self.x + width + COLUMN_SPACE)
        return column

    def devices(self, kind=None):
        return [c[k] for c in self.columns for k in ("n", "p") if c[k] and kind in (None, k)]

    def plan(self, levels):
        """Heights of the rails, rows, pad lines and track levels, from the vss tie at 0."""
        n_rows, p_rows = self.devices("n"), self.devices("p")
        thick = any(d["thick"] for d in n_rows + p_rows)
        split = any(c["n"] and c["p"] and not c["shared"] for c in self.columns)
        self.tap_n = 0.0
        self.y_n = snap(TAP + TAP_SPACE)
        self.n_top = snap(self.y_n + max(d["parts"]["active"][3] for d in n_rows))
        gap_height = max(2 * PAD_LINE + (levels - 1) * LEVEL_PITCH, 2 * WELL[thick],
                         SPLIT_GAP if split else 0.0)
        self.y_p = snap(self.n_top + gap_height)
        self.p_top = snap(self.y_p + max(d["parts"]["active"][3] for d in p_rows))
        self.tap_p = snap(self.p_top + TAP_SPACE)
        self.edge_bottom, self.edge_top = self.tap_n, snap(self.tap_p + TAP)
        self.pad_n = snap(self.n_top + PAD_LINE)
        self.pad_p = snap(self.y_p - PAD_LINE)
        step = (self.pad_p - self.pad_n) / max(levels - 1, 1)
        self.levels = [snap(self.pad_n + k * step) for k in range(levels)]

    def draw(self, drawing):
        """Devices, sources to the rails, drain pads and gate pads; returns the terminals by net."""
        rect = drawing.rect
        self.terminals = {}
        self.m2 = []
        for column in self.columns:
            for kind in ("n", "p"):
                device = column[kind]
                if device is None:
                    continue
                row_y = self.y_n if kind == "n" else self.y_p
                drawing.place(device["cell"], device["x"], row_y)
                device["y"] = row_y
                top = row_y + device["parts"]["active"][3]
                for k, strip in enumerate(device["parts"]["strips"]):
                    x0, x1 = device["x"] + strip[0], device["x"] + strip[2]
                    centre = snap((x0 + x1) / 2)
                    if k % 2 == 0:
                        if device["source"] == device["drain"]:
                            raise SystemExit(f"{device['name']}: shorted device")
                        if kind == "n":
                            rect(x0, self.tap_n + TAP / 2, x1, row_y, METAL1)
                        else:
                            rect(x0, top, x1, self.tap_p + TAP / 2, METAL1)
                        continue
                    cut_y = snap(top - CUT_END if kind == "n" else row_y + CUT_END)
                    rect(centre - 0.105, cut_y - CUT_END, centre + 0.105, cut_y + CUT_END, METAL1)
                    if strip[3] - strip[1] < SHORT_STRIP:
                        self.lengthen(drawing, device, centre, cut_y)
                    drawing.cut(centre, cut_y, VIA1)
                    self.terminal(device["drain"], centre, cut_y)
            self.gates(drawing, column)
        return self.terminals

    def lengthen(self, drawing, device, centre, cut_y):
        """A short strip's drain pad grows into the gap to the Metal1 area of M1.d."""
        if device["kind"] == "n":
            y0, y1 = cut_y - CUT_END, cut_y - CUT_END + LONG_PAD
            room = y1 <= self.pad_n - PAD / 2 - 0.18
        else:
            y0, y1 = cut_y + CUT_END - LONG_PAD, cut_y + CUT_END
            room = y0 >= self.pad_p + PAD / 2 + 0.18
        if not room:
            raise SystemExit(f"{device['name']}: no room for its drain pads beside the gate pads")
        drawing.rect(centre - 0.105, y0, centre + 0.105, y1, METAL1)

    def terminal(self, net, x, y):
        self.terminals.setdefault(net, []).append((x, y))

    def gates(self, drawing, column):
        rect = drawing.rect
        shared = column.get("shared", False)
        for kind in ("n", "p"):
            device = column[kind]
            if device is None or (kind == "p" and shared):
                continue
            pad_y = self.pad_n if kind == "n" else self.pad_p
            bar = (pad_y - 0.15, pad_y + 0.15)
            fingers = [device] + ([column["p"]] if kind == "n" and shared else [])
            left = device["x"] + device["parts"]["strips"][0][0] - 0.07
            right = left + 0.3
            for member in fingers:
                for gate in member["parts"]["gates"]:
                    x0, x1 = member["x"] + gate[0], member["x"] + gate[2]
                    end = member["y"] + (gate[3] if member["kind"] == "n" else gate[1])
                    rect(x0, min(end, bar[0]), x1, max(end, bar[1]), GATPOLY)
                    right = max(right, x1)
            rect(left, bar[0], right, bar[1], GATPOLY)
            centre = snap(left + 0.15)
            self.gate_pad(drawing, centre, pad_y)
            box = (centre - 0.15, pad_y - 0.25, centre + 0.15, pad_y + 0.25)
            drawing.rect(*box, METAL2)
            self.m2.append((device["gate"], box))
            self.terminal(device["gate"], centre, pad_y)

    def gate_pad(self, drawing, x, y):
        """Poly contact, Metal1 pad and Via1 of a gate."""
        drawing.cut(x, y, CONT, 0.16)
        drawing.rect(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, METAL1)
        drawing.cut(x, y, VIA1)

    def rails(self, drawing, substrate, wells):
        """Substrate ties under the nMOS row and well ties over the pMOS row, as pieces (x0, x1).

        Pieces stop short of oxide and well edges, and the pieces of one net share a Metal1
        rail; wells maps each well net to its pieces."""
        for x0, x1 in substrate:
            drawing.tap(x0, self.tap_n, x1, self.tap_n + TAP)
        drawing.rect(min(p[0] for p in substrate), self.tap_n, max(p[1] for p in substrate),
                     self.tap_n + TAP, METAL1)
        for pieces in wells.values():
            for x0, x1 in pieces:
                drawing.tap(x0, self.tap_p, x1, self.tap_p + TAP, well=True)
            drawing.rect(min(p[0] for p in pieces), self.tap_p, max(p[1] for p in pieces),
                         self.tap_p + TAP, METAL1)

    def wells(self, drawing, x0, x1, thick):
        """The well over the pMOS row and its ties, and one P+ implant over the row's devices."""
        enclosure = WELL[thick]
        drawing.rect(x0, self.y_p - enclosure, x1, self.tap_p + TAP + WELL_TIE[thick], NWELL)
        inside = [d for d in self.devices("p") if x0 < d["x"] < x1]
        left = min(d["x"] for d in inside) - 0.18
        right = max(d["x"] + d["parts"]["active"][2] for d in inside) + 0.18
        drawing.rect(left, self.y_p - IMPLANT[thick], right, self.p_top + IMPLANT[thick], PSD)

    def route(self, drawing, order, pins=None, levels=None):
        """Metal3 tracks, one level a net, with Metal2 risers from every terminal.

        Each net takes the first level in its list (all levels by default) on which its
        track and risers keep their spacing; a net with a pin on an edge also gets a riser
        from one of its terminals to that edge. A net's track also runs on to every x in
        self.reaches, where something above meets it."""
        pins = pins or {}
        levels = levels or {}
        tracks = []
        for net, (edge, index) in pins.items():
            x, y = self.terminals[net][index]
            end = self.edge_bottom if edge == "bottom" else self.edge_top
            box = (x - WIRE / 2, min(y - CUT_END, end), x + WIRE / 2, max(y + CUT_END, end))
            self.riser_check(net, [box])
            self.m2.append((net, box))
            drawing.rect(*box, METAL2)
            pin_y = (end, end + TAP) if edge == "bottom" else (end - TAP, end)
            drawing.pin(net, x - WIRE / 2, pin_y[0], x + WIRE / 2, pin_y[1], METAL2)
        nets = list(order) + sorted(n for n in self.terminals if n not in order)
        for net in nets:
            groups = grouped(self.terminals[net])
            if len(groups) == 1:
                box = lengthened(groups[0], 1)
                self.riser_check(net, [box])
                self.m2.append((net, box))
                drawing.rect(*box, METAL2)
                continue
            ends = [g[0] for g in groups] + [x - WIRE / 2 for x in self.reaches.get(net, [])]
            ends += [g[2] for g in groups] + [x + WIRE / 2 for x in self.reaches.get(net, [])]
            x0, _, x1, _ = lengthened((min(ends) - 0.045, 0, max(ends) + 0.045, 0), 0)
            for level in levels.get(net, range(len(self.levels))):
                y = self.levels[level]
                track = (x0, y - WIRE / 2, x1, y + WIRE / 2)
                if any(gap(track, other) < M3_SPACE for other in tracks):
                    continue
                risers = [lengthened((g[0], min(g[1], y - CUT_END), g[2], max(g[3], y + CUT_END)), 1)
                          for g in groups]
                if not self.riser_check(net, risers, fail=False):
                    continue
                tracks.append(track)
                self.track_y[net] = y
                drawing.rect(*track, METAL3)
                for box in risers:
                    drawing.rect(*box, METAL2)
                    self.m2.append((net, box))
                    drawing.cut(box[0] + WIRE / 2, y, VIA2)
                break
            else:
                raise SystemExit(f"no track level fits {net}")
        return tracks

    def riser_check(self, net, risers, fail=True):
        for box in risers:
            for other_net, other in self.m2:
                if other_net != net and gap(box, other) < M2_SPACE:
                    if fail:
                        raise SystemExit(f"the {net} riser comes too close to {other_net}")
                    return False
        return True

    def rail_pins(self, drawing, x):
        """Pins of the vss and vdd rails where they start, at x."""
        drawing.pin("vss", x, self.tap_n, x + 0.6, self.tap_n + TAP, METAL1)
        drawing.pin("vdd", x, self.tap_p, x + 0.6, self.tap_p + TAP, METAL1)


def grouped(points):
    """Metal2 boxes of a net's terminals, near ones in one box to leave no narrow notch."""
    groups = []
    for x, y in sorted(points):
        box = (x - WIRE / 2, y - CUT_END, x + WIRE / 2, y + CUT_END)
        if groups and box[0] - groups[-1][2] < M2_SPACE:
            last = groups.pop()
            box = (last[0], min(last[1], box[1]), box[2], max(last[3], box[3]))
        groups.append(box)
    return groups


def lengthened(box, axis):
    """A wire grown about its middle along one axis to the Metal2 and Metal3 area of Mn.d."""
    box = list(box)
    short = MIN_WIRE - (box[axis + 2] - box[axis])
    if short > 0:
        box[axis] -= short / 2
        box[axis + 2] += short / 2
    return tuple(snap(v) for v in box)


# islands

# MOS PCell geometry, checked against the cells that KLayout writes
STRIP_SPACE = 0.38
STRIP_METAL = (0.07, 0.23)
GATE_START = 0.34
HEAD = 0.62
HEAD_CONT = 0.36

# island wiring
TRACK_WIDTH, TRACK_SPACE = 0.3, 0.3
STUB = 0.2
VIA_PAD = 0.145
ARRAY_SPACE = 0.3  # V1.b1 and Vn.b1, arrays over 3 by 3
TAP_HEIGHT = 1.0
ISLAND_SPACE = 2.0
DUMMY_SPACE = 0.3
TRUNK_SPACE = 0.4
WELL_GAP = 2.0
RAIL = {"n": "vss", "p": "vddh"}


def pattern(text, **owners):
    """Gate owners from a letter pattern; "d" is a dummy."""
    return [None if letter == "d" else owners[letter] for letter in text]


def island(kind, width, length, owners, first="s"):
    """An island of shared diffusion: kind, finger width, length, the gate owners left to
    right, and the role of the first strip."""
    return (kind, width, length, owners, first)


def dummy(kind, width, length):
    return island(kind, width, length, [None])


def pitch(length):
    return round(length + STRIP_SPACE, 4)


def island_width(item):
    return len(item[3]) * pitch(item[2]) + 0.3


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


def check_centroids(layout, matched):
    centres = finger_centres(layout)
    for a, b in matched:
        (xa, ya), (xb, yb) = centroid(centres[a]), centroid(centres[b])
        if abs(xa - xb) > 1e-3 or abs(ya - yb) > 1e-3:
            raise SystemExit(f"{a} and {b} do not share a centroid")


def mos_name(item):
    kind, width, length, owners, _ = item
    return f"{kind}mos_w{width:g}_l{length:g}_ng{len(owners)}".replace(".", "p")


def tap_name(kind, length):
    return f"{'ptap' if kind == 'n' else 'ntap'}_{length:.2f}".replace(".", "p")


def check_mos(cell, item):
    """The finger places that the drawing assumes, against the PCell's own shapes."""
    _, _, length, owners, _ = item
    p = pitch(length)
    metal = sorted(round(s.bounding_box()[0][0], 3) for s in cell.polygons if s.layer == METAL1)
    poly = sorted(round(s.bounding_box()[0][0], 3) for s in cell.polygons if s.layer == GATPOLY)
    if (metal != [round(k * p + STRIP_METAL[0], 3) for k in range(len(owners) + 1)]
            or poly != [round(i * p + GATE_START, 3) for i in range(len(owners))]):
        raise SystemExit(f"{cell.name}: the PCell's fingers are not where this script expects them")


class IslandDrawing(Drawing):
    """A top cell whose terminals reach Metal2 tracks through Via1, with their x by net."""

    def __init__(self, name):
        super().__init__(name)
        self.points = {}

    def terminal(self, net, x, y):
        """A Metal1 end that reaches the Metal2 track at (x, y) through Via1."""
        self.points.setdefault(net, []).append((x, y))
        self.rect(x - VIA_PAD, y - VIA_PAD, x + VIA_PAD, y + VIA_PAD, METAL1)
        self.cut(x, y, VIA1)


class Islands:
    """Rows of hv islands, each over an S/D channel and under a gate channel, with Metal3
    trunks on the left and tap strips between the rows of a kind.

    Rows are (kind, islands) from the bottom, devices gives the drain, gate and source of
    every owner, and the devices of each matched pair must share a centroid."""

    def __init__(self, rows, devices, trunk_width, matched=()):
        self.rows = rows
        self.devices = devices
        self.trunk_width = trunk_width
        self.matched = matched

    def strips(self, item):
        """Net of every diffusion strip, left to right.

        A dummy shares a strip only with the rail, so that source, drain and gate are one net
        and LVS drops it."""
        kind, _, _, owners, first = item
        rail = RAIL[kind]
        if all(o is None for o in owners):
            return [rail] * (len(owners) + 1)
        start = next(i for i, o in enumerate(owners) if o is not None)
        end = len(owners) - next(i for i, o in enumerate(reversed(owners)) if o is not None)
        if any(o is None for o in owners[start:end]):
            raise ValueError("dummies only at the ends of an island")
        real = owners[start:end]
        sources = {self.devices[o][2] for o in real}
        if len(sources) != 1:
            raise ValueError(f"an island shares one source, not {sorted(sources)}")
        source = sources.pop()
        nets = []
        for k in range(len(real) + 1):
            if (k % 2 == 0) == (first == "s"):
                nets.append(source)
                continue
            drains = {self.devices[real[i]][0] for i in (k - 1, k) if 0 <= i < len(real)}
            if len(drains) != 1:
                raise ValueError(f"strip {k} is shared by the drains of {sorted(drains)}")
            nets.append(drains.pop())
        if (start and nets[0] != rail) or (end < len(owners) and nets[-1] != rail):
            raise ValueError("a dummy beside a strip off the rail needs an island of its own")
        return [rail] * start + nets + [rail] * (len(owners) - end)

    def gates(self, item):
        kind, _, _, owners, _ = item
        return [RAIL[kind] if o is None else self.devices[o][1] for o in owners]

    def plan(self, ports, first_nets=(), joined=()):
        """Places of rows, islands, channels and trunks, in um.

        first_nets also get a track in the bottom row's S/D channel, and joined nets a trunk
        even when they have tracks in one channel only. The ports' trunks come first, in
        their order."""
        channels, rows = [], []
        y, previous = 0.0, None
        for index, (kind, islands) in enumerate(self.rows):
            if previous is not None and previous != kind:
                y += TAP_HEIGHT + 2 * WELL_GAP
            bottom = y

            # S/D channel, then the islands, the gate heads and the gate channel
            sd_nets, gate_nets = [], []
            for item in islands:
                for nets, found in ((sd_nets, self.strips(item)), (gate_nets, self.gates(item))):
                    nets += [n for n in dict.fromkeys(found) if n != RAIL[kind] and n not in nets]
            if index == 0:
                sd_nets += [n for n in dict.fromkeys(first_nets) if n != RAIL[kind] and n not in sd_nets]
            step = TRACK_WIDTH + TRACK_SPACE
            first_track = bottom + TAP_HEIGHT + 0.5
            sd_y = {net: first_track + j * step for j, net in enumerate(sd_nets)}
            active = max(bottom + TAP_HEIGHT + 1.5, first_track + len(sd_nets) * step + 0.6)
            heads = active + max(i[1] for i in islands) + HEAD
            gate_y = {net: heads + 0.4 + j * step for j, net in enumerate(gate_nets)}
            top = max(heads + 1.0, heads + 0.4 + len(gate_nets) * step + 0.4)
            rows.append({"kind": kind, "bottom": bottom, "active": active, "heads": heads, "top": top,
                         "islands": []})
            channels.append({"row": index, "side": "sd", "y": sd_y})
            channels.append({"row": index, "side": "gate", "y": gate_y})
            y, previous = top, kind

        # trunks on Metal3 left of the rows: the ports, then every net in two channels
        users = {}
        for channel in channels:
            for net in channel["y"]:
                users.setdefault(net, set()).add((channel["row"], channel["side"]))
        for net in joined:
            users.setdefault(net, set()).add("joined")
        trunk_nets = list(ports) + sorted(n for n, u in users.items() if len(u) > 1 and n not in ports)
        trunks, x = {}, 0.0
        for net in trunk_nets:
            width = self.trunk_width.get(net, 0.4)
            trunks[net] = (round(x, 3), round(x + width, 3))
            x += width + TRUNK_SPACE
        left = round(x + 2.0, 3)

        # islands left to right from the same left edge
        for row, (kind, islands) in zip(rows, self.rows):
            x = left
            for k, item in enumerate(islands):
                if k:
                    alone = all(o is None for o in item[3]) or all(o is None for o in islands[k - 1][3])
                    x += DUMMY_SPACE if alone else ISLAND_SPACE
                row["islands"].append({"island": item, "x": round(x, 3)})
                x += island_width(item)
            row["right"] = round(x, 3)

        layout = {"rows": rows, "channels": channels, "trunks": trunks, "left": left,
                  "top": rows[-1]["top"] + TAP_HEIGHT}
        check_centroids(layout, self.matched)
        return layout

    def tap_strips(self, layout):
        """Tap strips below each row and above the last row of each kind, as (kind, x0, x1, y).

        The bottom row's strip runs on to layout["tap_end"], under whatever stands beside it."""
        rows = layout["rows"]
        taps = []
        for k, row in enumerate(rows):
            x0 = layout["left"] - 1.5
            x1 = row["right"] + 1.5
            if k > 0 and rows[k - 1]["kind"] == row["kind"]:
                x1 = max(x1, rows[k - 1]["right"] + 1.5)
            if k == 0:
                x1 = layout["tap_end"]
            taps.append((row["kind"], x0, x1, row["bottom"]))
            if k + 1 == len(rows) or rows[k + 1]["kind"] != row["kind"]:
                taps.append((row["kind"], x0, row["right"] + 1.5, row["top"]))
        return [(kind, round(x0, 2), round(x1, 2), y) for kind, x0, x1, y in taps]

    def tap_below(self, layout, row):
        return max(y for kind, _, _, y in self.tap_strips(layout) if kind == row["kind"] and y <= row["active"])

    def tap_above(self, layout, row):
        return min(y for kind, _, _, y in self.tap_strips(layout) if kind == row["kind"] and y >= row["heads"])

    def pcell_requests(self, layout):
        """The kit PCells of the islands and the tap strips, by cell name."""
        requests = {}
        for row in layout["rows"]:
            for item in row["islands"]:
                kind, width, length, owners, _ = item["island"]
                pcell, model = ("nmosHV", "sg13_hv_nmos") if kind == "n" else ("pmosHV", "sg13_hv_pmos")
                ng = len(owners)
                requests[mos_name(item["island"])] = (pcell, {"model": model, "w": f"{width * ng:g}u",
                                                              "l": f"{length:g}u", "ng": str(ng)})
        for kind, x0, x1, _ in self.tap_strips(layout):
            requests[tap_name(kind, x1 - x0)] = ("ptap1" if kind == "n" else "ntap1",
                                                  {"w": f"{x1 - x0:.2f}u", "l": f"{TAP_HEIGHT:g}u"})
        return requests

    def channels(self, layout):
        return {(c["row"], c["side"]): c["y"] for c in layout["channels"]}

    def draw_islands(self, drawing, layout, cells):
        channels = self.channels(layout)
        for index, row in enumerate(layout["rows"]):
            below, above = self.tap_below(layout, row), self.tap_above(layout, row)
            for item in row["islands"]:
                device = cells[mos_name(item["island"])]
                check_mos(device, item["island"])
                self.draw_island(drawing, device, item, row, channels[index, "sd"], channels[index, "gate"],
                                 below, above)

    def draw_island(self, drawing, device, item, row, channel_sd, channel_gate, tap_below, tap_above):
        kind, width, length, _, _ = item["island"]
        x0, y0 = item["x"], row["active"]
        p = pitch(length)
        drawing.place(device, x0, y0)
        rail = RAIL[kind]

        # diffusion strips down to their tracks, or to the tap strip for the rail
        for k, net in enumerate(self.strips(item["island"])):
            sx0, sx1 = x0 + k * p + STRIP_METAL[0], x0 + k * p + STRIP_METAL[1]
            if net == rail:
                drawing.rect(sx0, tap_below + 0.1, sx1, y0, METAL1)
                continue
            y = channel_sd[net] + TRACK_WIDTH / 2
            drawing.rect(sx0, y, sx1, y0, METAL1)
            drawing.terminal(net, (sx0 + sx1) / 2, y)

        # gate heads up to their tracks, or to the tap strip above for the dummies
        for i, net in enumerate(self.gates(item["island"])):
            gx0 = x0 + i * p + GATE_START
            cx = gx0 + length / 2
            top = y0 + width
            drawing.rect(gx0, top, gx0 + length, top + HEAD, GATPOLY)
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
            drawing.rect(x0 - 0.18, y0 - 0.4, x0 + island_width(item["island"]) + 0.18, y0 + width + HEAD + 0.1,
                         PSD)

    def draw_wiring(self, drawing, layout, cells):
        """Tracks out to their trunks, tap strips onto their rails' trunks, the well and the
        thick oxide; returns the heights at which each trunk is reached from the side."""
        trunks = layout["trunks"]

        # tracks on Metal2, out to their trunks
        for (index, side), ys in self.channels(layout).items():
            for net, y in ys.items():
                xs = [x for x, py in drawing.points.get(net, []) if abs(py - (y + TRACK_WIDTH / 2)) < 1e-6]
                if not xs:
                    raise SystemExit(f"track {net} of row {index} has no terminal")
                x0 = trunks[net][0] if net in trunks else min(xs) - 0.25
                drawing.rect(x0, y, max(xs) + 0.25, y + TRACK_WIDTH, METAL2)
                if net in trunks:
                    t0, t1 = trunks[net]
                    drawing.cuts(t0, y, t1, y + TRACK_WIDTH, VIA2, margin=0.005)

        # tap strips, joined on Metal1 to their rail's trunk
        reach = {}
        for kind, x0, x1, y in self.tap_strips(layout):
            drawing.place(cells[tap_name(kind, x1 - x0)], x0, y)
            net = RAIL[kind]
            t0, t1 = trunks[net]
            drawing.rect(t0, y + 0.1, x1, y + 0.9, METAL1)
            drawing.rect(t0, y + 0.1, t1, y + 0.9, METAL2)
            drawing.cuts(t0, y + 0.1, t1, y + 0.9, VIA1)
            drawing.cuts(t0, y + 0.1, t1, y + 0.9, VIA2)
            reach.setdefault(net, []).append(y + 0.5)

        # one well over the pMOS rows, and thick oxide in one band a row, clear of the tap strips
        left, rows = layout["left"], layout["rows"]
        p_rows = [r for r in rows if r["kind"] == "p"]
        drawing.rect(left - 2.5, p_rows[0]["bottom"] - 1.0, max(r["right"] for r in p_rows) + 2.5,
                     p_rows[-1]["top"] + TAP_HEIGHT + 1.0, NWELL)
        for row in rows:
            drawing.rect(left - 1.0, row["active"] - 0.7, row["right"] + 1.0, row["heads"] + 0.3, TGO)
        return reach

    def draw_cap(self, drawing, layout, mim, reach, plate, ground, pad):
        """A MIM over the bottom row, its bottom plate to the ground trunk and its top plate
        out on TopMetal1 to a Metal5 pad (pad gives its y span) left of it, down to the plate's trunk."""
        trunks = layout["trunks"]
        cap_x, cap_y = layout["left"] + 1.0, layout["rows"][0]["active"]
        drawing.place(mim, cap_x, cap_y)

        # bottom plate: a Metal4 strap from the ground trunk, Via4 under the plate's edge
        t0, t1 = trunks[ground]
        strap = (cap_y + 2.0, cap_y + 6.0)
        drawing.rect(t0, strap[0], cap_x + 3.0, strap[1], METAL4)
        drawing.cuts(t0, strap[0], t1, strap[1], VIA3, space=ARRAY_SPACE)
        drawing.cuts(cap_x - 0.5, strap[0], cap_x + 3.0, strap[1], VIA4, space=ARRAY_SPACE)
        reach[ground] += [strap[0] + 0.5, strap[1] - 0.5]

        # top plate: TopMetal1 out to the Metal5 pad, down to Metal4
        t0, t1 = trunks[plate]
        pad = (cap_x - 6.0, pad[0], cap_x - 1.6, pad[1])
        drawing.rect(*pad, METAL5)
        drawing.rect(pad[0], pad[1], cap_x + 1.0, pad[3], TOPMETAL1)
        drawing.cuts(pad[0] + 0.32, pad[1] + 0.32, pad[2], pad[3] - 0.32, TOPVIA1, size=0.42, space=0.42,
                     margin=0.1)
        strap = (pad[1] + 2.0, pad[3] - 2.0)
        drawing.rect(t0, strap[0], pad[2], strap[1], METAL4)
        drawing.cuts(t0, strap[0], t1, strap[1], VIA3, space=ARRAY_SPACE)
        drawing.cuts(pad[0], strap[0], pad[2], strap[1], VIA4, space=ARRAY_SPACE)
        reach.setdefault(plate, []).extend([strap[0] + 0.5, strap[1] - 0.5])

    def draw_trunks(self, drawing, layout, reach, ports, pin_metal=False):
        """Trunks from their lowest to their highest track or join, the ports on to the top edge
        with their pins. A pin with pin_metal has Metal3 of its own over the trunk's."""
        top = layout["top"] + 1.0
        channels = self.channels(layout)
        for net, (x0, x1) in layout["trunks"].items():
            ys = [y + TRACK_WIDTH / 2 for c in channels.values() for n, y in c.items() if n == net]
            ys += reach.get(net, [])
            y0, y1 = min(ys) - 0.5, max(ys) + 0.5
            if net in ports:
                (drawing.pin if pin_metal else drawing.label)(net, x0, top - 1.0, x1, top, METAL3)
                y1 = top
            drawing.rect(x0, y0, x1, y1, METAL3)
