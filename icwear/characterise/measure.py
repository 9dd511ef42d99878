import numpy as np


class MeasurementError(Exception):
    pass


def crossings(time, volts, level, rising):
    """Times at which the wave crosses level in the given direction, linearly interpolated."""
    above = volts >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge(time, volts, start, stop, rising, vdd, thresholds):
    """Delay reference and slew of the last output transition inside [start, stop).

    thresholds: fractions (delay, slew_lower, slew_upper) of the swing."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasurementError(f"no samples between {start:.4g} s and {stop:.4g} s")
    t, v = time[inside], volts[inside]
    delay_level, lower, upper = (fraction * vdd for fraction in thresholds)
    middle = crossings(t, v, delay_level, rising)
    if not len(middle):
        raise MeasurementError(f"output never {'rises' if rising else 'falls'} through {delay_level:.3g} V "
                               f"between {start:.4g} s and {stop:.4g} s")
    at = middle[-1]
    low = crossings(t, v, lower, rising)
    high = crossings(t, v, upper, rising)
    first, last = (low, high) if rising else (high, low)
    first, last = first[first <= at], last[last >= at]
    if not len(first) or not len(last):
        raise MeasurementError(f"output edge at {at:.4g} s does not span the slew thresholds")
    return at, last[0] - first[-1]


def settled(time, volts, at, target, vdd, share=0.01):
    value = np.interp(at, time, volts)
    return abs(value - target) <= share * vdd


def settle_time(time, volts, start, stop, target, vdd, share=0.01):
    """Time after start at which the wave last enters the band about target; inf where it never does."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], volts[inside]
    out = np.abs(v - target) > share * vdd
    if not out.any():
        return 0.0
    last = np.nonzero(out)[0][-1]
    if last == len(t) - 1:
        return np.inf
    return t[last + 1] - start


def charge(time, current, start, stop):
    """Trapezoidal integral of current from start to stop, with the current interpolated at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"cannot integrate the input charge from {start:.4g} s to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    if inside.sum() < 3:
        raise MeasurementError("too few samples to integrate the input charge")
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)
