"""Drawing steps shared by the block scripts: kit devices, rectangles, via arrays, straps, taps, pins and the GDS."""

import argparse
import math
from pathlib import Path

import gdstk

import kit_pcells
from kit_pcells import (
    ACTIV, GATPOLY, CONT, PSD, NWELL, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5,
    TOPMETAL1, PIN, TEXT)

ROOT = Path(__file__).resolve().parent.parent

# interconnect technology file, libs.tech/parasitics/itf/sg13g2_typ.itf (ohm/sq, ohm a cut)
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018}
VIA = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}

# device models of the kit, as PCell, kind and thick oxide
MODELS = {
    "sg13_lv_nmos": ("nmos", "n", False),
    "sg13_lv_pmos": ("pmos", "p", False),
    "sg13_hv_nmos": ("nmosHV", "n", True),
    "sg13_hv_pmos": ("pmosHV", "p", True),
}

GRID = 0.005
VIA_SIZE, VIA_SPACE, VIA_MARGIN = 0.19, 0.22, 0.05
CONT_SIZE = 0.16
TAP_ACTIV, TAP_IMPLANT, TAP_METAL = 0.36, 0.56, 0.26

# rppd PCell at w = 1 um, body from (0, 0) to (1, l): Metal1 of a head from the body's end,
# its span across the body, and the outline of implant and EXTBlock round the body
RPPD_HEAD = (0.13, 0.43)
RPPD_SPAN = (0.02, 0.98)
RPPD_OUTLINE = 0.61

# metal above each cut, and the cut between a metal and the next one up
ABOVE = {CONT: METAL1, VIA1: METAL2, VIA2: METAL3, VIA3: METAL4, VIA4: METAL5}
UP = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 4)


def gap(a, b):
    """Distance between two boxes, zero where they touch or overlap."""
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return math.hypot(dx, dy)


def via_array(x0, x1, y0, y1, size=VIA_SIZE, space=VIA_SPACE, margin=VIA_MARGIN, most=None):
    """Centres of the cuts that fit in a box, given as its x span and its y span.

    With most, a side takes at least one cut and at most that many. A side that is an exact
    fit could lose its last cut to rounding, hence the 1e-9."""
    def fit(a, b):
        count = int((b - a - 2 * margin + space + 1e-9) // (size + space))
        if most:
            count = min(most, max(1, count))
        if count < 1:
            return []
        start = (a + b - count * size - (count - 1) * space + size) / 2
        return [round(start + i * (size + space), 3) for i in range(count)]
    return [(x, y) for x in fit(min(x0, x1), max(x0, x1)) for y in fit(min(y0, y1), max(y0, y1))]


def arguments(doc, block, wiring=False):
    """A block script's command line: where its GDS goes, and its wiring include if it writes one."""
    parser = argparse.ArgumentParser(description=doc)
    parser.add_argument("--gds", default=str(ROOT / f"build/gds/{block}.gds"))
    if wiring:
        parser.add_argument("--wiring", default=str(ROOT / f"ip/{block}_wiring.spice"))
    return parser.parse_args()


def read_netlist(path):
    """Ports and devices of a schematic subcircuit, sizes in um.

    A MOS device also gets its terminals by name, and a MIM its plates."""
    ports, devices = [], {}
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if not words[0].lower().startswith("x"):
            continue
        values = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        device = {"model": nodes[-1], "nodes": nodes[:-1]}
        device.update({key: float(values[key].rstrip("u")) for key in ("w", "l") if key in values})
        if device["model"] in MODELS:
            device.update(zip(("drain", "gate", "source", "bulk"), nodes), ng=int(values.get("ng", "1")))
        elif device["model"] == "cap_cmim":
            device.update(top=nodes[0], bottom=nodes[1])
        devices[words[0]] = device
    return ports, devices


def kit_devices(devices, path):
    """Draws the kit's PCells, {name: (pcell, params)}, into one GDS and reads them back.

    The PCells' own pin shapes and labels are dropped, because they would become ports of
    the block. That includes the NWell pin of every ntap1."""
    path = Path(path)
    kit_pcells.draw([{"path": path, "name": name, "pcell": pcell, "params": params}
                     for name, (pcell, params) in devices.items()], path.with_suffix(".json"))
    cells = {c.name: c for c in gdstk.read_gds(str(path)).cells}
    for name in devices:
        if name not in cells:
            raise SystemExit(f"{path}: no {name} cell")
        cells[name].filter([(layer, PIN) for layer in (METAL1, GATPOLY, NWELL, METAL5, TOPMETAL1)], remove=True)
        cells[name].remove(*cells[name].labels)
    return {name: cells[name] for name in devices}


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if polygon.layer == layer and polygon.datatype == 0:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


def terminals(cell):
    """Source and drain strips, gates, active and contacts of a MOS PCell, in its own um, left to right.

    Strip k and strip k + 1 are the two sides of gate k. The kit's lv pmos draws its strips
    and gates twice, so each is kept once."""
    strips = sorted(set(boxes(cell, METAL1)))
    gates = sorted(set(boxes(cell, GATPOLY)))
    active = boxes(cell, ACTIV)
    if not active or len(strips) != len(gates) + 1:
        raise SystemExit(f"{cell.name}: {len(strips)} strips for {len(gates)} gates")
    active = (min(b[0] for b in active), min(b[1] for b in active),
              max(b[2] for b in active), max(b[3] for b in active))
    return {"strips": strips, "gates": gates, "active": active, "contacts": boxes(cell, CONT),
            "box": cell_box(cell)}


def cell_box(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))


