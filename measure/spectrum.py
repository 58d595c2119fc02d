"""Tone amplitudes and distortion from transient waveforms."""

import numpy as np


def _window(time, value, frequency, periods, count):
    """The last whole periods of a waveform, resampled on an even grid of count points."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or len(time) < 4 or not np.all(np.diff(time) >= 0):
        raise ValueError("a waveform needs matching, time-ordered vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not a number")
    if frequency <= 0 or periods < 1:
        raise ValueError("a tone needs a positive frequency and at least one period")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise ValueError(f"the waveform lasts {time[-1] - time[0]:.3g} s, shorter than {periods} periods")
    grid = time[-1] - span + np.arange(count) * span / count
    return grid, np.interp(grid, time, value)


def _phasor(grid, sampled, frequency):
    """Complex amplitude of one frequency over an even grid of whole periods, by a single-bin DFT."""
    return 2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * grid))


def tone(time, value, frequency, periods, harmonic=1, points_per_period=256):
    """Amplitude of one harmonic over the last whole periods of a waveform, by a single-bin DFT."""
    count = int(periods * points_per_period * max(1, harmonic))
    grid, sampled = _window(time, value, frequency, periods, count)
    return float(abs(_phasor(grid, sampled, harmonic * frequency)))


def mean(time, value, frequency, periods, points_per_period=256):
    """Mean of a waveform over the same last whole periods, with its sign."""
    _, sampled = _window(time, value, frequency, periods, int(periods * points_per_period))
    return float(np.mean(sampled))


def thd_dbc(time, value, frequency, periods, harmonics=7):
    """Total harmonic distortion from the 2nd to the given harmonic, in dB below the fundamental."""
    fundamental = tone(time, value, frequency, periods)
    if fundamental <= 0:
        raise ValueError("the waveform has no fundamental")
    rest = [tone(time, value, frequency, periods, order) for order in range(2, harmonics + 1)]
    power = sum(amplitude ** 2 for amplitude in rest)
    if power == 0:
        return -300.0
    return float(10 * np.log10(power) - 20 * np.log10(fundamental))


def harmonic_dbc(time, value, frequency, periods, order):
    """Level of one harmonic in dB below the fundamental, over the same last whole periods."""
    if order < 2:
        raise ValueError("a harmonic is of order 2 or more")
    fundamental = tone(time, value, frequency, periods)
    if fundamental <= 0:
        raise ValueError("the waveform has no fundamental")
    amplitude = tone(time, value, frequency, periods, order)
    if amplitude == 0:
        return -300.0
    return float(20 * np.log10(amplitude / fundamental))


def residual_dbc(time, value, frequency, periods, points_per_period=256):
    """What is left over the last whole periods once the mean and the fundamental are taken out, rms, in dB below
    the fundamental's rms: harmonics, a second tone, an oscillation or a drift alike."""
    count = int(periods * points_per_period)
    grid, sampled = _window(time, value, frequency, periods, count)
    phasor = _phasor(grid, sampled, frequency)
    if abs(phasor) == 0:
        raise ValueError("the waveform has no fundamental")
    fundamental = np.real(phasor * np.exp(2j * np.pi * frequency * grid))
    rest = sampled - np.mean(sampled) - fundamental
    power = np.mean(rest ** 2)
    if power == 0:
        return -300.0
    return float(10 * np.log10(power) - 20 * np.log10(abs(phasor) / np.sqrt(2)))


def gain_db(time, source, response, frequency, periods):
    return float(20 * np.log10(tone(time, response, frequency, periods) / tone(time, source, frequency, periods)))
