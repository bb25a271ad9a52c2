"""Tap steps of the ladder bench, and the string and rows that the layout script draws."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from gen_trim_ladder import BOTTOM_SEGMENTS, RATIO, TAPS, segment_length_um  # noqa: E402

from joitrim.measure import MeasurementError  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("ladder_bench", "tb/ladder.py")
layout = load("trim_ladder_layout", "layout/trim_ladder.py")
LAW = (RATIO - 1) * 100


def geometric():
    return [0.124 * RATIO**k for k in range(TAPS)]


def test_geometric_law_known_answer():
    steps = bench.tap_steps(geometric())
    assert len(steps) == TAPS - 1
    assert min(steps) == pytest.approx(1.3541, abs=1e-4)
    assert max(steps) == pytest.approx(1.3541, abs=1e-4)


def test_bridged_segment_gives_zero_and_double_step():
    taps = geometric()
    taps[41] = taps[40]
    steps = bench.tap_steps(taps)
    assert min(steps) == pytest.approx(0, abs=1e-9)
    assert max(steps) == pytest.approx((RATIO**2 - 1) * 100, rel=1e-9)


def test_taps_in_falling_order_give_negative_steps():
    assert min(bench.tap_steps(list(reversed(geometric())))) == pytest.approx((1 / RATIO - 1) * 100, rel=1e-9)


@pytest.mark.parametrize("taps", [geometric()[:-1], geometric()[:1] + [0.0] + geometric()[2:]])
def test_wrong_count_or_dead_tap_fails(taps):
    with pytest.raises(MeasurementError):
        bench.tap_steps(taps)


def write(path, rows):
    path.write_text("".join(f" {time:.10e}  {value:.10e}\n" for time, value in rows))


def test_readings_in_order(tmp_path):
    taps = geometric()
    write(tmp_path / "ladder.txt", [(k, v) for k, v in enumerate(taps)])
    assert bench.read_taps(tmp_path / "ladder.txt") == pytest.approx(taps, rel=1e-9)


def test_reading_off_its_trim_fails(tmp_path):
    rows = [(k, v) for k, v in enumerate(geometric())]
    rows[10] = (rows[11][0], rows[10][1])
    write(tmp_path / "ladder.txt", rows)
    with pytest.raises(MeasurementError):
        bench.read_taps(tmp_path / "ladder.txt")


@pytest.mark.parametrize("text", [None, "", "0 nan\n", "0 0.12 0.3\n"])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, text):
    if text is not None:
        (tmp_path / "ladder.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1


def test_string_is_one_run_of_the_generator_segments():
    columns = layout.string_columns()
    assert [c["l"] for c in columns[1:-1]] == [round(segment_length_um(k), 3) for k in range(TAPS - 1)]
    assert columns[0]["bottom"] == columns[0]["top"] == columns[-1]["bottom"] == columns[-1]["top"] == "vss"
    straps = [s for s in layout.joints(columns) if s["row"] == "string"]
    # every tap but the two ends joins two neighbouring heads, alternately below and above
    assert sorted(s["net"] for s in straps) == sorted(f"tap{k}" for k in range(1, TAPS - 1))
    assert {s["side"] for s in straps if int(s["net"][3:]) % 2} == {"top"}
    assert {s["side"] for s in straps if not int(s["net"][3:]) % 2} == {"bottom"}


def test_bottom_rows_are_one_chain_from_vss_to_tap0():
    rows = layout.bottom_rows(4.0)
    segments = [r for r in rows if r["bottom"] != r["top"]]
    assert len(segments) == BOTTOM_SEGMENTS
    upper = [r for r in segments if r["row"] == "upper"]
    lower = [r for r in segments if r["row"] == "lower"]
    assert len(upper) == len(lower) == BOTTOM_SEGMENTS // 2
    assert sum(r["x"] for r in upper) / len(upper) == pytest.approx(layout.CENTRE_X - 0.5, abs=1e-6)

    # every node but the ends is on exactly two segments, so the walk has one way on
    node, count = "vss", 0
    while node != "tap0":
        (step,) = [r for r in segments if node in (r["bottom"], r["top"])]
        node = step["top"] if step["bottom"] == node else step["bottom"]
        segments.remove(step)
        count += 1
    assert count == BOTTOM_SEGMENTS
    assert len(layout.joints(rows)) == 2 * (BOTTOM_SEGMENTS // 2 - 1)