class Drawing:
    """One block's top cell. With a grid, every corner and place is snapped to it."""

    def __init__(self, name, grid=None):
        self.cell = gdstk.Cell(name)
        self.grid = grid

    def snap(self, value):
        return snap(value, self.grid) if self.grid else value

    def rect(self, x0, y0, x1, y1, layer, datatype=0):
        snap = self.snap
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer, datatype=datatype))

    def place(self, device, x, y, rotation=0, x_reflection=False):
        self.cell.add(gdstk.Reference(device, (self.snap(x), self.snap(y)), rotation=rotation,
                                      x_reflection=x_reflection))

    def cut(self, x, y, layer, size=VIA_SIZE):
        """One square cut (or contact) centred on a point."""
        x, y = self.snap(x), self.snap(y)
        self.rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2, layer)

    def cuts(self, x0, y0, x1, y1, layer, size=VIA_SIZE, space=VIA_SPACE, margin=VIA_MARGIN, most=None):
        """As many cuts on layer as fit in the box; a box with room for none is an error."""
        found = via_array(x0, x1, y0, y1, size, space, margin, most)
        if not found:
            raise SystemExit(f"no cut of layer {layer} fits in ({x0}, {y0}) to ({x1}, {y1})")
        for x, y in found:
            self.cut(x, y, layer, size)
        return found

    def contacts(self, x0, y0, x1, y1):
        return self.cuts(x0, y0, x1, y1, CONT, CONT_SIZE, 0.18, 0.07)

    def stack(self, x0, y0, x1, y1, low, high, ends=True):
        """Metal plates from low up to high over one box, with a via array at every step.

        Without ends, the plates of low and high are left to the caller."""
        layer = low
        if ends:
            self.rect(x0, y0, x1, y1, layer)
        while layer != high:
            cut = UP[layer]
            self.cuts(x0, y0, x1, y1, cut)
            layer = ABOVE[cut]
            if ends or layer != high:
                self.rect(x0, y0, x1, y1, layer)

    def strap(self, points, width, layer):
        """A Manhattan wire of one width through the points, with square ends."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise SystemExit(f"strap from ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
            self.rect(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half, layer)

    def tap(self, x0, y0, x1, y1, well=False, metal=None, contacts=None):
        """A substrate tie (p+), or an n+ well tie where well is True, with Metal1 over it.

        Metal1 covers the active unless metal gives its own box, and contacts, where given,
        are the centres of the contacts instead of the array that fits."""
        self.rect(x0, y0, x1, y1, ACTIV)
        if not well:
            self.rect(x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1, PSD)
        self.rect(*(metal or (x0, y0, x1, y1)), METAL1)
        if contacts is None:
            self.contacts(x0, y0, x1, y1)
        for x, y in contacts or []:
            self.cut(x, y, CONT, CONT_SIZE)

    def label(self, net, x0, y0, x1, y1, layer):
        """A port on metal that is drawn already: its pin shape and its label, in the top cell."""
        self.rect(x0, y0, x1, y1, layer, PIN)
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=TEXT))

    def pin(self, net, x0, y0, x1, y1, layer):
        """A port with its own metal."""
        self.rect(x0, y0, x1, y1, layer)
        self.label(net, x0, y0, x1, y1, layer)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(self.cell.name, unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        library.write_gds(str(path))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        print(f"{self.cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
        return (x1 - x0) * (y1 - y0)


def strap_ohm(layer, length, width):
    """Resistance of a straight strap from its sheet resistance and squares."""
    return SHEET[layer] * length / width


def cuts_ohm(via, count):
    return VIA[via] / max(count, 1)
