"""Lines of evenly sampled multi-tone records, and the -3 dB frequency read between tones."""

import numpy as np

from measure import response

# Largest ratio of two neighbouring tones that a cutoff may be read between.
# Interpolating dB against log frequency over 6% errs by about 0.1% on a
# second-order cutoff.
WIDEST_STEP = 1.06


def _record(time, value, window):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 8:
        raise ValueError("a record needs matching time and value vectors of eight points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the record holds a value that is not a number")
    steps = np.diff(time)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise ValueError("the record is not evenly sampled")
    count = int(round(window / step))
    if count < 8 or abs(count * step - window) > 1e-6 * window:
        raise ValueError(f"a window of {window:.6g} s is not a whole number of {step:.6g} s samples")
    if count > len(time):
        raise ValueError(f"the record lasts {len(time) * step:.6g} s, shorter than the {window:.6g} s window")
    return value[-count:], count


def lines(time, value, frequencies, window):
    """Complex amplitude (peak volts) of each frequency over the last window seconds.

    Every frequency must fit a whole number of periods in the window, so that the
    lines fall on exact bins and do not leak into each other.
    """
    tail, count = _record(time, value, window)
    spectrum = np.fft.rfft(tail) * 2.0 / count
    found = []
    for frequency in np.atleast_1d(np.asarray(frequencies, float)):
        periods = frequency * window
        index = int(round(periods))
        if frequency <= 0 or abs(periods - index) > 1e-6 * max(1.0, periods):
            raise ValueError(f"{frequency:.6g} Hz does not fit whole periods in {window:.6g} s")
        if index >= count // 2:
            raise ValueError(f"{frequency:.6g} Hz is above half the sampling rate")
        found.append(spectrum[index])
    return np.array(found)


def gains_db(time, source, output, frequencies, window):
    """Gain from source to output at each tone, in dB."""
    into = lines(time, source, frequencies, window)
    out = lines(time, output, frequencies, window)
    if np.any(np.abs(into) == 0):
        raise ValueError("the source lacks one of the tones")
    return 20 * np.log10(np.abs(out) / np.abs(into))


def cutoff(frequencies, gains):
    """Frequency where the gain falls 3 dB below that of the first tone, between two close tones."""
    frequencies, gains = np.asarray(frequencies, float), np.asarray(gains, float)
    found = response.f3db(frequencies, gains)
    upper = int(np.nonzero(frequencies > found)[0][0]) if np.any(frequencies > found) else len(frequencies)
    if upper == len(frequencies) or upper < 2 or frequencies[upper] / frequencies[upper - 1] > WIDEST_STEP:
        raise ValueError(f"the cutoff near {found:.6g} Hz lies outside the closely spaced tones")
    return found


def harmonics_dbc(time, value, fundamental, window, orders):
    """Level of each harmonic order in dB below the fundamental."""
    levels = np.abs(lines(time, value, [fundamental * order for order in (1, *orders)], window))
    if levels[0] == 0:
        raise ValueError("the record has no fundamental")
    with np.errstate(divide="ignore"):
        return {order: float(20 * np.log10(level / levels[0])) for order, level in zip(orders, levels[1:])}


def thd_dbc(time, value, fundamental, window, highest=7):
    """Total harmonic distortion from the 2nd to the highest harmonic, in dB below the fundamental."""
    levels = harmonics_dbc(time, value, fundamental, window, range(2, highest + 1))
    power = sum(10 ** (level / 10) for level in levels.values())
    return -300.0 if power == 0 else float(10 * np.log10(power))


def spur_dbc(time, value, fundamental, window, known):
    """Largest line away from DC and the known frequencies, in dB below the line at fundamental."""
    tail, count = _record(time, value, window)
    levels = np.abs(np.fft.rfft(tail)) * 2.0 / count
    reference = np.abs(lines(time, value, [fundamental], window))[0]
    if reference == 0:
        raise ValueError("the record has no fundamental")
    others = np.ones(len(levels), bool)
    others[0] = False
    for frequency in np.atleast_1d(np.asarray(known, float)):
        index = int(round(frequency * window))
        if not 0 < index < len(levels):
            raise ValueError(f"{frequency:.6g} Hz lies outside the record's spectrum")
        others[index] = False
    worst = levels[others].max()
    return -300.0 if worst == 0 else float(20 * np.log10(worst / reference))


def intermod_dbc(time, value, first, second, window):
    """Larger third-order product (2f1 - f2 or 2f2 - f1) in dB below the weaker of the two tones."""
    if first == second:
        raise ValueError("a two-tone test needs two frequencies")
    low, high = sorted((first, second))
    levels = np.abs(lines(time, value, [low, high, 2 * low - high, 2 * high - low], window))
    if min(levels[:2]) == 0:
        raise ValueError("the record lacks one of the two tones")
    worst = max(levels[2:])
    return -300.0 if worst == 0 else float(20 * np.log10(worst / min(levels[:2])))
