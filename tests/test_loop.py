import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import loop  # noqa: E402
from joitrim.measure import MeasurementError  # noqa: E402

LOWER = (69.6, 1, 6.0, 0)
UPPER = (0.0, 32, 0.0, 32)


@pytest.mark.parametrize("halves", [[LOWER, UPPER], [UPPER, LOWER]])
def test_worst_half_in_either_order(halves):
    assert loop.merged(halves) == (0.0, 32, 0.0, 32)


def test_tie_keeps_the_lower_codes():
    assert loop.merged([(67.7, 1, 6.1, 0), (67.7, 40, 5.0, 0)])[1] == 1


def test_counts_add_up_and_nothing_fails():
    assert loop.merged([(60.0, 3, 6.0, 2), (58.0, 50, 5.5, 1)]) == (58.0, 50, 5.5, 3)
    with pytest.raises(MeasurementError):
        loop.merged([])
