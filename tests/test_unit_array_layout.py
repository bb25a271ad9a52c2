"""Strap resistance and track order of the unit array's layout script."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("unit_array_layout", ROOT / "layout/unit_array.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def test_single_segment():
    assert layout.lumped_resistance([("pin", "a", 2.0)], ["a"], "pin") == pytest.approx(2.0)


def test_units_sharing_a_node_see_the_whole_segment():
    assert layout.lumped_resistance([("pin", "a", 2.0)], ["a", "a"], "pin") == pytest.approx(2.0)


def test_distributed_strap():
    # pin -1 ohm- a -2 ohm- b, one unit at a and one at b: drops 2 and 4, mean 3, over 2 units
    edges = [("pin", "a", 1.0), ("a", "b", 2.0)]
    assert layout.lumped_resistance(edges, ["a", "b"], "pin") == pytest.approx(1.5)
    assert layout.lumped_resistance(list(reversed(edges)), ["b", "a"], "pin") == pytest.approx(1.5)


def test_tap_off_the_strap_fails():
    with pytest.raises(ValueError):
        layout.lumped_resistance([("pin", "a", 1.0)], ["b"], "pin")


def test_island_fails():
    with pytest.raises(ValueError):
        layout.lumped_resistance([("pin", "a", 1.0), ("b", "c", 1.0)], ["c"], "pin")


@pytest.mark.parametrize("resistance", [0.0, -1.0, float("nan")])
def test_bad_segment_fails(resistance):
    with pytest.raises(ValueError):
        layout.lumped_resistance([("pin", "a", resistance)], ["a"], "pin")


def test_no_taps_fails():
    with pytest.raises(ValueError):
        layout.lumped_resistance([("pin", "a", 1.0)], [], "pin")


def test_track_order_keeps_fingers_apart():
    lower = [2, 5, "dummy", 4]
    upper = [3, 4, 1, 4]
    order = layout.channel_order(lower, upper)
    assert sorted(order, key=str) == [1, 2, 3, 4, 5]
    assert order.index(2) < order.index(3)
    assert order.index(5) < order.index(4)
    swapped = layout.channel_order(upper, lower)
    assert swapped.index(3) < swapped.index(2)
    assert swapped.index(4) < swapped.index(5)


def test_crossed_fingers_fail():
    with pytest.raises(SystemExit):
        layout.channel_order([4, 5], [5, 4])


def test_via_array():
    assert len(layout.via_array(0.0, 0.5, 0.0, 0.3)) == 1
    assert len(layout.via_array(0.0, 1.0, 0.0, 1.0)) == 4
    assert layout.via_array(0.0, 0.2, 0.0, 1.0) == []
