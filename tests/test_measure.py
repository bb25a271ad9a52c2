import math

import pytest

from joitrim.measure import (MeasurementError, check_final, linearity, read_columns, settle_time, step_settle,
                             trim_coverage, window_peak, read_transfer)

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


def step_run(final=1e-3, tail_share=0.0, tail_tau=50e-6, tau=0.2e-6, start=4e-6, end=14e-6):
    times = [k * 2e-9 for k in range(round(end / 2e-9) + 1)]
    values = []
    for t in times:
        if t < start:
            values.append(0.0)
            continue
        fast = (1 - tail_share) * (1 - math.exp(-(t - start) / tau))
        slow = tail_share * (1 - math.exp(-(t - start) / tail_tau))
        values.append(final * (fast + slow))
    return times, values


def test_step_settle_known_answer():
    times, values = step_run()
    settle, settled = step_settle(times, values, 4e-6, 1e-3, 0.01, 2e-6)
    assert settled
    assert settle == pytest.approx(0.2e-6 * math.log(100), abs=3e-9)


def test_step_slow_tail_is_not_settled():
    # 2% left on a 50 us time constant: the band is never reached within the run
    times, values = step_run(tail_share=0.02)
    settle, settled = step_settle(times, values, 4e-6, 1e-3, 0.01, 2e-6)
    assert not settled
    assert settle == pytest.approx(10e-6, abs=5e-9)


def test_step_against_a_final_value_twice_too_high_never_settles():
    times, values = step_run()
    settle, settled = step_settle(times, values, 4e-6, 2e-3, 0.01, 2e-6)
    assert not settled


def test_step_run_shorter_than_its_tail_fails():
    times, values = step_run(end=5e-6)
    with pytest.raises(MeasurementError):
        step_settle(times, values, 4e-6, 1e-3, 0.01, 2e-6)


def test_final_value_within_window():
    assert check_final(1.02e-3, 1e-3, 0.025) == pytest.approx(1.02e-3)
    assert check_final(0.98e-3, 1e-3, 0.025) == pytest.approx(0.98e-3)


@pytest.mark.parametrize("final", [1.03e-3, 0.97e-3, 2e-3, 0.5e-3, -1e-3, float("nan")])
def test_final_value_outside_window_is_refused(final):
    with pytest.raises(MeasurementError):
        check_final(final, 1e-3, 0.025)


def trials_run(taus, starts=(1e-6, 3e-6, 5e-6), end=7e-6, levels=(1.3, 1.0, 1.2)):
    """Each trial relaxes from where the last one left off towards its level."""
    times = [k * 2e-9 for k in range(round(end / 2e-9) + 1)]
    values = []
    origin, trial = 1.0, -1
    value = 1.0
    for t in times:
        while trial + 1 < len(starts) and t >= starts[trial + 1]:
            trial += 1
            origin = value
        if trial >= 0:
            level, tau = levels[trial], taus[trial]
            value = level - (level - origin) * math.exp(-(t - starts[trial]) / tau)
        values.append(value)
    return times, values


def test_trial_settle_picks_the_slowest_trial_in_either_order():
    from joitrim.measure import trial_settle
    for taus, slowest in (((0.05e-6, 0.1e-6, 0.02e-6), 1), ((0.1e-6, 0.05e-6, 0.02e-6), 0)):
        times, values = trials_run(taus)
        worst, trial = trial_settle(times, values, [1e-6, 3e-6, 5e-6], 7e-6, [1.3, 1.0, 1.2], 2.7e-3, 0.5e-6)
        assert trial == slowest
        # step of 0.3 V settling to 2.7 mV: tau * ln(0.3 / 2.7e-3)
        assert worst == pytest.approx(max(taus) * math.log(0.3 / 2.7e-3), abs=5e-9)


def test_trial_that_never_settles_counts_its_whole_length():
    from joitrim.measure import trial_settle
    times, values = trials_run((0.05e-6, 5e-6, 0.02e-6))
    worst, trial = trial_settle(times, values, [1e-6, 3e-6, 5e-6], 7e-6, [1.3, 1.0, 1.2], 2.7e-3, 0.5e-6)
    assert trial == 1
    assert worst == pytest.approx(2e-6, abs=5e-9)


