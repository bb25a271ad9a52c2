#!/usr/bin/env python3
"""Draws the bias generator into build/gds/bias_gen.gds."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from drawing import GRID, RPPD_HEAD, RPPD_OUTLINE, RPPD_SPAN, arguments, kit_devices, read_netlist  # noqa: E402
from floorplans import RAIL, TRACK_WIDTH, VIA_PAD, Islands, IslandDrawing, dummy, island, pattern  # noqa: E402
from kit_pcells import PSD, EXTBLOCK, METAL1, VIA1, METAL2  # noqa: E402

PORTS, SCHEMATIC = read_netlist(ROOT / "ip/bias_gen.spice")
DEVICES = {name: dict(device, kind=device["model"][8])
           for name, device in SCHEMATIC.items() if device["model"].startswith("sg13_hv_")}
OTHERS = {name: device for name, device in SCHEMATIC.items() if name not in DEVICES}

# I_0 mirror: xmp1, xmp2 and xmp3 interleaved about one centre. Each drain strip is shared
# by two fingers of one device, so the island ends on xmp1's drains and its dummies stand
# apart on the rail.
MIRROR = island("p", 10.0, 4.0, pattern("abbccaaccbba", a="xmp1", b="xmp2", c="xmp3"), "d")

# Islands in rows from the bottom. The mirror's other outputs stand in pairs either side of
# it, xmp6 with one finger each side so its centroid is the mirror's.
ROWS = [
    ("n", [island("n", 6.0, 4.0, ["xmn1"]), island("n", 6.0, 4.0, ["xmn7"]),
           island("n", 3.0, 4.0, ["xmv"]), island("n", 5.0, 1.0, ["xmn2"] * 2),
           island("n", 5.0, 1.0, ["xms3"] * 2), island("n", 1.0, 1.0, ["xms1"]),
           island("n", 4.0, 2.0, ["xmn4", "xmn5"], "d"), island("n", 5.0, 2.0, ["xmn10"] * 4),
           island("n", 1.0, 0.5, ["xio2", "xih2"], "d"), island("n", 1.0, 0.5, ["xiv2"])]),
    ("p", [island("p", 8.0, 4.0, ["xmp4"]), island("p", 5.0, 4.0, ["xmp8"]),
           island("p", 10.0, 4.0, ["xmp6"]), dummy("p", 10.0, 4.0), MIRROR, dummy("p", 10.0, 4.0),
           island("p", 10.0, 4.0, ["xmp6"]), island("p", 5.0, 4.0, ["xmp11"]),
           island("p", 0.6, 4.0, ["xmp9"])]),
    ("p", [island("p", 0.5, 40.0, ["xms2", "xmw1"], "d"), island("p", 2.0, 0.5, ["xio1", "xih1"], "d"),
           island("p", 2.0, 0.5, ["xiv1"])]),
    ("p", [island("p", 0.5, 40.0, ["xmw2", "xmw3"], "d")]),
]
MATCHED = [("xmp1", "xmp2"), ("xmp1", "xmp3"), ("xmp1", "xmp6")]

# R1 as rppd segments in series, lying along x right of the nMOS row, with a dummy segment
# above and below on vss. An even count brings both ends out on the left. Every segment
# adds the kit's 70 ohm of end resistance, so six of them make R1 0.7% above its schematic.
SEGMENTS = 6
SEGMENT_PITCH = 1.4
RESISTOR_GAP = 6.0
BAR_WIDTH, BAR_GAP = 0.3, 0.4

ISLANDS = Islands(ROWS, {name: (d["drain"], d["gate"], d["source"]) for name, d in DEVICES.items()},
                  trunk_width={"vss": 1.0, "vddh": 1.0}, matched=MATCHED)


def check_devices():
    """Every schematic MOS drawn at its kind, length and total width, and on its own bulk."""
    drawn = {}
    for _, islands in ROWS:
        for kind, width, length, owners, _ in islands:
            for owner in owners:
                if owner is None:
                    continue
                device = DEVICES[owner]
                if device["kind"] != kind or device["l"] != length or device["bulk"] != RAIL[kind]:
                    raise SystemExit(f"{owner} is drawn as {kind}, l {length} um, off its schematic")
                drawn[owner] = drawn.get(owner, 0.0) + width
    want = {name: device["w"] for name, device in DEVICES.items()}
    if {k: round(v, 3) for k, v in drawn.items()} != want:
        raise SystemExit(f"drawn widths {drawn} are not the schematic's {want}")


def segment_lengths(total, count):
    """Lengths on the 5 nm grid that add up to the total, the longer ones first."""
    units, rest = divmod(round(total / GRID), count)
    return [round((units + (k < rest)) * GRID, 3) for k in range(count)]


def resistor_plan():
    """R1's rows bottom to top: length and the nets of the left and right heads.

    The longer segments go first, as the pair joined on the right, so every join meets
    heads that line up."""
    if OTHERS["xr1"]["w"] != 1.0:
        raise SystemExit("R1's heads are drawn for an rppd 1 um wide")
    top, bottom = OTHERS["xr1"]["nodes"][:2]
    lengths = segment_lengths(OTHERS["xr1"]["l"], SEGMENTS)
    rows = [(lengths[-1], "vss", "vss")]
    for k, length in enumerate(lengths):
        low, high = f"r1_{k}", f"r1_{k + 1}"
        left, right = (low, high) if k % 2 == 0 else (high, low)
        if k == 0:
            left = top
        if k == SEGMENTS - 1:
            left = bottom
        rows.append((length, left, right))
    rows.append((lengths[-1], "vss", "vss"))
    return rows


def plan():
    """The islands' plan, with R1 right of the nMOS row, from its active upwards."""
    resistor_net = OTHERS["xr1"]["nodes"][0]
    layout = ISLANDS.plan(PORTS, first_nets=[resistor_net], joined=[OTHERS["xcc"]["nodes"][0]])
    first = layout["rows"][0]
    resistor_left = first["right"] + RESISTOR_GAP
    resistor = {"rows": resistor_plan(), "left": round(resistor_left, 3), "net": resistor_net}
    resistor["y"] = [round(first["active"] + k * SEGMENT_PITCH, 3) for k in range(len(resistor["rows"]))]
    resistor["right"] = round(resistor_left + max(r[0] for r in resistor["rows"]), 3)
    if resistor["y"][-1] + 1.0 + RPPD_OUTLINE > first["top"]:
        raise SystemExit("R1 is taller than the nMOS row")
    layout["resistor"] = resistor
    layout["tap_end"] = resistor_bars(resistor)[1][1] + 1.0
    return layout


