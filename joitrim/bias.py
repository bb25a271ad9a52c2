"""Bias start-up measurement."""

from joitrim.measure import MeasurementError, settle_time

# I_0 = Vgs/R lies between about 20 and 31 uA over the corners and crossings. A core
# that has not started carries only leakage (nA), and one stuck part-way sits far below.
BAND = (16e-6, 34e-6)
WINDOW = 5e-6


def operating_point(times, current, window=WINDOW):
    """Mean current over the last `window` of the run."""
    if len(times) != len(current) or len(times) < 2:
        raise MeasurementError("no waveform")
    end = times[-1]
    if end - times[0] <= window:
        raise MeasurementError("run shorter than the averaging window")
    tail = [value for time, value in zip(times, current) if time >= end - window]
    return sum(tail) / len(tail)


def startup_settle(times, current, ok, vddh, ramp_end, tolerance, band=BAND):
    """Settling time of the bias current after the vddh ramp, against its operating point.

    The run is refused if the operating point lies outside `band` or if the regulation
    flag `ok` is not above half of vddh at the end."""
    if not len(times) == len(current) == len(ok) == len(vddh):
        raise MeasurementError("columns of unequal length")
    point = operating_point(times, current)
    low, high = band
    if not low <= point <= high:
        raise MeasurementError(
            f"bias current {point * 1e6:.3f} uA is outside its operating band "
            f"{low * 1e6:.0f} to {high * 1e6:.0f} uA")
    if not ok[-1] > vddh[-1] / 2:
        raise MeasurementError(f"bias_ok is low at the end ({ok[-1]:.3f} V at vddh {vddh[-1]:.3f} V)")
    return point, settle_time(times, current, ramp_end, point, tolerance)


def ready_time(times, current, vref, ok, vddh, ramp_end, tolerance):
    """Time from the later of bias_ok's last rise and the ramp's end until both the bias
    current and Vref stay within `tolerance` of their operating points.

    During a slow ramp the bias follows the supply, so the count starts at the ramp's end."""
    if not len(times) == len(current) == len(vref) == len(ok) == len(vddh):
        raise MeasurementError("columns of unequal length")
    rise = None
    for time, level, rail in zip(times, ok, vddh):
        high = level > rail / 2
        if high and rise is None:
            rise = time
        elif not high:
            rise = None
    if rise is None:
        raise MeasurementError("bias_ok is low at the end")
    start = max(rise, ramp_end)
    return max(settle_time(times, current, start, operating_point(times, current), tolerance),
               settle_time(times, vref, start, operating_point(times, vref), tolerance))
