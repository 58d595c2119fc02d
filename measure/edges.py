"""Edges of logic waveforms, and analog values read at them."""

import numpy as np

from measure.settle import waveform


def crossing(time, value, level, rising, after=None):
    """Time of the first rising (or falling) pass through level after the given time, interpolated."""
    time, value = waveform(time, value)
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
    time, value = waveform(time, value)
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:g} s lies outside the waveform")
    return float(np.interp(moment, time, value))
