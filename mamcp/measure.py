"""Steady-state figures over whole clock periods."""

import re

import numpy as np

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class MeasureError(ValueError):
    pass


def spice_number(text):
    """A SPICE number such as 100u, 0 or 2e-5."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def rising_edges(time, clock, threshold):
    """Times at which the clock crosses the threshold upwards, interpolated between samples."""
    time, clock = np.asarray(time, float), np.asarray(clock, float)
    if time.shape != clock.shape or time.size < 2:
        raise MeasureError("time and clock need the same length, two samples at least")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    above = clock > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + share * (time[index + 1] - time[index])


def _inside(time, signal, begin, end):
    """The samples between begin and end, with the ends interpolated in."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if begin < time[0] or end > time[-1] or end <= begin:
        raise MeasureError(f"the window {begin:.4g} to {end:.4g} s is not inside the run")
    keep = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[keep], [end]))
    values = np.concatenate(([np.interp(begin, time, signal)], signal[keep], [np.interp(end, time, signal)]))
    return points, values


def mean(time, signal, begin, end):
    """Time average of a piecewise-linear signal between begin and end."""
    points, values = _inside(time, signal, begin, end)
    return np.trapezoid(values, points) / (end - begin)


def settled_mean(time, signal, edges, end, periods, tolerance):
    """Mean over the last whole periods before end, once it agrees with the mean over as many periods before them.

    Returns (mean, drift), drift being the later mean less the earlier one, and fails while the drift is larger than
    tolerance, because a signal that still moves gives a steady-state figure that depends on the run length.
    """
    edges = np.asarray(edges, float)
    before = edges[edges <= end * (1 + 1e-12)]
    if periods < 1 or before.size < 2 * periods + 1:
        raise MeasureError(f"two windows of {periods} whole periods are wanted, and {max(before.size - 1, 0)} periods are there")
    first, middle, last = before[-2 * periods - 1], before[-periods - 1], before[-1]
    later = mean(time, signal, middle, last)
    drift = later - mean(time, signal, first, middle)
    if abs(drift) > tolerance:
        raise MeasureError(f"not settled: the mean moved by {drift * 1e3:.1f} mV over the last {periods} periods")
    return later, drift


def ripple(time, signal, begin, end):
    """Peak-to-peak of the signal between begin and end."""
    _, values = _inside(time, signal, begin, end)
    return values.max() - values.min()


def lowest(time, signal, begin, end):
    """Lowest value of the signal between begin and end."""
    _, values = _inside(time, signal, begin, end)
    return values.min()


def largest_where(time, signal, held, begin, end):
    """Largest value of the signal at the samples between begin and end at which held is true."""
    time, signal, held = np.asarray(time, float), np.asarray(signal, float), np.asarray(held, bool)
    if not time.shape == signal.shape == held.shape:
        raise MeasureError("the signal and its mask need one sample for each time point")
    if begin < time[0] or end > time[-1] or end <= begin:
        raise MeasureError(f"the window {begin:.4g} to {end:.4g} s is not inside the run")
    keep = held & (time >= begin) & (time <= end)
    if not keep.any():
        raise MeasureError("the mask holds at no sample of the window")
    return signal[keep].max()


def charge(time, current, begin, end):
    """Charge carried between begin and end, with its sign."""
    points, values = _inside(time, current, begin, end)
    return np.trapezoid(values, points)


def negative_charge(time, current, begin, end):
    """Charge carried against the positive direction between begin and end, as a positive number."""
    points, values = _inside(time, current, begin, end)
    return np.trapezoid(np.clip(-values, 0, None), points)


def efficiency(vout, iout, vin, source_current):
    """Output power over input power, in percent. source_current is ngspice's, negative while it delivers."""
    delivered = -source_current
    if delivered <= 0 or vin <= 0:
        raise MeasureError(f"the input source delivers no power ({vin:g} V, {delivered:g} A)")
    return 100 * vout * iout / (vin * delivered)


def worst(values, lower_is_worse=True):
    """The (key, value) of the worst entry of a mapping, such as one figure at each corner."""
    if not values:
        raise MeasureError("there is nothing to pick from")
    if any(not np.isfinite(value) for value in values.values()):
        raise MeasureError("a value is not finite")
    pick = min if lower_is_worse else max
    key = pick(values, key=lambda name: values[name])
    return key, values[key]
