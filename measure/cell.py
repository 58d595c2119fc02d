"""Transconductor figures from slow ramps and AC admittances, and the filter's node capacitances."""

import numpy as np

# Ports of the cell's admittance matrix, in its rows and columns
OUT, PAIR1, PAIR2 = 0, 1, 2


def _fit(volts, amps, span, degree):
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    if volts.ndim != 1 or volts.shape != amps.shape:
        raise ValueError("a sweep needs matching voltage and current vectors")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise ValueError("the sweep holds a value that is not a number")
    inside = np.abs(volts) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < degree + 3 or volts[inside].min() > -0.9 * span or volts[inside].max() < 0.9 * span:
        raise ValueError(f"the sweep must cover -{span:g} to {span:g} V with {degree + 3} points or more")
    # Scaled to the span so the fit stays well conditioned
    terms = np.polynomial.polynomial.polyfit(volts[inside] / span, amps[inside], degree)
    return terms / span ** np.arange(degree + 1)


def transconductance(volts, amps, span=0.15):
    """Slope at zero and relative cubic term of i = g v (1 + cubic v^2), from a fifth-order fit over +-span."""
    terms = _fit(volts, amps, span, 5)
    if terms[1] == 0:
        raise ValueError("the sweep shows no transconductance")
    return float(terms[1]), float(terms[3] / terms[1])


def capacitance(frequency, admittance):
    """Capacitance of an admittance's imaginary part at one frequency."""
    frequency, admittance = float(frequency), complex(admittance)
    if not frequency > 0 or not np.isfinite(admittance):
        raise ValueError("a capacitance needs a positive frequency and a finite admittance")
    return admittance.imag / (2 * np.pi * frequency)


def _matrix(cell):
    cell = np.asarray(cell, float)
    if cell.shape != (3, 3) or not np.all(np.isfinite(cell)):
        raise ValueError("a cell needs a finite 3 by 3 capacitance matrix (out, pair 1, pair 2)")
    return cell


def bp_capacitance(cell, bank):
    """Capacitance a side on the bandpass node, from the cell's differential capacitance matrix.

    cell[j][k] is Im(i_j / v_k) / w, with i_j the differential current into port j
    and v_k the differential voltage on port k. G1's output, both input pairs of
    G2, and G3 land here. G3 has both pairs and its output on the node (pair 2
    and the output crossed), so its transcapacitances count as well.
    """
    c = _matrix(cell)
    g1 = c[OUT, OUT]
    g2 = c[PAIR1, PAIR1] + c[PAIR2, PAIR2] - c[PAIR1, PAIR2] - c[PAIR2, PAIR1]
    g3 = (c[OUT, OUT] - c[OUT, PAIR1] + c[OUT, PAIR2] - c[PAIR1, OUT] + c[PAIR1, PAIR1] - c[PAIR1, PAIR2]
          + c[PAIR2, OUT] - c[PAIR2, PAIR1] + c[PAIR2, PAIR2])
    return float(bank + g1 + g2 + g3)


def lp_capacitance(cell, bank, load):
    """Capacitance a side on the lowpass node: bank, G2's output, G1's second pair and the output load."""
    c = _matrix(cell)
    return float(bank + c[OUT, OUT] + c[PAIR2, PAIR2] + load)
