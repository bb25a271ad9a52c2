import math

import pytest

from joitrim.measure import MeasurementError, linearity, read_columns, settle_time, trim_coverage

LSB = 1e-3 / 63


def ideal():
    return [k * LSB for k in range(64)]


def test_ideal_transfer_is_linear():
    dnl, inl = linearity(ideal())
    assert dnl == pytest.approx(0, abs=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)


def test_one_wide_step_known_answer():
    currents = ideal()
    for k in range(32, 64):
        currents[k] += 0.5 * LSB
    # the end-point LSB grows to 63.5/63 of nominal
    scale = 63.5 / 63
    dnl, inl = linearity(currents)
    assert dnl == pytest.approx(1.5 / scale - 1, rel=1e-6)
    assert inl == pytest.approx(32.5 / scale - 32, rel=1e-6)


@pytest.mark.parametrize("order", [(0.3, -0.4), (-0.4, 0.3)])
def test_worst_dnl_in_either_order(order):
    currents = ideal()
    first, second = order
    for k in range(10, 64):
        currents[k] += first * LSB
    for k in range(11, 64):
        currents[k] -= first * LSB
    for k in range(40, 64):
        currents[k] += second * LSB
    for k in range(41, 64):
        currents[k] -= second * LSB
    dnl, _ = linearity(currents)
    assert dnl == pytest.approx(0.4, rel=1e-6)


def test_inverted_code_path_is_refused():
    with pytest.raises(MeasurementError, match="not above"):
        linearity(list(reversed(ideal())))


def test_wrong_length_is_refused():
    with pytest.raises(MeasurementError):
        linearity(ideal()[:63])


def test_settle_time_of_first_order_step():
    tau = 0.2e-6
    times = [k * 1e-9 for k in range(5001)]
    values = [1e-3 * (1 - math.exp(-(t - 1e-6) / tau)) if t >= 1e-6 else 0.0 for t in times]
    settle = settle_time(times, values, 1e-6, 1e-3, 0.01)
    assert settle == pytest.approx(tau * math.log(100), abs=2e-9)


def test_settle_time_sees_late_excursion():
    times = [k * 1e-8 for k in range(1000)]
    values = [1.0] * 1000
    values[500] = 1.5
    assert settle_time(times, values, 0.0, 1.0, 0.01) == pytest.approx(5e-6)


def test_never_settling_fails():
    times = [k * 1e-8 for k in range(100)]
    values = [0.0] * 99 + [2.0]
    with pytest.raises(MeasurementError):
        settle_time(times, values, 0.0, 1.0, 0.01)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_columns(tmp_path / "none.txt", 2)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "t.txt"
    table.write_text("0 1e-5\n1 abc\n")
    with pytest.raises(MeasurementError):
        read_columns(table, 2)
    table.write_text("0 1e-5 3\n")
    with pytest.raises(MeasurementError):
        read_columns(table, 2)
    table.write_text("")
    with pytest.raises(MeasurementError):
        read_columns(table, 2)


def sweep(first=0.7e-3, ratio=1.0115):
    return [first * ratio ** k for k in range(64)]


def test_trim_coverage_known_answer():
    currents = sweep()
    # 0.7 mA * 1.0115^k crosses 1 mA between k = 31 and 32
    trim, low, high = trim_coverage(currents)
    assert (trim, low, high) == (31, 31, 32)
    assert currents[31] <= 1e-3 < currents[32]


def test_trim_coverage_at_either_end():
    assert trim_coverage(sweep(first=1.1e-3))[1:] == (0, 63)
    assert trim_coverage(sweep(first=0.4e-3))[1:] == (63, 0)


def test_trim_coverage_refuses_falling_sweep():
    with pytest.raises(MeasurementError, match="falls"):
        trim_coverage(list(reversed(sweep())))
