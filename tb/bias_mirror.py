#!/usr/bin/env python3
"""I_0 mirror error of the bias generator from the operating point that tb/bias_mirror.sp wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from joitrim.measure import MeasurementError, parse_row  # noqa: E402

CELL = "bias_gen"
INSTANCE = "xdut"
R1_TOP = "na"

# Below a fifth of the design's 25 uA the core is not running, and a ratio of two leakage
# currents would say nothing about the mirror.
MIN_REFERENCE = 5e-6

# A run without a reading prints this error, outside any limit, so that its row fails.
FAILED_PCT = 100.0


def read_raw(path):
    """Every vector of a one-point ASCII rawfile, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError(f"{path}: not an ASCII rawfile") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if len(names) != count or len(numbers) != count:
        raise MeasurementError(f"{path}: {count} variables, {len(names)} names and {len(numbers)} values")
    return {name.lower(): value for name, value in zip(names, parse_row(path, "Values", numbers, count))}


def resistor_ends(netlist, cell, net):
    """(instance, terminal) of every rppd in the subcircuit with one end on net."""
    lines = []
    for line in netlist.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, ends = False, []
    for line in lines:
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            if nodes and nodes[-1] == "rppd" and len(nodes) == 4 and nodes[0] != nodes[1]:
                ends += [(words[0], k + 1) for k in (0, 1) if nodes[k] == net]
    if not ends:
        raise MeasurementError(f"no rppd of {cell} has an end on {net}")
    return ends


def reference_current(values, ends, instance=INSTANCE):
    """Current from the net into the resistors, through their end resistances."""
    total = 0.0
    for device, terminal in ends:
        name = f"v(n.{instance}.{device}.nr1#flow(b_re{terminal}))"
        if name not in values:
            raise MeasurementError(f"no {name} in the operating point")
        total += values[name]
    return total


def mirror_error(output, reference):
    """Output over reference, less 1, in %."""
    if not reference >= MIN_REFERENCE:
        raise MeasurementError(f"reference current {reference:.4g} A: the core is not running")
    return (output / reference - 1) * 100


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = read_raw(folder / "bias_mirror.raw")
        netlist = folder / "cells.spice"
        if not netlist.is_file():
            raise MeasurementError(f"{netlist}: missing")
        reference = reference_current(values, resistor_ends(netlist.read_text(), CELL, R1_TOP))
        if "i(vt)" not in values:
            raise MeasurementError("no i(vt) in the operating point")
        output = values["i(vt)"]
        error = mirror_error(output, reference)
    except MeasurementError as failure:
        print(f"bias_mirror: {failure}", file=sys.stderr)
        print(f"error_pct = {FAILED_PCT:g}")
        return 1
    print(f"i0_ua = {output * 1e6:.5f}")
    print(f"iref_ua = {reference * 1e6:.5f}")
    print(f"error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
