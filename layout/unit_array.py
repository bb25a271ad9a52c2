#!/usr/bin/env python3
"""Draws the unit array into build/gds/unit_array.gds and writes its wiring to ip/unit_array_wiring.spice."""

import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from gen_unit_array import BITS, GRID, UNIT_L, UNIT_W, placement  # noqa: E402
sys.path.insert(0, str(ROOT / "layout"))
from drawing import SHEET, TAP_ACTIV, TAP_METAL, VIA, Drawing, arguments, kit_devices, via_array  # noqa: E402
from kit_pcells import GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3  # noqa: E402

# unit cell, in um, with the PCell's active at (0, 0)-(4.48, 1.0)
DEVICE_BOX = ((0.0, -0.18), (4.48, 1.18))
PITCH_X = 6.0
BAND = 1.9
ACTIV_Y = 0.35
SOURCE_X = (0.02, 0.28)
GATE_X = (2.11, 2.37)
DRAIN_X = (4.20, 4.46)
GATE_PAD_Y = (1.11, 1.37)
CONTACTS = 3
FINGER_END = 0.16

# straps
TRACK_SPACE = 0.3
TRACK_WIDTH = {5: 1.0, 4: 0.8, 3: 0.8, 2: 0.6}
THIN_TRACK = 0.3
TAP_X = (DEVICE_BOX[1][0] - PITCH_X) / 2
BAR_HEIGHT = 1.0
PIN_Y = (-3.0, -1.0)
TRUNK_SPACE = 0.4
WIDE_TRUNK, WIDE_SPACE = 5.0, 0.6

# Metal3 trunks over the array, left to right. The widths make every bit's strap times its
# weight about equal, so the strap drops scale with the bits and stay out of DNL.
TRUNKS = (
    [(f"g{bit}", 0.4) for bit in range(BITS)] + [("vdd", 0.4)]
    + [("s0", 0.8), ("s1", 1.0), ("s2", 1.5), ("srep", 0.5), ("s3", 2.5), ("s4", 6.0), ("s5", 11.0)]
    + [("d5", 11.0), ("d4", 6.0), ("d3", 2.5), ("d2", 1.5), ("d1", 1.0), ("d0", 0.8), ("t", 0.5)]
)

# The level above is not drawn here. We plan its join so that its resistance can be written:
# a Metal4 plate 10 um high over each pin group, reached by a Via3 array on every pin, with
# its star point on the bit-5 pin, where the force strap and the Kelvin sense also land.
STAR_PLATE = 10.0

# force strap, Kelvin sense and return to vss, as planned for the level above
FORCE = SHEET["Metal4"] * 20.0 / 10.0 + (VIA["Via1"] + VIA["Via2"] + VIA["Via3"]) / 50
SENSE = SHEET["Metal2"] * 100.0 / 0.3 + VIA["Via3"] + VIA["Via2"]
RETURN = VIA["Via4"] / 100 + VIA["TopVia1"] / 50 + SHEET["TopMetal1"] * 30.0 / 10.0


def owner_map():
    """Owner of every site of the 10x10 array: a bit, "rep" or "dummy"."""
    core = placement()
    sites = {}
    for row in range(GRID + 2):
        for col in range(GRID + 2):
            sites[row, col] = core.get((row - 1, col - 1), "dummy")
    return sites


def nets(owner):
    if owner == "rep":
        return {"d": "t", "g": "vdd", "s": "srep"}
    return {"d": f"d{owner}", "g": f"g{owner}", "s": f"s{owner}"}


def track_width(net):
    if net[0] in "ds" and net[1:].isdigit():
        return TRACK_WIDTH.get(int(net[1:]), THIN_TRACK)
    return THIN_TRACK


def channel_order(lower, upper):
    """Owners of a channel's tracks, bottom first.

    Both rows reach the channel with fingers at the same x, so in every column the lower
    row's track must lie below the upper row's or the two fingers would overlap."""
    after = {o: set() for o in sorted({o for o in lower + upper if o != "dummy"}, key=str)}
    for below, above in zip(lower, upper):
        if "dummy" not in (below, above) and below != above:
            after[below].add(above)
    order = []
    while after:
        ready = sorted((o for o in after if not any(o in later for later in after.values())), key=str)
        if not ready:
            raise SystemExit(f"no track order for the channel between {lower} and {upper}")
        order.append(ready[0])
        del after[ready[0]]
    return order


