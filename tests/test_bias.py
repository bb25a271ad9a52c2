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
