"""Settling time of a waveform into a band around its final value."""

import numpy as np


class NotSettled(ValueError):
    pass


def waveform(time, value):
    """Time and value as float arrays, checked to be matching, time-ordered and finite."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2 or not np.all(np.diff(time) >= 0):
        raise ValueError("a waveform needs matching, time-ordered vectors")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("a waveform needs finite values")
    return time, value


def settling_time(time, value, start, final, tolerance=0.01):
    """Time from start until the value last enters, and stays in, final +- tolerance * |final|."""
    time, value = waveform(time, value)
    if final == 0 or not np.isfinite(final) or not start < time[-1]:
        raise ValueError("settling needs a non-zero final value and a start inside the waveform")
    band = tolerance * abs(final)
    outside = np.nonzero((time >= start) & (np.abs(value - final) > band))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise NotSettled("the waveform is still outside the band at its end")
    # interpolate the crossing back into the band
    error0, error1 = abs(value[last] - final) - band, abs(value[last + 1] - final) - band
    share = error0 / (error0 - error1) if error0 != error1 else 0.0
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def steady_value(time, value, window, spread=1e-3):
    """Mean over the last window, which must hold within spread * |mean| peak to peak."""
    time, value = waveform(time, value)
    if not 0 < window < time[-1] - time[0]:
        raise ValueError("the window must lie inside the waveform")
    tail = value[time >= time[-1] - window]
    mean = float(np.mean(tail))
    if mean == 0 or np.ptp(tail) > spread * abs(mean):
        raise ValueError("the waveform is not steady over its last window")
    return mean