def test_trial_settle_with_missing_final_fails():
    from joitrim.measure import trial_settle
    times, values = trials_run((0.05e-6, 0.1e-6, 0.02e-6))
    with pytest.raises(MeasurementError):
        trial_settle(times, values, [1e-6, 3e-6, 5e-6], 7e-6, [1.3, 1.0], 2.7e-3, 0.5e-6)


def test_side_settle_rising_and_falling():
    from joitrim.measure import side_settle
    tau = 0.1e-6
    times = [k * 1e-9 for k in range(2001)]
    rising = [1.0 - 0.8 * math.exp(-t / tau) for t in times]
    # 0.2 V towards 1.0 V: beyond 0.5 V + 10 mV once exp(-t/tau) < 0.49 / 0.8
    expected = tau * math.log(0.8 / 0.49)
    assert side_settle(times, rising, 0.0, 2e-6, 0.5, 0.01) == pytest.approx(expected, abs=2e-9)
    falling = [1.0 - value for value in rising]
    assert side_settle(times, falling, 0.0, 2e-6, 0.5, 0.01) == pytest.approx(expected, abs=2e-9)


def test_side_settle_too_close_to_decide_fails():
    from joitrim.measure import side_settle
    times = [k * 1e-9 for k in range(1001)]
    with pytest.raises(MeasurementError, match="from the threshold"):
        side_settle(times, [0.505] * 1001, 0.0, 1e-6, 0.5, 0.01)


def test_side_settle_short_waveform_fails():
    from joitrim.measure import side_settle
    times = [k * 1e-9 for k in range(500)]
    with pytest.raises(MeasurementError):
        side_settle(times, [1.0] * 500, 0.0, 1e-6, 0.5, 0.01)


def ramp_times(count=1001, step=1e-9):
    return [index * step for index in range(count)]


def test_window_peak_known_answer():
    times = ramp_times()
    values = [1e-3 + (2e-3 if 500 <= index < 510 else 0.0) for index in range(len(times))]
    # 2 mA more for 10 ns is 20 pC, 0.2 mA over a 100 ns window
    assert window_peak(times, values, 0, 1e-6, 100e-9) == pytest.approx(1.2e-3, rel=0.01)


@pytest.mark.parametrize("first, second", [(1.5e-3, 1.2e-3), (1.2e-3, 1.5e-3)])
def test_window_peak_finds_the_higher_plateau_in_either_order(first, second):
    times = ramp_times()
    values = [first if index < 500 else second for index in range(len(times))]
    assert window_peak(times, values, 0, 1e-6, 100e-9) == pytest.approx(1.5e-3, rel=1e-6)


def test_window_peak_sign_is_kept():
    times = ramp_times()
    values = [-1e-3] * len(times)
    assert window_peak(times, values, 0, 1e-6, 100e-9) == pytest.approx(-1e-3, rel=1e-6)


@pytest.mark.parametrize("times, values, start, stop", [([], [], 0, 1e-6),
                                                        (ramp_times(), [0.0] * 10, 0, 1e-6),
                                                        (ramp_times(), [0.0] * 1001, 0, 2e-6),
                                                        (ramp_times(), [0.0] * 1001, 0, 50e-9)])
def test_window_peak_refuses_bad_input(times, values, start, stop):
    with pytest.raises(MeasurementError):
        window_peak(times, values, start, stop, 100e-9)


def test_transfer_read_from_a_falling_sweep(tmp_path):
    table = tmp_path / "linearity.txt"
    table.write_text("".join(f"{code} {code * LSB}\n" for code in range(63, -1, -1)))
    currents = read_transfer(table)
    assert currents[0] == 0 and currents[63] == pytest.approx(63 * LSB)
    assert linearity(currents)[0] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("codes", [range(64), [c for c in range(63, -1, -1) if c != 17]])
def test_transfer_in_the_wrong_order_or_short_fails(tmp_path, codes):
    table = tmp_path / "linearity.txt"
    table.write_text("".join(f"{code} {code * LSB}\n" for code in codes))
    with pytest.raises(MeasurementError):
        read_transfer(table)
