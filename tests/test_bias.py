import math

import pytest

from joitrim.bias import startup_settle
from joitrim.measure import MeasurementError

RAMP_END = 1e-6
TAU = 1e-6


def run(final=25e-6, ok_level=3.3, length=2001):
    times = [k * 30e-9 for k in range(length)]
    current = [final * (1 - math.exp(-(t - RAMP_END) / TAU)) if t > RAMP_END else 0.0 for t in times]
    ok = [ok_level if t > 5e-6 else 0.0 for t in times]
    vddh = [3.3] * length
    return times, current, ok, vddh


def test_first_order_start_known_answer():
    times, current, ok, vddh = run()
    point, settle = startup_settle(times, current, ok, vddh, RAMP_END, 0.02)
    assert point == pytest.approx(25e-6, rel=1e-6)
    assert settle == pytest.approx(TAU * math.log(50), abs=31e-9)


def test_dead_core_is_refused():
    times, _, ok, vddh = run()
    leakage = [2e-9] * len(times)
    with pytest.raises(MeasurementError, match="operating band"):
        startup_settle(times, leakage, ok, vddh, RAMP_END, 0.02)


def test_core_at_twice_its_current_is_refused():
    times, current, ok, vddh = run(final=50e-6)
    with pytest.raises(MeasurementError, match="operating band"):
        startup_settle(times, current, ok, vddh, RAMP_END, 0.02)


def test_negative_current_is_refused():
    times, current, ok, vddh = run()
    with pytest.raises(MeasurementError, match="operating band"):
        startup_settle(times, [-value for value in current], ok, vddh, RAMP_END, 0.02)


def test_low_bias_ok_is_refused():
    times, current, _, vddh = run()
    with pytest.raises(MeasurementError, match="bias_ok"):
        startup_settle(times, current, [0.2] * len(times), vddh, RAMP_END, 0.02)


def test_unequal_columns_fail():
    times, current, ok, vddh = run()
    with pytest.raises(MeasurementError):
        startup_settle(times, current[:-1], ok, vddh, RAMP_END, 0.02)


def test_too_short_run_fails():
    times, current, ok, vddh = run(length=100)
    with pytest.raises(MeasurementError):
        startup_settle(times, current, ok, vddh, RAMP_END, 0.02)


def test_ready_time_counts_from_bias_ok_after_the_ramp():
    from joitrim.bias import ready_time
    times, current, ok, vddh = run()
    vref = [0.2 * value / 25e-6 for value in current]
    # ok rises at 5 us, after the ramp: the current is then 1 - exp(-4) of its way, and
    # 0.1% is reached at tau * ln(1000) after the ramp's end
    ready = ready_time(times, current, vref, ok, vddh, RAMP_END, 0.001)
    assert ready == pytest.approx(TAU * math.log(1000) - 4e-6, abs=31e-9)


def test_ready_time_takes_the_slower_of_bias_and_vref():
    from joitrim.bias import ready_time
    times, current, ok, vddh = run()
    slow = [0.2 * (1 - math.exp(-(t - RAMP_END) / (3 * TAU))) if t > RAMP_END else 0.0 for t in times]
    ready = ready_time(times, current, slow, ok, vddh, RAMP_END, 0.001)
    assert ready == pytest.approx(3 * TAU * math.log(1000) - 4e-6, abs=91e-9)
    ready = ready_time(times, slow, current, ok, vddh, RAMP_END, 0.001)
    assert ready == pytest.approx(3 * TAU * math.log(1000) - 4e-6, abs=91e-9)


def test_ready_time_with_bias_ok_low_fails():
    from joitrim.bias import ready_time
    times, current, _, vddh = run()
    with pytest.raises(MeasurementError, match="bias_ok"):
        ready_time(times, current, current, [0.0] * len(times), vddh, RAMP_END, 0.001)