def plan():
    """Rows, channels, tracks and trunks, in um.

    Odd rows are mirrored, so a channel above an even row holds the drain and gate tracks
    of the rows on either side, and one above an odd row holds their source tracks."""
    sites = owner_map()
    rows = GRID + 2
    owners = [[sites[row, col] for col in range(rows)] for row in range(rows)]

    # tracks of each channel
    channels = []
    for row in range(rows - 1):
        terminals = "dg" if row % 2 == 0 else "s"
        order = channel_order(owners[row], owners[row + 1])
        tracks = [nets(o)[terminal] for o in order for terminal in terminals]
        channels.append({"index": row, "kind": terminals, "tracks": tracks})
    height = {}
    for channel in channels:
        need = sum(map(track_width, channel["tracks"])) + (len(channel["tracks"]) + 1) * TRACK_SPACE
        height[channel["kind"]] = max(height.get(channel["kind"], 0.0), need)

    # rows and channels from the bottom vss bar up
    y = BAR_HEIGHT + 0.5
    band_y = []
    for row in range(rows):
        band_y.append(y)
        y += BAND
        if row < rows - 1:
            channel = channels[row]
            channel["track_y"] = {}
            track = y + TRACK_SPACE
            for net in channel["tracks"]:
                channel["track_y"][net] = (track, track + track_width(net))
                track += track_width(net) + TRACK_SPACE
            y += height[channel["kind"]]
    top = y + 0.5

    # trunks, centred on the array
    left = TAP_X
    right = rows * PITCH_X + left
    gaps = [WIDE_SPACE if max(a[1], b[1]) >= WIDE_TRUNK else TRUNK_SPACE for a, b in zip(TRUNKS, TRUNKS[1:])]
    x = (left + right - sum(w for _, w in TRUNKS) - sum(gaps)) / 2
    if x < left:
        raise SystemExit("the trunks do not fit over the array")
    trunks = {}
    for (net, w), gap in zip(TRUNKS, gaps + [0.0]):
        trunks[net] = (round(x, 3), round(x + w, 3))
        x += w + gap
    return {"sites": sites, "rows": rows, "channels": channels, "band_y": band_y,
            "top": top, "left": left, "right": right, "trunks": trunks}


def read_device(path):
    params = {"model": "sg13_lv_nmos", "w": UNIT_W, "l": UNIT_L, "ng": "1"}
    device = kit_devices({"unit_nmos": ("nmos", params)}, path)["unit_nmos"]
    box = tuple(tuple(round(v, 3) for v in corner) for corner in device.bounding_box())
    if box != DEVICE_BOX:
        raise SystemExit(f"{path}: the PCell's outline {box} is not the {DEVICE_BOX} this script expects")
    return device


def unit_cell(device, dummy):
    """The device with its gate contact; a dummy also gets jumpers to the vss strips."""
    unit = Drawing("dummy" if dummy else "unit")
    unit.place(device, 0, 0)
    unit.rect(2.06, 1.0, 2.42, 1.40, GATPOLY)
    unit.rect(2.16, 1.16, 2.32, 1.32, CONT)
    unit.rect(GATE_X[0], GATE_PAD_Y[0], GATE_X[1], GATE_PAD_Y[1], METAL1)
    if dummy:
        strip = TAP_METAL / 2
        unit.rect(TAP_X - strip, 0.0, SOURCE_X[1], 0.3, METAL1)
        unit.rect(DRAIN_X[0], 0.0, DRAIN_X[1], GATE_PAD_Y[1], METAL1)
        unit.rect(GATE_X[0], GATE_PAD_Y[0], PITCH_X + TAP_X + strip, GATE_PAD_Y[1], METAL1)
    return unit.cell


