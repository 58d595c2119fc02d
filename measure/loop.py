"""Loop gain from the two runs of a Tian probe, and its phase margin.

The probe sits between the loop's output node a and its input node b: a voltage
source that makes v(b) = v(a) + vx, and a current source ix into node a. The
voltage run has vx = 1, ix = 0 and the current run vx = 0, ix = 1. From them,
Tv = -v(a)/v(b) in the voltage run and Ti = (1 - i)/i in the current run, where
i is the current through the voltage source from a to b, and Middlebrook's
combination T = (Tv*Ti - 1)/(Tv + Ti + 2) gives the loop gain.

A loop whose T is negative at DC with |T| above one has an open-loop plant
with a right-half-plane pole, and is stable only through an encirclement of
-1. Its phase is counted from -180 degrees, so the margin is still the angle
between T and -1 where |T| crosses one, and dc_gain tells such loops apart.
"""

import numpy as np


def loop_gain(va_voltage_run, vb_voltage_run, i_current_run):
    va, vb, current = (np.asarray(x, complex) for x in (va_voltage_run, vb_voltage_run, i_current_run))
    if not (va.shape == vb.shape == current.shape) or va.ndim != 1 or len(va) < 2:
        raise ValueError("the probe runs need matching vectors")
    if np.any(vb == 0) or np.any(current == 0):
        raise ValueError("the probe saw no signal on its load side")
    tv = -va / vb
    ti = (1 - current) / current
    return (tv * ti - 1) / (tv + ti + 2)


def dc_gain(gain):
    """The signed loop gain at the lowest frequency, where it must be near real."""
    first = complex(np.asarray(gain, complex)[0])
    if abs(first.imag) > 0.1 * abs(first.real):
        raise ValueError("the loop gain is not real at the lowest frequency, so the sweep starts too high")
    return first.real


def phase_margin(freq, gain):
    """180 degrees plus the phase of T where |T| first falls through 1, the phase starting in (-270, 90].

    A loop whose |T| stays below one over the whole sweep can't oscillate
    while its open-loop plant is stable, and is given the full 180 degrees.

    A resonance of the plant with |T| far above one can turn the phase a whole
    circle forward before the crossing, which would read as a margin above 180
    degrees. The margin is the angle between T and -1 at the crossing, so whole
    turns forward are taken off. Turns back are lag and are kept.
    """
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.shape != gain.shape or len(freq) < 3 or not np.all(np.diff(freq) > 0):
        raise ValueError("a loop gain needs matching vectors at rising frequencies")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude.max() < 1:
        return 180.0
    if magnitude[0] <= 1:
        raise ValueError("the loop gain rises through one above the lowest frequency, which this margin does not cover")
    if phase[0] > 90:
        phase -= 360
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise ValueError("the loop gain never falls to one inside the sweep")
    upper = below[0]
    lower = upper - 1
    logs = np.log(magnitude[[lower, upper]])
    share = logs[0] / (logs[0] - logs[1])
    crossing = phase[lower] + share * (phase[upper] - phase[lower])
    margin = 180 + crossing
    while margin > 180:
        margin -= 360
    return float(margin)


def unity_frequency(freq, gain):
    """Where |T| first falls through 1; zero for a loop that stays below one."""
    freq, magnitude = np.asarray(freq, float), np.abs(np.asarray(gain, complex))
    if magnitude.max() < 1:
        return 0.0
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below) or below[0] == 0:
        raise ValueError("the loop gain has no unity crossing inside the sweep")
    upper = below[0]
    lower = upper - 1
    logs = np.log(magnitude[[lower, upper]])
    share = logs[0] / (logs[0] - logs[1])
    return float(np.exp(np.log(freq[lower]) + share * np.log(freq[upper] / freq[lower])))
