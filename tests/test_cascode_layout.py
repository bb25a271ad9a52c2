"""Resistance of the cascode's drawn 1 mA path, as its layout script computes it."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cascode_layout", ROOT / "layout/cascode.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def test_single_resistor():
    assert layout.series_resistance([("a", "b", 2.0)], [("a", 1)], [("b", 1)]) == pytest.approx(2.0)


def test_two_equal_paths():
    edges = [("a", "b", 2.0), ("a", "c", 2.0)]
    assert layout.series_resistance(edges, [("a", 1)], [("b", 1), ("c", 1)]) == pytest.approx(1.0)


def test_distributed_strap():
    # pin -1 ohm- a -2 ohm- b with half the current leaving at each: drops 1 and 2, mean 1.5
    edges = [("pin", "a", 1.0), ("a", "b", 2.0)]
    assert layout.series_resistance(edges, [("pin", 1)], [("a", 1), ("b", 1)]) == pytest.approx(1.5)
    assert layout.series_resistance(edges, [("a", 1), ("b", 1)], [("pin", 1)]) == pytest.approx(1.5)


def test_weights_share_the_current():
    # a quarter leaves at a and three quarters at b: drops 1 and 2.5
    edges = [("pin", "a", 1.0), ("a", "b", 2.0)]
    assert layout.series_resistance(edges, [("pin", 1)], [("a", 1), ("b", 3)]) == pytest.approx(2.125)


def strips(count):
    """A device with one contact and one via on each strip, 10 um of Metal2 below its pin."""
    x = [0.15 + 0.83 * k for k in range(count)]
    return {
        "stack": {"contacts": [(c - 0.08, 4.92, c + 0.08, 5.08) for c in x]},
        "cascode_y": 0.0,
        "guard_y": 20.0,
        "strip_x": x,
        "via_rows": {("guard", k): [25.0] for k in range(count)},
        "left": 0.0,
        "right": 10.0,
    }


def test_one_drain_strip():
    geometry = strips(3)
    edges, taps, width = layout.device_side(geometry, "guard", 1, "out")
    edges += layout.strap_chain("out", [25.0, 35.0], width)
    expected = layout.VIA["Cont"] + layout.VIA["Via1"] + layout.SHEET["Metal2"] * 10.0 / 10.0
    assert layout.series_resistance(edges, [(("out", 35.0), 1)], taps) == pytest.approx(expected)


def test_end_strips_share_the_source():
    geometry = strips(3)
    edges, taps, width = layout.device_side(geometry, "guard", 0, "mid")
    edges += layout.strap_chain("mid", [25.0, 35.0], width)
    branch = layout.VIA["Cont"] + layout.VIA["Via1"]
    expected = branch / 2 + layout.SHEET["Metal2"] * 10.0 / 10.0
    assert layout.series_resistance(edges, taps, [(("mid", 35.0), 1)]) == pytest.approx(expected)


def test_strip_without_vias_fails():
    geometry = strips(3)
    geometry["via_rows"][("guard", 1)] = []
    with pytest.raises(ValueError):
        layout.device_side(geometry, "guard", 1, "out")


def test_node_off_the_network_fails():
    with pytest.raises(ValueError):
        layout.series_resistance([("a", "b", 1.0)], [("a", 1)], [("c", 1)])


def test_island_fails():
    with pytest.raises(ValueError):
        layout.series_resistance([("a", "b", 1.0), ("c", "d", 1.0)], [("a", 1)], [("d", 1)])


@pytest.mark.parametrize("resistance", [0.0, -1.0, float("nan"), float("inf")])
def test_bad_segment_fails(resistance):
    with pytest.raises(ValueError):
        layout.series_resistance([("a", "b", resistance)], [("a", 1)], [("b", 1)])


def test_no_current_fails():
    with pytest.raises(ValueError):
        layout.series_resistance([("a", "b", 1.0)], [], [("b", 1)])
    with pytest.raises(ValueError):
        layout.series_resistance([("a", "b", 1.0)], [("a", 0)], [("b", 1)])
