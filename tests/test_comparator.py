import pytest

from joitrim.measure import MeasurementError, comparator, comparator_trip, read_columns


def search(trip, start, reach=0.024, steps=12):
    """Rows of a bisection as the bench runs it, around a known trip point."""
    low, high = -reach, reach
    rows = []
    for step in range(steps):
        trial = low if step == 0 else high if step == 1 else (low + high) / 2
        level = 1.0 if trial < trip else 0.0
        rows.append((start, trial, level))
        if step > 1:
            if level > 0.5:
                low = trial
            else:
                high = trial
    return rows


def decisions(trip_low, trip_high, rise=20e-9, fall=25e-9):
    return [(0.05, trip_low - 1e-3, 1.0, rise), (-0.05, trip_high + 1e-3, 0.0, fall)]


def test_trip_known_answer():
    trip = comparator_trip([(t, level) for _, t, level in search(-2.3e-3, 0.05)], 0.1e-3)
    assert trip == pytest.approx(-2.3e-3, abs=0.05e-3)


def test_swapped_polarity_is_refused():
    rows = [(t, 1 - level) for _, t, level in search(1e-3, 0.05)]
    with pytest.raises(MeasurementError, match="not 1 below"):
        comparator_trip(rows, 0.1e-3)


def test_trip_outside_the_search_is_refused():
    rows = [(t, level) for _, t, level in search(0.03, 0.05)]
    with pytest.raises(MeasurementError, match="bracket"):
        comparator_trip(rows, 0.1e-3)


def test_undecided_latch_is_refused():
    with pytest.raises(MeasurementError, match="undecided"):
        comparator_trip([(-1e-3, 1.0), (0.0, 0.5), (1e-3, 0.0)], 0.1e-3)


def test_coarse_bracket_is_refused():
    with pytest.raises(MeasurementError, match="within"):
        comparator_trip([(-1e-3, 1.0), (1e-3, 0.0)], 0.1e-3)


@pytest.mark.parametrize("trips", [(-1.7e-3, -4.1e-3), (-4.1e-3, -1.7e-3), (3.0e-3, -4.1e-3)])
def test_offset_is_the_trip_farther_from_zero(trips):
    trip_low, trip_high = trips
    trials = search(trip_low, 0.05) + search(trip_high, -0.05)
    figures = comparator(trials, decisions(trip_low, trip_high))
    assert figures["offset"] == pytest.approx(-4.1e-3, abs=0.05e-3)
    assert figures["hysteresis"] == pytest.approx(trip_low - trip_high, abs=0.1e-3)


@pytest.mark.parametrize("rise, fall", [(20e-9, 41e-9), (41e-9, 20e-9)])
def test_decision_is_the_slower_edge(rise, fall):
    trials = search(-2e-3, 0.05) + search(-2e-3, -0.05)
    figures = comparator(trials, decisions(-2e-3, -2e-3, rise, fall))
    assert figures["decision"] == pytest.approx(41e-9)
    assert (figures["rise"], figures["fall"]) == (rise, fall)


def test_decision_must_flip_cmp():
    trials = search(-2e-3, 0.05) + search(-2e-3, -0.05)
    rows = decisions(-2e-3, -2e-3)
    rows[0] = (0.05, -3e-3, 0.0, 20e-9)
    with pytest.raises(MeasurementError, match="did not leave"):
        comparator(trials, rows)


def test_decision_overdrive_on_the_wrong_side_is_refused():
    trials = search(-2e-3, 0.05) + search(-2e-3, -0.05)
    rows = decisions(-2e-3, -2e-3)
    rows[1] = (-0.05, -3e-3, 0.0, 20e-9)
    with pytest.raises(MeasurementError, match="beyond the trip point"):
        comparator(trials, rows)


def test_missing_decision_is_refused():
    trials = search(-2e-3, 0.05) + search(-2e-3, -0.05)
    with pytest.raises(MeasurementError, match="each state"):
        comparator(trials, decisions(-2e-3, -2e-3)[:1])


def test_missing_state_is_refused():
    with pytest.raises(MeasurementError, match="bracket"):
        comparator(search(-2e-3, 0.05), decisions(-2e-3, -2e-3))


def test_garbled_bench_output_is_refused(tmp_path):
    table = tmp_path / "comparator_decision.txt"
    table.write_text("0.05 -0.0027 1 2.26E-08\n-0.05 -0.00099 1.4E-09\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_columns(table, 4)
    table.write_text("0.05 -0.0027 1 $&delay\n")
    with pytest.raises(MeasurementError):
        read_columns(table, 4)
    with pytest.raises(MeasurementError, match="missing"):
        read_columns(tmp_path / "comparator_trials.txt", 3)
