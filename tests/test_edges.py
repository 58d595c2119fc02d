import numpy as np
import pytest

from measure import edges

TIME = np.linspace(0, 10e-6, 1001)
# high from 2 to 6 us with 10 ns edges, then high again from 8 us
LOGIC = 1.8 * np.clip(np.interp(TIME, [0, 2e-6, 2.01e-6, 6e-6, 6.01e-6, 8e-6, 8.01e-6, 10e-6],
                                [0, 0, 1, 1, 0, 0, 1, 1]), 0, 1)


def test_rising_and_falling_edges():
    assert edges.crossing(TIME, LOGIC, 0.9, rising=True) == pytest.approx(2.005e-6, abs=1e-12)
    assert edges.crossing(TIME, LOGIC, 0.9, rising=False) == pytest.approx(6.005e-6, abs=1e-12)


def test_edge_after_a_moment():
    assert edges.crossing(TIME, LOGIC, 0.9, rising=True, after=3e-6) == pytest.approx(8.005e-6, abs=1e-12)
    assert edges.crossing(TIME, LOGIC, 0.9, rising=True, after=2.005e-6) == pytest.approx(2.005e-6, abs=1e-12)


def test_value_at_an_edge():
    ramp = 0.1 - 0.02 * TIME / 1e-6
    release = edges.crossing(TIME, LOGIC, 0.9, rising=False)
    assert edges.value_at(TIME, ramp, release) == pytest.approx(-0.0201, abs=1e-9)


def test_missing_edge_fails():
    with pytest.raises(ValueError):
        edges.crossing(TIME, LOGIC, 0.9, rising=False, after=7e-6)
    with pytest.raises(ValueError):
        edges.crossing(TIME, np.zeros_like(TIME), 0.9, rising=True)


def test_garbled_waveforms_fail():
    with pytest.raises(ValueError):
        edges.crossing(TIME, LOGIC[:-1], 0.9, rising=True)
    with pytest.raises(ValueError):
        edges.crossing(TIME[::-1], LOGIC, 0.9, rising=True)
    with pytest.raises(ValueError):
        edges.value_at(TIME, np.where(TIME > 5e-6, np.nan, 0.0), 1e-6)
    with pytest.raises(ValueError):
        edges.value_at(TIME, LOGIC, 11e-6)
    with pytest.raises(ValueError):
        edges.value_at([], [], 0.0)


def test_crossing_of_a_supply_ramp():
    ramp = np.clip(TIME / 10e-6, 0, 1) * 1.8
    assert edges.crossing(TIME, ramp, 0.9, rising=True) == pytest.approx(5e-6, abs=1e-10)
    assert edges.crossing(TIME, ramp, 0.9999 * 1.8, rising=True) == pytest.approx(9.999e-6, abs=1e-10)
    with pytest.raises(ValueError):
        edges.crossing(TIME, ramp, 2.0, rising=True)
    with pytest.raises(ValueError):
        edges.crossing(TIME, 1.8 - ramp, 0.9, rising=True)
