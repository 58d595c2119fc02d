"""Settling time of a waveform into a band around its final value."""

import numpy as np


def settling_time(time, value, start, final, tolerance=0.01):
    """Time from start until the value last enters, and stays in, final +- tolerance * |final|."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or len(time) < 2 or not np.all(np.diff(time) >= 0):
        raise ValueError("a waveform needs matching, time-ordered vectors")
    if final == 0 or not start < time[-1]:
        raise ValueError("settling needs a non-zero final value and a start inside the waveform")
    band = tolerance * abs(final)
    outside = np.nonzero((time >= start) & (np.abs(value - final) > band))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise ValueError("the waveform is still outside the band at its end")
    # interpolate the crossing back into the band
    error0, error1 = abs(value[last] - final) - band, abs(value[last + 1] - final) - band
    share = error0 / (error0 - error1) if error0 != error1 else 0.0
    return float(time[last] + share * (time[last + 1] - time[last]) - start)
