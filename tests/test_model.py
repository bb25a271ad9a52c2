import copy
import json
import math
from pathlib import Path

import pytest

from joitrim.model import UNITS, Draw, Model, ParameterError, Triode, agreement_pct

CASE = Path(__file__).parent / "cases" / "model_params.json"


def params():
    return json.loads(CASE.read_text())


def ideal(p):
    """No straps, no loop error, no leakage and no limiter bias."""
    p = copy.deepcopy(p)
    p["wiring"] = {"drain": [0.0] * 6, "source": [0.0] * 6, "replica_source": 0.0, "ground": 0.0}
    p["loop"] = {"offset": 0.0, "slope": 0.0, "vref": 0.2}
    p["leakage"] = 0.0
    p["limiter"] = 0.0
    return p


def test_triode_known_answer():
    law = Triode(k=1e-4, vth=0.4, theta=0.5, v_a=2.0, v_b=4.0, temp=27.0)
    # 1e-4 * 0.8 / 1.4 * 0.2 * (1 - 0.1 - 0.0025)
    assert law.current(1.2, 0.2) == pytest.approx(1.0257142857e-5, rel=1e-9)
    assert law.current(1.2, -0.2) < 0
    assert law.current(0.3, 0.2) == 0.0


def test_triode_warmer_unit_sinks_less_above_its_zero_tc_point():
    law = Triode(k=1e-4, vth=0.4, theta=0.5, v_a=2.0, v_b=4.0, temp=27.0,
                 k_exponent=-1.5, vth_coefficient=-1e-3)
    assert law.current(1.2, 0.2, temp=85.0) < law.current(1.2, 0.2) < law.current(1.2, 0.2, temp=0.0)


def test_ideal_array_sinks_exactly_63_units():
    model = Model(ideal(params()))
    draw = Draw.nominal()
    trim = 33
    x = model.fractions[trim] * model.node_t(draw, model.v_cal / model.r_cal)
    unit = model.unit.current(model.vdd, x)
    assert model.full_scale(trim) == pytest.approx(UNITS * unit, rel=1e-12)
    assert model.full_scale(trim, code=1) == pytest.approx(unit, rel=1e-12)
    assert model.full_scale(trim, code=32) == pytest.approx(32 * unit, rel=1e-12)


def test_doubled_replica_halves_node_t():
    p = ideal(params())
    p["ladder_r"] = 1e15
    p["unit"]["v_a"] = p["unit"]["v_b"] = 1e9
    model = Model(p)
    single = model.node_t(Draw.nominal())
    doubled = Draw.nominal()
    doubled.replica = 2.0
    assert model.node_t(doubled) == pytest.approx(single / 2, rel=1e-6)


def test_offset_of_one_tap_moves_trim_by_one():
    p = params()
    model = Model(p)
    trim = model.calibrate()
    low, high = model.full_scale(trim), model.full_scale(trim + 1)
    # target halfway between the two taps, then one tap's worth of offset either way
    p["v_cal"] = math.sqrt(low * high) * p["r_cal"] + p["comparator_offset"]
    tap = (high - low) * p["r_cal"]
    centred = Model(p)
    assert centred.calibrate() == trim
    for offset, moved in ((tap, trim - 1), (-tap, trim + 1)):
        shifted = copy.deepcopy(p)
        shifted["comparator_offset"] = p["comparator_offset"] + offset
        assert Model(shifted).calibrate() == moved


def boundary_pair(shift=1.002):
    """A model and a 'transistor' stand-in 0.2% apart, with the target between them at a tap."""
    p = params()
    model = Model(p)
    trim = model.calibrate()
    truth = copy.deepcopy(p)
    truth["i0"] *= shift
    transistors = Model(truth)
    edge = math.sqrt(model.full_scale(trim + 1) * transistors.full_scale(trim + 1))
    p["v_cal"] = truth["v_cal"] = edge * p["r_cal"] + p["comparator_offset"]
    return Model(p), Model(truth)


def test_either_side_of_a_tap_boundary():
    model, transistors = boundary_pair()
    model_trim, transistor_trim = model.calibrate(), transistors.calibrate()
    assert abs(model_trim - transistor_trim) == 1
    own_trims = abs(model.error_pct(model_trim) - transistors.error_pct(transistor_trim))
    at_their_trim = agreement_pct(model, transistor_trim, transistors.error_pct(transistor_trim))
    assert own_trims > 0.5
    assert at_their_trim < 0.3


def test_calref_shift_moves_agreement_little():
    model, transistors = boundary_pair()
    figures = []
    for shift in (-4e-3, 0.0, 4e-3):
        truth = copy.deepcopy(transistors)
        truth.v_cal += shift
        trim = truth.calibrate()
        figures.append(agreement_pct(model, trim, truth.error_pct(trim)))
    assert max(figures) - min(figures) <= 0.2


def test_yield_known_ends():
    p = params()
    for name in p["sigma"]:
        p["sigma"][name] = 0.0
    share, errors = Model(p).yield_pct(draws=20)
    assert share == 100.0
    assert max(errors) == pytest.approx(min(errors))
    # calibration trims out the reference path, but not the comparator's offset
    p["sigma"]["mirror"] = 0.05
    assert Model(p).yield_pct(draws=50)[0] == 100.0
    p["sigma"]["comparator"] = 0.1
    assert Model(p).yield_pct(draws=50)[0] < 50


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        Model.load(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text(CASE.read_text()[:200])
    with pytest.raises(ParameterError):
        Model.load(path)


@pytest.mark.parametrize("change", [
    lambda p: p.pop("i0"),
    lambda p: p["sigma"].pop("unit"),
    lambda p: p.update(ladder_r="many"),
    lambda p: p.update(i0=-2e-5),
    lambda p: p["tap_fractions"].pop(),
    lambda p: p["tap_fractions"].reverse(),
    lambda p: p["wiring"]["drain"].pop(),
])
def test_broken_parameters_fail(change):
    p = params()
    change(p)
    with pytest.raises(ParameterError):
        Model(p)
