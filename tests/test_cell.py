import numpy as np
import pytest

from measure import cell

VOLTS = np.linspace(-0.2, 0.2, 161)


def test_transconductance_and_cubic_term():
    # With an offset and a square term, which must not leak into g or the cubic term
    amps = 50e-6 * VOLTS * (1 - 0.6 * VOLTS ** 2) + 3e-9 + 2e-6 * VOLTS ** 2
    g, cubic = cell.transconductance(VOLTS, amps)
    assert g == pytest.approx(50e-6, rel=1e-6)
    assert cubic == pytest.approx(-0.6, rel=1e-4)


def test_transconductance_keeps_its_sign():
    g, cubic = cell.transconductance(VOLTS, -25e-6 * VOLTS * (1 + 1.2 * VOLTS ** 2))
    assert g == pytest.approx(-25e-6, rel=1e-6)
    assert cubic == pytest.approx(1.2, rel=1e-4)


def test_sweeps_that_fall_short_or_are_garbled_fail():
    amps = 50e-6 * VOLTS
    with pytest.raises(ValueError):
        cell.transconductance(VOLTS[VOLTS > -0.1], amps[VOLTS > -0.1])
    with pytest.raises(ValueError):
        cell.transconductance(VOLTS, np.where(VOLTS > 0.1, np.nan, amps))
    with pytest.raises(ValueError):
        cell.transconductance(VOLTS, amps[:-1])
    with pytest.raises(ValueError):
        cell.transconductance(VOLTS, np.zeros_like(VOLTS))


def test_capacitance():
    assert cell.capacitance(100e3, 1e-9 + 2j * np.pi * 100e3 * 3e-12) == pytest.approx(3e-12, rel=1e-9)
    assert cell.capacitance(100e3, -2j * np.pi * 100e3 * 3e-12) == pytest.approx(-3e-12, rel=1e-9)
    with pytest.raises(ValueError):
        cell.capacitance(0, 1j)
    with pytest.raises(ValueError):
        cell.capacitance(100e3, complex(np.nan, 1.0))


def grounded(out, pair1, pair2):
    """A cell whose pins each carry a capacitance to ground, per side."""
    return np.diag([out, pair1, pair2])


def bridged(first, second, value):
    """A cell with a capacitor from each pin of one port to the like pin of another."""
    matrix = np.zeros((3, 3))
    matrix[first, first] = matrix[second, second] = value
    matrix[first, second] = matrix[second, first] = -value
    return matrix


def test_grounded_pins_add_up_per_node():
    c = grounded(0.2e-12, 2.5e-12, 3.1e-12)
    # BP: G1 and G3 outputs, both pairs of G2 and of G3
    assert cell.bp_capacitance(c, 10e-12) == pytest.approx(10e-12 + 2 * (0.2e-12 + 2.5e-12 + 3.1e-12))
    # LP: G2 output and G1's second pair, with the load
    assert cell.lp_capacitance(c, 9e-12, 0.2e-12) == pytest.approx(9e-12 + 0.2e-12 + 3.1e-12 + 0.2e-12)


def test_capacitors_across_a_node_count_twice_a_side():
    # Pair 1 to pair 2 pins join bpp to bpn in G2 and G3, twice each: 4 a side from each cell
    assert cell.bp_capacitance(bridged(cell.PAIR1, cell.PAIR2, 10e-15), 0) == pytest.approx(80e-15)
    # Pair 1 to output: across BP in G3 (4), on BP alone at G1's output (1) and G2's pair 1 (1)
    assert cell.bp_capacitance(bridged(cell.PAIR1, cell.OUT, 10e-15), 0) == pytest.approx(60e-15)
    # Pair 2 to output: G3 crosses both, so its capacitors join a side to itself and count nothing
    assert cell.bp_capacitance(bridged(cell.PAIR2, cell.OUT, 10e-15), 0) == pytest.approx(20e-15)
    assert cell.lp_capacitance(bridged(cell.PAIR1, cell.OUT, 10e-15), 0, 0) == pytest.approx(10e-15)
    assert cell.lp_capacitance(bridged(cell.PAIR2, cell.OUT, 10e-15), 0, 0) == pytest.approx(20e-15)


def test_garbled_matrices_fail():
    with pytest.raises(ValueError):
        cell.bp_capacitance(np.zeros((2, 3)), 0)
    with pytest.raises(ValueError):
        cell.lp_capacitance(np.full((3, 3), np.nan), 0, 0)
