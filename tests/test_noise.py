import numpy as np
import pytest

from measure import noise


def test_white_noise():
    freq = np.logspace(2, 7, 501)
    density = np.full_like(freq, 100e-9)
    # 100 nV/rtHz over 999 kHz is 99.95 uV
    assert noise.integrated_rms(freq, density, 1e3, 1e6) == pytest.approx(99.95e-6, rel=1e-3)


def test_flicker_noise():
    freq = np.logspace(2, 7, 501)
    density = 1e-6 / np.sqrt(freq)
    # power 1e-12/f integrates to 1e-12 * ln(1000)
    assert noise.integrated_rms(freq, density, 1e3, 1e6) == pytest.approx(np.sqrt(1e-12 * np.log(1e3)), rel=1e-3)


def test_band_edges_and_factor_two():
    freq = np.logspace(2, 7, 501)
    density = np.full_like(freq, 100e-9)
    whole = noise.integrated_rms(freq, density, 1e3, 1e6)
    assert noise.integrated_rms(freq, 2 * density, 1e3, 1e6) == pytest.approx(2 * whole)
    assert noise.integrated_rms(freq, density, 1e3, 0.5e6) == pytest.approx(whole * np.sqrt(0.499 / 0.999), rel=1e-3)


def test_bad_input_fails():
    freq = np.logspace(4, 7, 31)
    with pytest.raises(ValueError):
        noise.integrated_rms(freq, np.ones_like(freq), 1e3, 1e6)
    with pytest.raises(ValueError):
        noise.integrated_rms(freq, -np.ones_like(freq), 1e4, 1e6)
    with pytest.raises(ValueError):
        noise.integrated_rms(freq, np.ones(5), 1e4, 1e6)
