#!/usr/bin/env python3
"""Draws the regulation amplifier into build/gds/reg_amp.gds."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from drawing import arguments, kit_devices, read_netlist  # noqa: E402
from floorplans import TRACK_WIDTH, Islands, IslandDrawing, dummy, island, pattern  # noqa: E402
from floorplans import centroid, finger_centres  # noqa: E402,F401  the tests read them from here
from kit_pcells import METAL1  # noqa: E402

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
MATCHED = [("xpinp", "xpinn"), ("xpml", "xpmr"), ("xnsl", "xnsr")]


# Within an island every drain strip is shared by two fingers of one device. The pair, the
# load mirror and the bias mirror are interdigitated one finger at a time (ABBA), which
# leaves drains at the ends, so their dummies are islands of their own on the rail. The
# folding sinks go two fingers at a time with sources at the ends.
PAIR = island("p", 10.0, 3.0, pattern("abba" * 5, a="xpinp", b="xpinn"), "d")
MIRROR = island("p", 10.0, 3.0, pattern("abba", a="xpml", b="xpmr"), "d")
SINKS = [island("n", 10.0, 10.0, pattern(text, a="xnsl", b="xnsr")) for text in ("daabbaad", "dbbaabbd")]
REFERENCE = island("n", 10.0, 10.0, pattern("sssppp", s="xnsink", p="xnpcas"), "d")
BIAS = island("p", 5.0, 2.0, pattern("rttttn", r="xpref", t="xptail", n="xpsink"), "d")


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
    ("n", [island("n", 8.0, 2.0, ["xncl"] * 4), island("n", 8.0, 2.0, ["xnncas"] * 2),
           island("n", 8.0, 2.0, ["xncr"] * 4)]),
    ("p", [dummy("p", 5.0, 2.0), island("p", 5.0, 2.0, pattern("nd", n="xpncas"), "d")] + flanked(BIAS)
     + [island("p", 10.0, 1.0, ["xppcas"]), island("p", 10.0, 1.0, ["xpcl"] * 2)] + flanked(MIRROR)
     + [island("p", 10.0, 1.0, ["xpcr"] * 2)]),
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

ISLANDS = Islands(ROWS, DEVICES, trunk_width={"vss": 1.0, "vddh": 1.0, "out": 1.0}, matched=MATCHED)

# the tests call these by the block's name
strips, gates = ISLANDS.strips, ISLANDS.gates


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
    for name, device in read_netlist(path)[1].items():
        if not device["model"].startswith("sg13_hv_"):
            continue
        if DEVICES.get(name) != (device["drain"], device["gate"], device["source"]):
            raise SystemExit(f"{path}: {name} is not wired as this script draws it")
        count[name] = device["ng"]
    return count


def plan():
    """The islands' plan, with the resistors right of the bottom rows, which they overhang upwards."""
    # trunks from the left: the rails, then the other ports
    layout = ISLANDS.plan(["vss", "vddh", "inp", "inn", "out", "ibias"],
                          first_nets=[net for chain in RESISTORS for net in chain[:2]])
    rows = layout["rows"]
    x = max(r["right"] for r in rows[:3]) + 4.0
    first = rows[0]
    first["resistors"] = []
    for top_net, bottom_net, count, length in RESISTORS:
        chain = []
        for k in range(count):
            chain.append(round(x, 3))
            x += RESISTOR_PITCH
        first["resistors"].append({"nets": (top_net, bottom_net), "x": chain, "length": length})
        x += RESISTOR_PITCH
    resistor_top = first["active"] + max(r[3] for r in RESISTORS) + 0.5
    if any(r["right"] + 3.0 > first["resistors"][0]["x"][0] for r in rows if r["bottom"] < resistor_top):
        raise SystemExit("the resistors overlap a row")
    layout["tap_end"] = x - RESISTOR_PITCH + RESISTOR_WIDTH + 1.5
    return layout


def resistor_name(length):
    return f"rppd_l{length:g}".replace(".", "p")


def pcell_requests(layout):
    """Every kit PCell that the drawing places, by cell name."""
    requests = ISLANDS.pcell_requests(layout)
    for _, _, _, length in RESISTORS:
        requests[resistor_name(length)] = ("rppd", {"w": f"{RESISTOR_WIDTH:g}u", "l": f"{length:g}u", "b": "0"})
    requests[f"cmim_{CAP_SIDE:g}"] = ("cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"})
    return requests


def draw_resistors(drawing, cells, row, channel_sd, tap_below):
    for chain in row["resistors"]:
        length = chain["length"]
        device = cells[resistor_name(length)]
        y0 = row["active"]
        xs = chain["x"]
        for x in xs:
            drawing.place(device, x, y0)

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
    drawing = IslandDrawing("reg_amp")
    ISLANDS.draw_islands(drawing, layout, cells)
    draw_resistors(drawing, cells, layout["rows"][0], ISLANDS.channels(layout)[0, "sd"],
                   ISLANDS.tap_below(layout, layout["rows"][0]))
    reach = ISLANDS.draw_wiring(drawing, layout, cells)

    # compensation capacitor over the sink rows, top plate to out
    cap_y = layout["rows"][0]["active"]
    ISLANDS.draw_cap(drawing, layout, cells[f"cmim_{CAP_SIDE:g}"], reach, "out", "vss",
                     (cap_y + 20.0, cap_y + 30.0))

    ISLANDS.draw_trunks(drawing, layout, reach, PORTS)
    return drawing


def main():
    args = arguments(__doc__, "reg_amp")
    count, want = fingers(ROWS), netlist_fingers(ROOT / "ip/reg_amp.spice")
    if count != want:
        raise SystemExit(f"finger counts {count} are not the netlist's {want}")

    layout = plan()
    cells = kit_devices(pcell_requests(layout), ROOT / "build/layout/reg_amp_pcells.gds")
    draw(layout, cells).write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
