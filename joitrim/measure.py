"""Measurements on Joitrim bench output."""

import math
from pathlib import Path


class MeasurementError(ValueError):
    """Bench output that cannot give a figure."""


def parse_row(path, number, fields, columns):
    """One row of `columns` finite floats; anything else is an error."""
    if len(fields) != columns:
        raise MeasurementError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise MeasurementError(f"{path}:{number}: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path}:{number}: not a finite number")
    return values


def read_columns(path, columns):
    """Rows of `columns` floats from a whitespace table; anything else is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    rows = [parse_row(path, number, line.split(), columns)
            for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not rows:
        raise MeasurementError(f"{path}: no data")
    return rows


def read_transfer(path):
    """Currents at codes 0 to 63 from a DC sweep that ran down from code 63 to 0."""
    rows = read_columns(path, 2)
    if [round(code) for code, _ in rows] != list(range(63, -1, -1)):
        raise MeasurementError(f"{path}: codes are not 63 down to 0 in order")
    return [current for _, current in reversed(rows)]


def linearity(currents):
    """Largest |DNL| and |INL| in LSB against the end-point line of a 64-code transfer.

    A transfer whose top code does not sink more than code 0 is refused: an inverted code
    path gives a negative LSB, and the end-point figures would then look fine."""
    if len(currents) != 64:
        raise MeasurementError(f"expected 64 codes, got {len(currents)}")
    first, last = currents[0], currents[-1]
    if not last > first:
        raise MeasurementError(f"I(63) = {last:.4g} A is not above I(0) = {first:.4g} A")
    lsb = (last - first) / 63
    dnl = max(abs((currents[k + 1] - currents[k]) / lsb - 1) for k in range(63))
    inl = max(abs((currents[k] - first) / lsb - k) for k in range(64))
    return dnl, inl


def settle_time(times, values, start, final, tolerance):
    """Time from `start` until `values` stays within `tolerance` (relative) of `final`."""
    if len(times) != len(values) or not times:
        raise MeasurementError("no waveform")
    if final == 0:
        raise MeasurementError("final value is zero")
    if times[-1] <= start:
        raise MeasurementError("waveform ends before the start time")
    band = abs(final) * tolerance
    last_out = start
    for time, value in zip(times, values):
        if time < start:
            continue
        if abs(value - final) > band:
            last_out = time
    if last_out >= times[-1]:
        raise MeasurementError("never settles")
    return last_out - start


def trim_coverage(currents, target=1e-3):
    """Calibrated trim and the spare taps at each end of a 64-trim full-scale sweep.

    The trim is the largest whose current is at most `target`, as the SAR picks it.
    The sweep must rise monotonically, or the search could not find it."""
    if len(currents) != 64:
        raise MeasurementError(f"expected 64 trims, got {len(currents)}")
    for k in range(63):
        if not currents[k + 1] > currents[k]:
            raise MeasurementError(f"full scale falls from trim {k} to {k + 1}")
    below = [k for k in range(64) if currents[k] <= target]
    trim = below[-1] if below else 0
    return trim, trim, 63 - trim


def comparator_trip(trials, resolution):
    """Input-referred trip point of a comparator from (overdrive, cmp level) trials.

    The level is a share of the comparator's rail, and cmp must be 1 below the trip
    point and 0 above it. A level between 10% and 90% is an undecided latch, and the
    trials must bracket the trip point within `resolution`."""
    high, low = [], []
    for overdrive, level in trials:
        if level > 0.9:
            high.append(overdrive)
        elif level < 0.1:
            low.append(overdrive)
        else:
            raise MeasurementError(f"cmp undecided at {level:.2f} of the rail, {overdrive * 1e3:.3f} mV")
    if not high or not low:
        raise MeasurementError("the trials do not bracket the trip point")
    if not max(high) < min(low):
        raise MeasurementError("cmp is not 1 below the trip point and 0 above it")
    gap = min(low) - max(high)
    if gap > resolution:
        raise MeasurementError(f"trip point bracketed only within {gap * 1e3:.3f} mV")
    return (max(high) + min(low)) / 2



def comparator(trials, decisions, resolution=0.1e-3, overdrive=1e-3):
    """Offset, hysteresis and decision time of a comparator, in V and s.

    `trials` are (start, overdrive, level) rows of a trip point search and `decisions`
    (start, overdrive, level, delay) rows, where start is the overdrive that set cmp
    before the trial: above zero it left cmp at 0, below zero at 1. Each decision must
    flip cmp from its start with `overdrive` beyond the trip point of that start. The
    offset is the trip point farther from zero, and the delay the longer one."""
    if any(row[0] == 0 for row in trials):
        raise MeasurementError("a trial starts from no known state")
    trips = {}
    for state, sign in (("low", 1), ("high", -1)):
        rows = [(row[1], row[2]) for row in trials if row[0] * sign > 0]
        trips[state] = comparator_trip(rows, resolution)

    delays = {}
    for row in decisions:
        start, beyond, level, delay = row
        state = "low" if start > 0 else "high"
        if state in delays:
            raise MeasurementError(f"two decisions from cmp {state}")
        flipped = level > 0.9 if state == "low" else level < 0.1
        if not flipped:
            raise MeasurementError(f"cmp did not leave {state} at {beyond * 1e3:.3f} mV")
        wanted = trips[state] + (-overdrive if state == "low" else overdrive)
        if abs(beyond - wanted) > resolution:
            raise MeasurementError(f"decision from cmp {state} is not {overdrive * 1e3:g} mV beyond the trip point")
        if not delay > 0:
            raise MeasurementError(f"decision time {delay:.4g} s is not positive")
        delays[state] = delay
    if len(delays) != 2:
        raise MeasurementError("expected one decision from each state")

    return {
        "offset": max(trips.values(), key=abs),
        "hysteresis": trips["low"] - trips["high"],
        "rise": delays["low"],
        "fall": delays["high"],
        "decision": max(delays.values()),
    }


def check_final(final, target, window):
    """Refuses a final value more than `window` (relative) away from `target`."""
    if not math.isfinite(final) or abs(final / target - 1) > window:
        raise MeasurementError(f"final value {final:.6g} is not within {window * 100:g}% of {target:.6g}")
    return final


def step_settle(times, values, start, final, tolerance, tail):
    """Settling time after `start` to within `tolerance` of `final`, and whether it settled.

    The last `tail` of the run must lie inside the band. If it does not, the step has not
    settled within the run, and the time from `start` to the end is returned as a lower
    bound with False."""
    if len(times) < 2 or times[-1] - start <= tail:
        raise MeasurementError("run shorter than its tail window after the step")
    band = abs(final) * tolerance
    end = times[-1]
    tail_out = any(abs(value - final) > band for time, value in zip(times, values) if time >= end - tail)
    if tail_out:
        return end - start, False
    return settle_time(times, values, start, final, tolerance), True


def trial_settle(times, values, starts, end, finals, band, tail):
    """Worst settling time over consecutive trials, and the trial that gave it.

    Trial k runs from starts[k] to the next start (or `end`) and must come within the
    absolute `band` of finals[k]; one that is still outside in its last `tail` counts as
    its whole length."""
    if len(starts) != len(finals) or not starts:
        raise MeasurementError(f"{len(starts)} trial starts for {len(finals)} final values")
    if len(times) != len(values) or not times or times[-1] < end - 1e-12:
        raise MeasurementError("waveform ends before the last trial")
    worst, worst_trial = -1.0, -1
    stops = list(starts[1:]) + [end]
    for trial, (start, stop, final) in enumerate(zip(starts, stops, finals)):
        if stop <= start:
            raise MeasurementError("trial starts are not rising")
        window = [(t, v) for t, v in zip(times, values) if t <= stop]
        if final == 0:
            raise MeasurementError(f"final value of trial {trial} is zero")
        settle, _ = step_settle([t for t, _ in window], [v for _, v in window], start, final,
                                band / abs(final), tail)
        if settle > worst:
            worst, worst_trial = settle, trial
    return worst, worst_trial


def side_settle(times, values, start, stop, threshold, margin):
    """Time from `start` until `values` stays beyond `threshold` by `margin`, on the side where
    it is at `stop`, until `stop`.

    A trial that is not `margin` clear of the threshold at `stop` cannot be decided and
    fails."""
    window = [(time, value) for time, value in zip(times, values) if start <= time <= stop + 1e-12]
    if len(window) < 2 or not times or times[-1] < stop - 1e-12:
        raise MeasurementError("waveform does not cover the trial")
    side = 1.0 if window[-1][1] > threshold else -1.0
    if side * (window[-1][1] - threshold) < margin:
        raise MeasurementError(f"trial ends {abs(window[-1][1] - threshold) * 1e3:.2f} mV from the threshold")
    last_out = start
    for time, value in window:
        if side * (value - threshold) < margin:
            last_out = time
    return last_out - start


def window_peak(times, values, start, stop, width):
    """Highest mean of `values` over any `width`-long window between `start` and `stop`.

    The mean comes from the trapezoidal integral, so a spike shorter than the window counts
    only with its charge."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasurementError("no waveform")
    if not width > 0 or stop - start < width:
        raise MeasurementError(f"window of {width:g} s does not fit between {start:g} and {stop:g} s")
    if times[0] > start or times[-1] < stop:
        raise MeasurementError("waveform does not cover the measured span")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("time is not rising")

    charge = [0.0]
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        charge.append(charge[-1] + 0.5 * (values[index] + values[index - 1]) * step)

    def integral(at):
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= at:
                low = middle
            else:
                high = middle
        step = times[high] - times[low]
        fraction = 0.0 if step == 0 else (at - times[low]) / step
        value = values[low] + fraction * (values[high] - values[low])
        return charge[low] + 0.5 * (values[low] + value) * (at - times[low])

    ends = [at for at in times if start + width <= at <= stop] + [start + width, stop]
    return max((integral(end) - integral(end - width)) / width for end in ends)
