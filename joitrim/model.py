"""Error-and-noise model of the Joitrim sink.

Full scale is 63 triode units held at X, where X is a ladder tap of V_T less the loop's
error, and V_T is I_0 shared between the replica unit and the ladder. The parameters come
from block simulations at one corner (tb/model.py) and are kept in a JSON file."""

import json
import math
import random
from dataclasses import dataclass
from pathlib import Path

BITS = 6
UNITS = 2**BITS - 1
TAPS = 2**BITS
KELVIN = 273.15


class ParameterError(ValueError):
    """A parameter file that cannot give a model."""


@dataclass
class Triode:
    """Drain current of one unit in deep triode.

    I = K Vov / (1 + theta Vov) * Vds (1 - Vds/V_a - (Vds/V_b)^2), Vov = Vgs - Vth, with
    K ~ T^m and Vth + kappa (T - T_fit). The Vds terms stand for the channel's own
    debiasing and for mobility lost to the lateral field. Past the peak of the Vds
    polynomial the current is held, as in saturation."""

    k: float
    vth: float
    theta: float
    v_a: float
    v_b: float
    temp: float
    k_exponent: float = -1.5
    vth_coefficient: float = 0.0

    def peak(self):
        a, b = 1 / self.v_a, 1 / self.v_b**2
        return (-2 * a + math.sqrt(4 * a * a + 12 * b)) / (6 * b)

    def current(self, vgs, vds, temp=None):
        if vds < 0:
            return -self.current(vgs - vds, -vds, temp)
        temp = self.temp if temp is None else temp
        k = self.k * ((temp + KELVIN) / (self.temp + KELVIN)) ** self.k_exponent
        vth = self.vth + self.vth_coefficient * (temp - self.temp)
        overdrive = vgs - vth
        if overdrive <= 0:
            return 0.0
        vds = min(vds, self.peak())
        return k * overdrive / (1 + self.theta * overdrive) * vds * (1 - vds / self.v_a - (vds / self.v_b) ** 2)


@dataclass
class Wiring:
    """Drawn strap resistances of the array, per bit, in ohm."""

    drain: list
    source: list
    replica_source: float
    ground: float


@dataclass
class Draw:
    """One mismatch sample: relative errors of each part of the reference and DAC path."""

    units: list          # 63 factors, 1 + error, ordered bit 0 first
    replica: float
    mirror: float
    segments: list       # 63 ladder segments, tap 0 to tap 63
    bottom: float
    comparator: float    # offset in V, added to the systematic one

    @classmethod
    def nominal(cls):
        return cls([1.0] * UNITS, 1.0, 1.0, [1.0] * (TAPS - 1), 1.0, 0.0)