def draw(layout, device):
    drawing = Drawing("unit_array")
    rect = drawing.rect
    unit = unit_cell(device, dummy=False)
    dummy = unit_cell(device, dummy=True)
    channels, band_y, trunks = layout["channels"], layout["band_y"], layout["trunks"]
    taps = {}

    # units, fingers and Via1 to the tracks
    for (row, col), owner in sorted(layout["sites"].items()):
        mirrored = row % 2 == 1
        x = col * PITCH_X
        base = band_y[row] + (BAND - ACTIV_Y if mirrored else ACTIV_Y)
        drawing.place(dummy if owner == "dummy" else unit, x, base, x_reflection=mirrored)
        if owner == "dummy":
            continue

        def local(y):
            return base - y if mirrored else base + y

        above = channels[row] if row < len(channels) else None
        below = channels[row - 1] if row > 0 else None
        drain_side, source_side = (below, above) if mirrored else (above, below)
        for terminal, xs, ys, edge, channel in (
            ("d", DRAIN_X, (0.0, 1.0), 1.0, drain_side),
            ("g", GATE_X, GATE_PAD_Y, GATE_PAD_Y[1], drain_side),
            ("s", SOURCE_X, (0.0, 1.0), 0.0, source_side),
        ):
            net = nets(owner)[terminal]
            middle = sum(channel["track_y"][net]) / 2
            ends = [local(ys[0]), local(ys[1]), middle - FINGER_END, middle + FINGER_END]
            x0, x1 = x + xs[0], x + xs[1]
            rect(x0, min(ends), x1, max(ends), METAL1)
            drawing.cut((x0 + x1) / 2, middle, VIA1)
            taps.setdefault(net, []).append(
                {"channel": channel["index"], "x": round((x0 + x1) / 2, 4), "finger": abs(middle - local(edge))}
            )

    # row buses on Metal2, each across its trunk
    buses = []
    for channel in channels:
        for net, (y0, y1) in channel["track_y"].items():
            xs = [t["x"] for t in taps[net] if t["channel"] == channel["index"]]
            t0, t1 = trunks[net]
            rect(min(xs + [t0]) - 0.25, y0, max(xs + [t1]) + 0.25, y1, METAL2)
            vias = drawing.cuts(t0, y0, t1, y1, VIA2)
            buses.append({"net": net, "channel": channel["index"], "y": (y0, y1), "vias": vias})

    # trunks on Metal3, down to the pins below the array
    for net, (x0, x1) in trunks.items():
        top = max(b["y"][1] for b in buses if b["net"] == net) + 0.25
        rect(x0, PIN_Y[0], x1, top, METAL3)
        drawing.label(net, x0, PIN_Y[0], x1, PIN_Y[1], METAL3)

    # substrate ties: p+ strips between the columns, joined by bars below and above
    left, right, top = layout["left"], layout["right"], layout["top"]
    for col in range(layout["rows"] + 1):
        x = left + col * PITCH_X
        drawing.tap(x - TAP_ACTIV / 2, 0.2, x + TAP_ACTIV / 2, top + BAR_HEIGHT - 0.2,
                    metal=(x - TAP_METAL / 2, 0.0, x + TAP_METAL / 2, top + BAR_HEIGHT),
                    contacts=[(x, y) for y in numpy.arange(1.5, top - 0.5, 1.0)])
    for y in (0.0, top):
        drawing.tap(left - 0.3, y + 0.2, right + 0.3, y + BAR_HEIGHT - 0.2,
                    metal=(left - 0.5, y, right + 0.5, y + BAR_HEIGHT),
                    contacts=[(x, y + 0.5) for x in numpy.arange(left - 0.1, right + 0.1, 0.5)])
    drawing.label("vss", left - 0.5, 0.0, right + 0.5, BAR_HEIGHT, METAL1)

    return drawing, taps, buses


def lumped_resistance(edges, taps, ground):
    """Series resistance that a distributed strap adds to the units tapped on it.

    Every unit is a resistor far larger than its strap, so each draws the same current i.
    With i injected at each of the n taps and the ground node held at 0 V, the strap adds
    mean(V_tap) / (n i) in series with the n units in parallel."""
    nodes = sorted({a for a, _, _ in edges} | {b for _, b, _ in edges}, key=str)
    index = {node: k for k, node in enumerate(nodes)}
    if not taps or ground not in index or any(tap not in index for tap in taps):
        raise ValueError("every tap and the ground must lie on the strap")
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, r in edges:
        if not r > 0:
            raise ValueError(f"strap segment {a} to {b} has resistance {r}")
        for p, q in ((a, b), (b, a)):
            conductance[index[p], index[p]] += 1.0 / r
            conductance[index[p], index[q]] -= 1.0 / r
    current = numpy.zeros(len(nodes))
    for tap in taps:
        current[index[tap]] += 1.0
    keep = [k for k, node in enumerate(nodes) if node != ground]
    voltage = numpy.zeros(len(nodes))
    try:
        voltage[keep] = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], current[keep])
    except numpy.linalg.LinAlgError:
        raise ValueError("a part of the strap does not reach the ground") from None
    return float(numpy.mean([voltage[index[tap]] for tap in taps])) / len(taps)