def resistor_bars(resistor):
    """The vss bars left and right of R1."""
    x0 = resistor["left"] - RPPD_HEAD[1] - BAR_GAP - BAR_WIDTH
    x1 = resistor["right"] + RPPD_HEAD[1] + BAR_GAP
    return (round(x0, 3), round(x0 + BAR_WIDTH, 3)), (round(x1, 3), round(x1 + BAR_WIDTH, 3))


def rppd_name(length):
    return f"rppd_l{length:g}".replace(".", "p")


def pcell_requests(layout):
    """Every kit PCell that the drawing places, by cell name."""
    requests = ISLANDS.pcell_requests(layout)
    for length, _, _ in layout["resistor"]["rows"]:
        requests[rppd_name(length)] = ("rppd", {"w": f"{OTHERS['xr1']['w']:g}u", "l": f"{length:g}u", "b": "0"})
    requests["mim"] = ("cmim", {"w": f"{OTHERS['xcc']['w']:g}u", "l": f"{OTHERS['xcc']['l']:g}u"})
    return requests


def draw_resistor(block, cells, resistor, channel_sd, tap_below):
    """R1 turned to lie along x: its heads are at the left and right ends of each row."""
    left, right, ys, rows = resistor["left"], resistor["right"], resistor["y"], resistor["rows"]
    for y, (length, _, _) in zip(ys, rows):
        block.place(cells[rppd_name(length)], left + length, y, rotation=math.pi / 2)

    # The rows abut, so their implant and EXTBlock would leave slivers between them.
    for layer in (PSD, EXTBLOCK):
        block.rect(left - RPPD_OUTLINE, ys[0] - 0.2, right + RPPD_OUTLINE, ys[-1] + 1.2, layer)

    def head(k, side):
        x0 = left - RPPD_HEAD[1] if side == 1 else left + rows[k][0] + RPPD_HEAD[0]
        return (x0, ys[k] + RPPD_SPAN[0], x0 + RPPD_HEAD[1] - RPPD_HEAD[0], ys[k] + RPPD_SPAN[1])

    # series joins between neighbouring rows that share a head net; side 1 is left, 2 right
    for k in range(len(rows) - 1):
        for side in (1, 2):
            if rows[k][side] == rows[k + 1][side] != "vss":
                x0, y0, x1, _ = head(k, side)
                if abs(x0 - head(k + 1, side)[0]) > 1e-6:
                    raise SystemExit(f"R1 rows {k} and {k + 1} do not line up at their join")
                block.rect(x0, y0, x1, head(k + 1, side)[3], METAL1)

    # vss heads out to the bars, which run down to the tap strip
    bars = resistor_bars(resistor)
    for (x0, x1), side in zip(bars, (1, 2)):
        block.rect(x0, tap_below + 0.1, x1, ys[-1] + RPPD_SPAN[1], METAL1)
        for k, row in enumerate(rows):
            if row[side] == "vss":
                hx0, hy0, hx1, hy1 = head(k, side)
                block.rect(min(x0, hx0), hy0, max(x1, hx1), hy1, METAL1)

    # the top end to its track: Via1 on the head, Metal2 left past the bar and down
    k = next(i for i, row in enumerate(rows) if row[1] == resistor["net"])
    hx0, hy0, hx1, hy1 = head(k, 1)
    cx, cy = (hx0 + hx1) / 2, (hy0 + hy1) / 2
    block.cut(cx, cy, VIA1)
    riser = bars[0][0] - 1.0
    track = channel_sd[resistor["net"]] + TRACK_WIDTH / 2
    block.rect(riser - 0.15, cy - 0.15, cx + VIA_PAD, cy + 0.15, METAL2)
    block.rect(riser - 0.15, track - 0.15, riser + 0.15, cy + 0.15, METAL2)
    block.rect(cx - VIA_PAD, cy - VIA_PAD, cx + VIA_PAD, cy + VIA_PAD, METAL2)
    block.points.setdefault(resistor["net"], []).append((riser, track))


def draw(layout, cells):
    block = IslandDrawing("bias_gen")
    ISLANDS.draw_islands(block, layout, cells)
    draw_resistor(block, cells, layout["resistor"], ISLANDS.channels(layout)[0, "sd"],
                  ISLANDS.tap_below(layout, layout["rows"][0]))
    reach = ISLANDS.draw_wiring(block, layout, cells)

    # the compensation MIM over the nMOS row, its top plate on nb through a pad beside its middle
    plate, ground = OTHERS["xcc"]["nodes"]
    middle = layout["rows"][0]["active"] + OTHERS["xcc"]["l"] / 2
    ISLANDS.draw_cap(block, layout, cells["mim"], reach, plate, ground, (middle, middle + 8.0))

    ISLANDS.draw_trunks(block, layout, reach, PORTS, pin_metal=True)
    return block


def main():
    args = arguments(__doc__, "bias_gen")
    check_devices()
    layout = plan()
    draw(layout, kit_devices(pcell_requests(layout), ROOT / "build/layout/bias_gen_pcells.gds")).write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