class Model:
    """The sink at one corner."""

    def __init__(self, params):
        try:
            self.vdd = float(params["vdd"])
            self.vddh = float(params["vddh"])
            self.temp = float(params["temp"])
            self.unit = Triode(**params["unit"])
            self.leakage = float(params["leakage"])
            self.i0 = float(params["i0"])
            self.ladder_r = float(params["ladder_r"])
            self.fractions = [float(value) for value in params["tap_fractions"]]
            self.loop_offset = float(params["loop"]["offset"])
            self.loop_slope = float(params["loop"]["slope"])
            self.loop_vref = float(params["loop"]["vref"])
            self.limiter = float(params["limiter"])
            self.wiring = Wiring(**params["wiring"])
            self.comparator_offset = float(params["comparator_offset"])
            self.r_cal = float(params["r_cal"])
            self.v_cal = float(params["v_cal"])
            self.sigma = {name: float(params["sigma"][name])
                          for name in ("unit", "mirror", "segment", "bottom", "comparator")}
        except (KeyError, TypeError, ValueError) as error:
            raise ParameterError(f"parameter {error} missing or unreadable") from None
        self._check()

    def _check(self):
        if len(self.fractions) != TAPS:
            raise ParameterError(f"{len(self.fractions)} tap fractions, expected {TAPS}")
        if any(b <= a for a, b in zip(self.fractions, self.fractions[1:])):
            raise ParameterError("tap fractions do not rise")
        if abs(self.fractions[-1] - 1) > 1e-9:
            raise ParameterError("tap 63 is not node T")
        if len(self.wiring.drain) != BITS or len(self.wiring.source) != BITS:
            raise ParameterError("wiring needs one drain and one source strap a bit")
        for name in ("vdd", "vddh", "i0", "ladder_r", "r_cal", "v_cal"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ParameterError(f"{name} = {value} is not a positive number")
        if not (self.unit.k > 0 and self.unit.v_a > 0 and self.unit.v_b > 0):
            raise ParameterError("unit law has a non-positive term")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: missing")
        try:
            params = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: {error}") from None
        if not isinstance(params, dict):
            raise ParameterError(f"{path}: not a table of parameters")
        return cls(params)

    # reference path

    def fractions_of(self, draw):
        """Tap fractions of V_T with the draw's segment and bottom errors."""
        nominal = self.fractions
        pieces = [nominal[0] * draw.bottom]
        pieces += [(nominal[k + 1] - nominal[k]) * draw.segments[k] for k in range(TAPS - 1)]
        total = sum(pieces)
        fractions, below = [], 0.0
        for piece in pieces:
            below += piece
            fractions.append(below / total)
        return fractions

    def replica_current(self, v_t, draw, array_current):
        """Replica current with V_T on its drain; its source strap and the shared return lift its source."""
        current = 0.0
        for _ in range(4):
            v_source = current * self.wiring.replica_source + (current + array_current) * self.wiring.ground
            current = draw.replica * self.unit.current(self.vdd - v_source, v_t - v_source)
        return current

    def node_t(self, draw, array_current=0.0):
        """V_T where I_0 equals the replica's current plus the ladder's."""
        i0 = self.i0 * draw.mirror
        low, high = 0.0, min(i0 * self.ladder_r, self.unit.peak(), self.vddh)
        for _ in range(40):
            v_t = (low + high) / 2
            if self.replica_current(v_t, draw, array_current) + v_t / self.ladder_r > i0:
                high = v_t
            else:
                low = v_t
        return (low + high) / 2

    def x_of(self, vref):
        """Sense point held by the loop: Vref plus the offset and finite-gain error that the loop block showed."""
        return vref + self.loop_offset + self.loop_slope * (vref - self.loop_vref)

    # DAC

    def array_current(self, x, code, draw):
        """Current into the array with the sense point at x, through the drawn straps."""
        factors, start = [], 0
        for bit in range(BITS):
            count = 2**bit
            factors.append(sum(draw.units[start:start + count]))
            start += count
        currents = [0.0] * BITS
        for _ in range(6):
            v_star = sum(currents) * self.wiring.ground
            for bit in range(BITS):
                v_source = v_star + currents[bit] * self.wiring.source[bit]
                v_drain = x - currents[bit] * self.wiring.drain[bit]
                if code >> bit & 1:
                    currents[bit] = factors[bit] * self.unit.current(self.vdd - v_source, v_drain - v_source)
                else:
                    currents[bit] = (2**bit) * self.leakage
        return sum(currents)

    def full_scale(self, trim, draw=None, code=UNITS):
        """Current sunk from out at a trim and code.

        The cascode's gate limiter feeds its small bias into X, so out carries that much
        less than the array."""
        draw = draw or Draw.nominal()
        v_t = self.node_t(draw, self.v_cal / self.r_cal)
        current = self.array_current(self.x_of(self.fractions_of(draw)[trim] * v_t), code, draw)
        return current - self.limiter

    def target(self, draw=None):
        """Current at which the comparator flips on the calibration resistor.

        The offset is the trip point of sense less calref. A positive offset drops a bit at
        less drop on the resistor, so it lowers the target."""
        draw = draw or Draw.nominal()
        return (self.v_cal - self.comparator_offset - draw.comparator) / self.r_cal

    def calibrate(self, draw=None):
        """The SAR's trim: the largest whose full scale keeps sense at or above calref."""
        draw = draw or Draw.nominal()
        limit = self.target(draw)
        trim = 0
        for bit in reversed(range(BITS)):
            trial = trim | 1 << bit
            if self.full_scale(trial, draw) <= limit:
                trim = trial
        return trim

    def error_pct(self, trim, draw=None, nominal=1e-3):
        return (self.full_scale(trim, draw) / nominal - 1) * 100

    # mismatch

    def draw(self, rng):
        sigma = self.sigma
        return Draw(
            units=[1 + rng.gauss(0, sigma["unit"]) for _ in range(UNITS)],
            replica=1 + rng.gauss(0, sigma["unit"]),
            mirror=1 + rng.gauss(0, sigma["mirror"]),
            segments=[1 + rng.gauss(0, sigma["segment"]) for _ in range(TAPS - 1)],
            bottom=1 + rng.gauss(0, sigma["bottom"]),
            comparator=rng.gauss(0, sigma["comparator"]),
        )

    def yield_pct(self, draws=1000, bound_pct=2.0, seed=1):
        """Share of mismatch draws whose calibrated full-scale error is within the bound."""
        rng = random.Random(seed)
        good = 0
        errors = []
        for _ in range(draws):
            draw = self.draw(rng)
            error = self.error_pct(self.calibrate(draw), draw)
            errors.append(error)
            good += abs(error) <= bound_pct
        return 100.0 * good / draws, errors


def agreement_pct(model, trim, transistor_error_pct):
    """|model - transistors| on full-scale error, with the model at the transistors' trim."""
    return abs(model.error_pct(trim) - transistor_error_pct)
