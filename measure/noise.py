"""Integrated noise from a .noise spectral density."""

import numpy as np


def integrated_rms(freq, density, low, high):
    """RMS over [low, high] of a density in units per root hertz, trapezoids in log frequency."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.shape != density.shape or len(freq) < 2 or not np.all(np.diff(freq) > 0):
        raise ValueError("a noise density needs matching vectors at rising frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a noise density must be finite and not negative")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or low >= high:
        raise ValueError(f"the band {low:g} to {high:g} Hz is not inside the sweep")
    power = density ** 2
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    logs = np.log(freq)
    values = np.exp(np.interp(np.log(grid), logs, np.log(np.maximum(power, 1e-300))))
    # power * f integrated over log f equals power integrated over f
    total = np.trapezoid(values * grid, np.log(grid))
    return float(np.sqrt(total))
