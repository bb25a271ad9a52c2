import math
from pathlib import Path

import pytest

from joitrim import extract
from joitrim.measure import MeasurementError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def triode(k, vth, theta, v_a, v_b, vgs, vds):
    overdrive = vgs - vth
    return k * overdrive / (1 + theta * overdrive) * vds * (1 - vds / v_a - (vds / v_b) ** 2)


def curves(k=2e-4, vth=0.39, theta=1.0, v_a=2.27, v_b=2.56, gates=(0.9, 1.05, 1.18, 1.2, 1.22)):
    steps = [0.01 * n for n in range(1, 71)]
    return {vgs: (steps, [triode(k, vth, theta, v_a, v_b, vgs, v) for v in steps]) for vgs in gates}


def test_read_named(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" v-sweep  v(g)  i(vd)\n 0.1 1.2 -2e-6\n v-sweep  v(g)  i(vd)\n 0.2 1.2 -4e-6\n")
    columns = extract.read_named(path)
    assert columns["i(vd)"] == [-2e-6, -4e-6]
    assert columns["v(g)"] == [1.2, 1.2]


@pytest.mark.parametrize("text", ["", " a b\n 1\n", " a b\n 1 x\n", " a b\n 1 nan\n"])
def test_read_named_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        extract.read_named(path)


def test_read_named_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        extract.read_named(tmp_path / "none.txt")


def test_conductance_curve_known_answer():
    steps, current = curves()[1.2]
    g0, a, b = extract.conductance_curve(steps, current)
    assert g0 == pytest.approx(2e-4 * 0.81 / 1.81, rel=1e-9)
    assert 1 / a == pytest.approx(2.27, rel=1e-9)
    assert 1 / math.sqrt(b) == pytest.approx(2.56, rel=1e-9)


def test_conductance_curve_refuses_a_sign_swap():
    steps, current = curves()[1.2]
    with pytest.raises(MeasurementError, match="non-positive"):
        extract.conductance_curve(steps, [-i for i in current])


def test_triode_law_known_answer():
    law = extract.triode_law(curves(), 1.2, 27.0)
    assert law["vth"] == pytest.approx(0.39, abs=1.5e-3)
    assert law["k"] == pytest.approx(2e-4, rel=0.02)
    assert law["theta"] == pytest.approx(1.0, rel=0.05)
    assert law["v_a"] == pytest.approx(2.27, rel=1e-9)
    overdrive = 1.2 - law["vth"]
    g0 = law["k"] * overdrive / (1 + law["theta"] * overdrive)
    assert g0 == pytest.approx(2e-4 * 0.81 / 1.81, rel=2e-4)


def test_triode_law_needs_three_gates():
    with pytest.raises(MeasurementError):
        extract.triode_law(dict(list(curves().items())[:2]), 1.2, 27.0)


def test_temperature_terms_known_answer():
    cold = {"k": 2e-4, "vth": 0.40, "temp": 27.0}
    warm = {"k": 2e-4 * (310.15 / 300.15) ** -1.5, "vth": 0.39, "temp": 37.0}
    terms = extract.temperature_terms(cold, warm)
    assert terms["k_exponent"] == pytest.approx(-1.5, rel=1e-9)
    assert terms["vth_coefficient"] == pytest.approx(-1e-3, rel=1e-9)
    assert extract.temperature_terms(warm, cold)["vth_coefficient"] == pytest.approx(-1e-3, rel=1e-9)


def test_linear_known_answer():
    slope, intercept = extract.linear([0.16, 0.2, 0.24], [1e-4 - 0.5 * 0.16, 1e-4 - 0.5 * 0.2, 1e-4 - 0.5 * 0.24])
    assert slope == pytest.approx(-0.5)
    assert intercept == pytest.approx(1e-4)


def test_spreads():
    values = [1.0, 1.02] * 10
    assert extract.relative_sigma(values) == pytest.approx(0.01026 / 1.01, rel=1e-3)
    assert extract.sigma([0.0, 2e-3] * 10) == pytest.approx(1.026e-3, rel=1e-3)
    with pytest.raises(MeasurementError):
        extract.relative_sigma([1.0, 1.1, 0.9])


def test_array_wiring_reads_the_drawn_straps():
    wiring = extract.array_wiring(ROOT / "ip/unit_array_wiring.spice")
    assert len(wiring["drain"]) == len(wiring["source"]) == 6
    assert wiring["drain"][5] < wiring["drain"][0]
    assert wiring["ground"] > 0


def test_array_wiring_known_answer():
    wiring = extract.array_wiring(CASES / "wiring.spice")
    assert wiring["drain"] == [33.0, 17.0, 8.0, 4.0, 2.0, 1.0]
    assert wiring["source"][0] == 32.0
    assert wiring["replica_source"] == 36.0
    assert wiring["ground"] == 0.25


def test_array_wiring_missing_strap_fails(tmp_path):
    path = tmp_path / "wiring.spice"
    path.write_text("\n".join(line for line in (CASES / "wiring.spice").read_text().splitlines()
                              if not line.startswith("xwsr")))
    with pytest.raises(MeasurementError, match="xwsr"):
        extract.array_wiring(path)


def test_device_line():
    model, size = extract.device(CASES / "wiring.spice", "xunit")
    assert model == "sg13_lv_nmos"
    assert size == "w=1u l=3.8u"
    with pytest.raises(MeasurementError, match="no instance"):
        extract.device(CASES / "wiring.spice", "xnone")


def test_nodesets_keep_subcircuit_nodes(tmp_path):
    table = tmp_path / "op.txt"
    table.write_text("vddh xip.x xip.xamp.mirror xip.x1.m#dint vout#branch\n"
                     " 3.3 0.194 2.324 0.5 -1e-3\n")
    lines = extract.nodesets(extract.read_named(table))
    assert lines == [".nodeset v(xip.x)=0.194", ".nodeset v(xip.xamp.mirror)=2.324"]


def test_nodesets_refuse_a_sweep_or_no_node(tmp_path):
    table = tmp_path / "op.txt"
    table.write_text("v-sweep xip.x\n0 0.1\n1 0.2\n")
    with pytest.raises(MeasurementError):
        extract.nodesets(extract.read_named(table))
    table.write_text("vddh vout#branch\n3.3 -1e-3\n")
    with pytest.raises(MeasurementError):
        extract.nodesets(extract.read_named(table))
