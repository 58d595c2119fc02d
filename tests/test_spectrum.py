import numpy as np
import pytest

from measure import spectrum

F0 = 100e3
TIME = np.linspace(0, 50e-6, 20001)


def test_amplitude_of_a_tone():
    wave = 0.1 * np.sin(2 * np.pi * F0 * TIME + 0.3) + 0.5
    assert spectrum.tone(TIME, wave, F0, 2) == pytest.approx(0.1, rel=1e-3)


def test_thd_of_known_harmonics():
    # 1% second and 0.5% third: 20*log10(sqrt(1e-4 + 2.5e-5)) = -39.03 dBc
    wave = np.sin(2 * np.pi * F0 * TIME) + 0.01 * np.sin(4 * np.pi * F0 * TIME) + 0.005 * np.cos(6 * np.pi * F0 * TIME)
    assert spectrum.thd_dbc(TIME, wave, F0, 2) == pytest.approx(-39.03, abs=0.05)


def test_thd_catches_factor_of_two():
    wave = np.sin(2 * np.pi * F0 * TIME) + 0.02 * np.sin(4 * np.pi * F0 * TIME)
    assert spectrum.thd_dbc(TIME, wave, F0, 2) == pytest.approx(-33.98, abs=0.05)


def test_gain_sign():
    source = 0.1 * np.sin(2 * np.pi * F0 * TIME)
    assert spectrum.gain_db(TIME, source, 0.05 * np.sin(2 * np.pi * F0 * TIME), F0, 2) == pytest.approx(-6.02, abs=0.01)
    assert spectrum.gain_db(TIME, 0.05 * np.sin(2 * np.pi * F0 * TIME), source, F0, 2) == pytest.approx(6.02, abs=0.01)


def test_mean_keeps_its_sign_and_skips_the_start():
    # a 30 mV start-up step before the window must not count
    wave = 0.1 * np.sin(2 * np.pi * F0 * TIME) - 0.0042 + np.where(TIME < 20e-6, 0.03, 0.0)
    assert spectrum.mean(TIME, wave, F0, 2) == pytest.approx(-0.0042, abs=2e-6)
    assert spectrum.mean(TIME, -wave, F0, 2) == pytest.approx(0.0042, abs=2e-6)


def test_mean_of_uneven_samples():
    # dense samples on the positive half-periods must not pull the mean up
    time = np.unique(np.concatenate([TIME, np.linspace(30e-6, 35e-6, 20001), np.linspace(40e-6, 45e-6, 20001)]))
    wave = 0.9 + 0.2 * np.sin(2 * np.pi * F0 * time)
    assert spectrum.mean(time, wave, F0, 2) == pytest.approx(0.9, abs=1e-5)


def test_short_or_garbled_waveforms_fail():
    with pytest.raises(ValueError):
        spectrum.tone(TIME[:100], np.ones(100), F0, 2)
    with pytest.raises(ValueError):
        spectrum.tone(TIME, np.ones(5), F0, 2)
    with pytest.raises(ValueError):
        spectrum.thd_dbc(TIME, np.zeros_like(TIME), F0, 2)
    with pytest.raises(ValueError):
        spectrum.mean(TIME[:100], np.ones(100), F0, 2)
    with pytest.raises(ValueError):
        spectrum.mean(TIME, np.where(TIME > 45e-6, np.nan, 1.0), F0, 2)


def test_each_harmonic_against_the_fundamental():
    # 1% second and 0.5% third: -40.00 and -46.02 dBc, each at its own order
    wave = 0.2 * np.sin(2 * np.pi * F0 * TIME) + 0.002 * np.sin(4 * np.pi * F0 * TIME) + 0.001 * np.cos(6 * np.pi * F0 * TIME)
    assert spectrum.harmonic_dbc(TIME, wave, F0, 2, 2) == pytest.approx(-40.0, abs=0.02)
    assert spectrum.harmonic_dbc(TIME, wave, F0, 2, 3) == pytest.approx(-46.02, abs=0.02)
    assert spectrum.harmonic_dbc(TIME, -wave, F0, 2, 3) == pytest.approx(-46.02, abs=0.02)
    assert spectrum.harmonic_dbc(TIME, 0.2 * np.sin(2 * np.pi * F0 * TIME), F0, 2, 2) < -150


def test_harmonic_needs_an_order_and_a_fundamental():
    wave = np.sin(2 * np.pi * F0 * TIME)
    with pytest.raises(ValueError):
        spectrum.harmonic_dbc(TIME, wave, F0, 2, 1)
    with pytest.raises(ValueError):
        spectrum.harmonic_dbc(TIME, np.zeros_like(TIME), F0, 2, 2)
    with pytest.raises(ValueError):
        spectrum.harmonic_dbc(TIME[:100], wave[:100], F0, 2, 2)


def test_residual_of_a_second_tone():
    # 10% of the fundamental at 5 F0, whole periods in the window: -20 dBc; 20% gives -13.98
    tone = 0.1 * np.sin(2 * np.pi * F0 * TIME + 0.4) + 0.7
    assert spectrum.residual_dbc(TIME, tone + 0.01 * np.sin(10 * np.pi * F0 * TIME), F0, 2) == pytest.approx(-20.0, abs=0.05)
    assert spectrum.residual_dbc(TIME, tone + 0.02 * np.cos(10 * np.pi * F0 * TIME), F0, 2) == pytest.approx(-13.98, abs=0.05)


def test_residual_of_an_oscillation_larger_than_the_tone():
    # an oscillation 30 times the tone, as a filter with its damping reversed gives: 29.54 dB over whole periods,
    # and still over 20 dB where its leak into the fundamental's bin doubles the tone
    wave = 0.05 * np.sin(2 * np.pi * F0 * TIME) + 1.5 * np.sin(2 * np.pi * 5 * F0 * TIME)
    assert spectrum.residual_dbc(TIME, wave, F0, 2) == pytest.approx(29.54, abs=0.05)
    leaking = 0.05 * np.sin(2 * np.pi * F0 * TIME) + 1.5 * np.sin(2 * np.pi * 5.2 * F0 * TIME)
    assert spectrum.residual_dbc(TIME, leaking, F0, 2) > 20


def test_residual_of_a_clean_tone_and_its_dc():
    assert spectrum.residual_dbc(TIME, 0.1 * np.cos(2 * np.pi * F0 * TIME) - 0.3, F0, 2) < -100


def test_residual_needs_a_tone_and_a_whole_window():
    with pytest.raises(ValueError):
        spectrum.residual_dbc(TIME, np.full_like(TIME, 0.5), F0, 2)
    with pytest.raises(ValueError):
        spectrum.residual_dbc(TIME[:100], np.sin(2 * np.pi * F0 * TIME[:100]), F0, 2)
    with pytest.raises(ValueError):
        spectrum.residual_dbc(TIME, np.where(TIME > 45e-6, np.nan, np.sin(2 * np.pi * F0 * TIME)), F0, 2)