def strap_resistance(layout, taps, buses):
    """Each source and drain net's buses, Via2 arrays and trunk from its pin to its units,
    and the units' own paths (contacts, finger, Via1), averaged and divided by their count."""
    result = {}
    for net in sorted(n for n in taps if n[0] in "ds"):
        x0, x1 = layout["trunks"][net]
        edges = []
        crossings = []
        for bus in (b for b in buses if b["net"] == net):
            channel, width = bus["channel"], bus["y"][1] - bus["y"][0]
            y = round(sum(bus["y"]) / 2, 4)
            crossings.append(y)
            columns = sorted({x for x, _ in bus["vias"]})
            xs = sorted({t["x"] for t in taps[net] if t["channel"] == channel} | set(columns))
            for a, b in zip(xs, xs[1:]):
                edges.append(((channel, a), (channel, b), SHEET["Metal2"] * (b - a) / width))
            for x in columns:
                edges.append(((channel, x), ("trunk", y), VIA["Via2"] * len(columns) / len(bus["vias"])))
        ys = [sum(PIN_Y) / 2] + sorted(crossings)
        nodes = ["pin"] + [("trunk", y) for y in ys[1:]]
        for a, b, ya, yb in zip(nodes, nodes[1:], ys, ys[1:]):
            edges.append((a, b, SHEET["Metal3"] * (yb - ya) / (x1 - x0)))

        units = [(t["channel"], t["x"]) for t in taps[net]]
        finger = DRAIN_X[1] - DRAIN_X[0]
        paths = [VIA["Cont"] / CONTACTS + SHEET["Metal1"] * t["finger"] / finger + VIA["Via1"] for t in taps[net]]
        result[net] = {
            "units": len(units),
            "strap": lumped_resistance(edges, units, "pin"),
            "unit_path": sum(paths) / len(paths) / len(units),
        }
    return result


def star_join(layout, net, star):
    """From a pin to its star point: the Via3 array on the pin and the plate between them."""
    x0, x1 = layout["trunks"][net]
    vias = len(via_array(x0, x1, *PIN_Y))
    distance = abs((x0 + x1) / 2 - sum(layout["trunks"][star]) / 2)
    return VIA["Via3"] / vias + SHEET["Metal4"] * distance / STAR_PLATE


def wiring_netlist(layout, straps):
    lines = [
        "* unit_array_wiring: strap resistance of the drawn unit array and its planned star join",
        "* Generated by layout/unit_array.py from the layout it draws; edit the script, not this file.",
        "*",
        "* Typical sheet and via resistance of the kit's interconnect technology file",
        "* (libs.tech/parasitics/itf/sg13g2_typ.itf), Via1 to Via4 at 9 ohm and Cont at 17 ohm.",
        "* A strap is lumped as its units see it: each unit draws the same current, and the strap",
        "* adds the mean drop at the unit taps over the bit's current. Each unit's own contacts,",
        "* finger and Via1 add their mean over the unit count.",
        "* The star joins, force, sense and return belong to the level above and come from the join",
        f"* that the script plans: a Metal4 plate {STAR_PLATE:g} um high over each pin group, with a Via3",
        "* array on every pin and the star point on the bit-5 pin. The force strap from the cascode",
        "* source is Metal4 10 um wide and 20 um long with 50 vias at each of Via1 to Via3, the",
        "* sense is Metal2 0.3 um wide and 100 um long, and the return from the source star climbs",
        "* 100 Via4 and 50 TopVia1 to a TopMetal1 strap 10 um wide and 30 um long to the vss rail.",
        "",
        ".subckt unit_array_wiring d0 d1 d2 d3 d4 d5 s0 s1 s2 s3 s4 s5 srep x sense vss",
    ]
    for kind, node in (("d", "dstar"), ("s", "sstar")):
        for net in [f"{kind}{bit}" for bit in range(BITS)] + (["srep"] if kind == "s" else []):
            strap = straps[net]
            join = star_join(layout, net, f"{kind}{BITS - 1}")
            total = strap["strap"] + strap["unit_path"] + join
            name = "xwsr" if net == "srep" else f"xw{net}"
            lines.append(
                f"{name} {net} {node} Rparasitic r={total:.4f}"
                f" $ {strap['units']} units: strap {strap['strap']:.4f}, units' own {strap['unit_path']:.4f},"
                f" join {join:.4f}"
            )
    lines += [
        f"xwgnd sstar vss Rparasitic r={RETURN:.4f}",
        f"xwforce x dstar Rparasitic r={FORCE:.4f}",
        f"xwsense dstar sense Rparasitic r={SENSE:.4f}",
        ".ends unit_array_wiring",
        "",
    ]
    return "\n".join(lines)


def main():
    args = arguments(__doc__, "unit_array", wiring=True)
    device = read_device(ROOT / "build/layout/unit_nmos.gds")
    layout = plan()
    drawing, taps, buses = draw(layout, device)
    drawing.write(args.gds)
    Path(args.wiring).write_text(wiring_netlist(layout, strap_resistance(layout, taps, buses)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
