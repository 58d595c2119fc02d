"""Edges of logic waveforms, and analog values read at them."""

import numpy as np


def _waveform(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2 or not np.all(np.diff(time) >= 0):
        raise ValueError("a waveform needs matching, time-ordered vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not a number")
    return time, value


def crossing(time, value, level, rising, after=None):
    """Time of the first rising (or falling) pass through level after the given time, interpolated."""
    time, value = _waveform(time, value)
    start = time[0] if after is None else after
    above = value > level
    if rising:
        passes = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        passes = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[passes]) / (value[passes + 1] - value[passes])
    moments = time[passes] + share * (time[passes + 1] - time[passes])
    moments = moments[moments >= start]
    if not len(moments):
        edge = "rising" if rising else "falling"
        raise ValueError(f"no {edge} pass through {level:g} after {start:g} s")
    return float(moments[0])


def value_at(time, value, moment):
    """The waveform's value at a moment inside it, interpolated."""
    time, value = _waveform(time, value)
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:g} s lies outside the waveform")
    return float(np.interp(moment, time, value))
