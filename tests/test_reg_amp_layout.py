"""Finger wiring and common centroids of the regulation amplifier's layout script."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("reg_amp_layout", ROOT / "layout/reg_amp.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def test_pair_strips():
    nets = layout.strips(layout.PAIR)
    assert len(nets) == 21
    assert nets[0] == nets[-1] == "fold_left"
    assert nets[1::2] == ["tail"] * 10
    assert nets[2:6:2] == ["fold_right", "fold_left"]


def test_sink_dummies_sit_on_the_rail():
    nets = layout.strips(layout.SINKS[0])
    assert nets[:2] == ["vss", "vss"] and nets[-2:] == ["vss", "vss"]
    assert layout.gates(layout.SINKS[0])[0] == "vss"


def test_drain_shared_by_two_devices_fails():
    island = ("p", 10.0, 3.0, layout.pattern("abab", a="xpml", b="xpmr"), "d")
    with pytest.raises(ValueError):
        layout.strips(island)


def test_dummy_beside_a_drain_fails():
    with pytest.raises(ValueError):
        layout.strips(("p", 10.0, 3.0, layout.pattern("dabba", a="xpml", b="xpmr"), "d"))


def test_mixed_sources_fail():
    with pytest.raises(ValueError):
        layout.strips(("p", 10.0, 3.0, ["xpinp", "xpml"], "d"))


def test_finger_counts_match_the_netlist():
    assert layout.fingers(layout.ROWS) == layout.netlist_fingers(ROOT / "ip/reg_amp.spice")


def test_matched_pairs_share_a_centroid():
    centres = layout.finger_centres(layout.plan())
    for a, b in layout.MATCHED:
        assert layout.centroid(centres[a]) == pytest.approx(layout.centroid(centres[b]), abs=1e-6)
    # the reference sits on the sinks' centroid in y
    assert layout.centroid(centres["xnsink"])[1] == pytest.approx(layout.centroid(centres["xnsl"])[1])


def test_centroid():
    assert layout.centroid([(0.0, 0.0), (2.0, 4.0)]) == (1.0, 2.0)
