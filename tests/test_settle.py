import numpy as np
import pytest

from measure import settle

TIME = np.linspace(0, 20e-6, 20001)


def test_first_order_settling():
    # 1% of a 1 us time constant takes ln(100) = 4.605 us
    wave = np.where(TIME < 2e-6, 0.0, 0.1 * (1 - np.exp(-(TIME - 2e-6) / 1e-6)))
    assert settle.settling_time(TIME, wave, 2e-6, 0.1) == pytest.approx(4.605e-6, rel=2e-3)


def test_falling_and_negative_waveforms():
    wave = np.where(TIME < 2e-6, 0.0, -0.1 * (1 - np.exp(-(TIME - 2e-6) / 0.5e-6)))
    assert settle.settling_time(TIME, wave, 2e-6, -0.1) == pytest.approx(2.303e-6, rel=2e-3)


def test_late_excursion_counts():
    wave = np.full_like(TIME, 0.1)
    wave[(TIME > 9e-6) & (TIME < 9.5e-6)] = 0.2
    assert settle.settling_time(TIME, wave, 1e-6, 0.1) == pytest.approx(8.5e-6, abs=2e-9)


def test_unsettled_or_bad_input_fails():
    with pytest.raises(ValueError):
        settle.settling_time(TIME, TIME, 1e-6, 1.0)
    with pytest.raises(ValueError):
        settle.settling_time(TIME, np.ones(3), 1e-6, 1.0)
    with pytest.raises(ValueError):
        settle.settling_time(TIME, np.ones_like(TIME), 1e-6, 0.0)


def test_flat_waveform_is_not_settled():
    # a reference stuck near zero never enters the band around the current it should carry
    with pytest.raises(ValueError):
        settle.settling_time(TIME, np.full_like(TIME, -2e-12), 1e-6, 5e-6)


def test_settling_is_judged_against_the_given_value():
    wave = np.where(TIME < 2e-6, 0.0, 0.95 * (1 - np.exp(-(TIME - 2e-6) / 0.2e-6)))
    assert settle.settling_time(TIME, wave, 2e-6, 0.95) == pytest.approx(0.921e-6, rel=2e-3)
    with pytest.raises(ValueError):
        settle.settling_time(TIME, wave, 2e-6, 1.0)


def test_garbled_waveform_fails():
    wave = np.full_like(TIME, 0.1)
    wave[5000] = np.nan
    with pytest.raises(ValueError):
        settle.settling_time(TIME, wave, 1e-6, 0.1)


def test_steady_value_of_a_settled_tail():
    wave = 5e-6 * (1 - np.exp(-TIME / 1e-6))
    assert settle.steady_value(TIME, wave, 2e-6) == pytest.approx(5e-6, rel=1e-6)


def test_unsteady_tail_fails():
    with pytest.raises(ValueError):
        settle.steady_value(TIME, 5e-6 * TIME / TIME[-1], 2e-6)
    with pytest.raises(ValueError):
        settle.steady_value(TIME, np.zeros_like(TIME), 2e-6)
    with pytest.raises(ValueError):
        settle.steady_value(TIME, np.ones_like(TIME), 30e-6)


def test_unsettled_end_is_told_apart():
    with pytest.raises(settle.NotSettled):
        settle.settling_time(TIME, np.full_like(TIME, 0.2), 1e-6, 0.1)
