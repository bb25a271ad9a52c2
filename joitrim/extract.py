"""Model parameters from block simulations: fits, spreads and the drawn wiring."""

import math
import re
import statistics
from pathlib import Path

from joitrim.measure import MeasurementError, parse_row


def read_named(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if fields == names:
            continue
        for name, value in zip(names, parse_row(path, number, fields, len(names))):
            columns[name].append(value)
    return columns


def _solve(rows, targets):
    """Least squares by the normal equations (small, well-scaled systems only)."""
    size = len(rows[0])
    matrix = [[sum(r[i] * r[j] for r in rows) for j in range(size)] for i in range(size)]
    vector = [sum(r[i] * t for r, t in zip(rows, targets)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise MeasurementError("singular fit")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
                vector[row] -= factor * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


def conductance_curve(vds, current, top=None, signs=True):
    """g0, 1/V_a and 1/V_b^2 of I/Vds = g0 (1 - Vds/V_a - Vds^2/V_b^2), for Vds up to `top`."""
    points = [(v, i) for v, i in zip(vds, current) if v > 0 and (top is None or v <= top)]
    if len(points) < 5:
        raise MeasurementError("too few points for the triode fit")
    g0, a, b = _solve([[1.0, -v, -v * v] for v, _ in points], [i / v for v, i in points])
    if g0 <= 0 or (signs and (a <= 0 or b <= 0)):
        raise MeasurementError(f"triode fit has a non-positive term: g0={g0:.3g} a={a:.3g} b={b:.3g}")
    return g0, a / g0, b / g0


def triode_law(curves, vdd, temp):
    """Unit law at one temperature from {vgs: (vds list, current list)}.

    K, Vth and theta come from the zero-Vds conductance against Vgs, where
    1/g0 = (1/K)(1/Vov) + theta/K is a line once Vth is chosen, and Vth is the one whose
    line fits best. V_a and V_b come from the curve at vdd, where the units' gates sit."""
    if len(curves) < 3:
        raise MeasurementError("need curves at three gate voltages at least")
    # near Vds = 0 only, so that the low gates' curves stay in triode
    fits = {vgs: conductance_curve(*curve, top=0.3, signs=False) for vgs, curve in curves.items()}
    gates = sorted(fits)
    best = None
    for step in range(1, 1000):
        vth = gates[0] - step * 1e-3
        inverse_k, theta_over_k = _solve([[1 / (vgs - vth), 1.0] for vgs in gates],
                                         [1 / fits[vgs][0] for vgs in gates])
        if inverse_k <= 0:
            continue
        k, theta = 1 / inverse_k, theta_over_k / inverse_k
        worst = max(abs(k * (vgs - vth) / (1 + theta * (vgs - vth)) / fits[vgs][0] - 1) for vgs in gates)
        if best is None or worst < best[0]:
            best = (worst, k, vth, theta)
    if best is None:
        raise MeasurementError("no threshold fits the conductance")
    _, k, vth, theta = best
    nearest = min(fits, key=lambda vgs: abs(vgs - vdd))
    _, a, b = conductance_curve(*curves[nearest])
    return {"k": k, "vth": vth, "theta": theta, "v_a": 1 / a, "v_b": 1 / math.sqrt(b), "temp": temp}


def temperature_terms(law, hotter):
    """Exponent of K and slope of Vth between two fits of the law."""
    t1, t2 = law["temp"] + 273.15, hotter["temp"] + 273.15
    if t2 == t1:
        raise MeasurementError("both fits at one temperature")
    return {
        "k_exponent": math.log(hotter["k"] / law["k"]) / math.log(t2 / t1),
        "vth_coefficient": (hotter["vth"] - law["vth"]) / (t2 - t1),
    }


def linear(xs, ys):
    """Slope and intercept of a straight line through the points."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasurementError("need two points at least")
    slope, intercept = _solve([[x, 1.0] for x in xs], list(ys))
    return slope, intercept


def relative_sigma(values):
    """Standard deviation over the mean of equal devices' figures."""
    if len(values) < 10:
        raise MeasurementError(f"{len(values)} samples are too few for a spread")
    mean = statistics.fmean(values)
    if mean == 0:
        raise MeasurementError("mean is zero")
    return statistics.stdev(values) / abs(mean)


def sigma(values):
    if len(values) < 10:
        raise MeasurementError(f"{len(values)} samples are too few for a spread")
    return statistics.stdev(values)


_RESISTOR = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+Rparasitic\s+r=([0-9.eE+-]+)", re.IGNORECASE)


def array_wiring(path):
    """Drain, source, replica-source and return straps from the generated wiring include."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        match = _RESISTOR.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(4))
    try:
        return {
            "drain": [values[f"xwd{bit}"] for bit in range(6)],
            "source": [values[f"xws{bit}"] for bit in range(6)],
            "replica_source": values["xwsr"],
            "ground": values["xwgnd"],
        }
    except KeyError as error:
        raise MeasurementError(f"{path}: strap {error} not found") from None


def device(path, name):
    """Model and parameters of one instance line of a schematic, with its comment cut off."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].lower() == name.lower():
            for index, field in enumerate(fields):
                if field.startswith("sg13_") or field in ("rppd", "rsil", "rhigh"):
                    return field, " ".join(fields[index + 1:])
            raise MeasurementError(f"{path}: {name} has no device model")
    raise MeasurementError(f"{path}: no instance {name}")


def nodesets(columns):
    """.nodeset lines for the nodes inside subcircuits of an operating point from read_named.

    Top-level nodes are left out, because many are held by sources, where KLU has no
    diagonal element for a nodeset, and internal device nodes (#) and branch currents are
    not nodes."""
    lines = []
    for name, values in columns.items():
        if "." not in name or "#" in name or "(" in name or "branch" in name:
            continue
        if len(values) != 1:
            raise MeasurementError(f"{name}: {len(values)} values for one operating point")
        lines.append(f".nodeset v({name})={values[0]:.10g}")
    if not lines:
        raise MeasurementError("no subcircuit node in the operating point")
    return lines
