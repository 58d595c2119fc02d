import numpy as np
import pytest

from measure import response


def butterworth(freq, cutoff, order=2):
    return -10 * np.log10(1 + (freq / cutoff) ** (2 * order))


def second_order(freq, f0, q):
    s = 1j * freq / f0
    return 20 * np.log10(np.abs(1 / (s ** 2 + s / q + 1)))


FREQ = np.logspace(4, 7, 301)


def test_cutoff_of_butterworth():
    assert response.f3db(FREQ, butterworth(FREQ, 500e3)) == pytest.approx(500e3, rel=0.003)


def test_cutoff_is_relative_to_passband_gain():
    assert response.f3db(FREQ, butterworth(FREQ, 1e6) - 0.7) == pytest.approx(1e6, rel=0.003)


def test_cutoff_catches_factor_of_two():
    assert response.f3db(FREQ, butterworth(FREQ, 250e3)) < 0.55 * response.f3db(FREQ, butterworth(FREQ, 500e3))


def test_peaking_of_q_one():
    # Q = 1 peaks by 20*log10(Q/sqrt(1 - 1/(4 Q^2))) = 1.25 dB
    freq = np.logspace(4, 7, 3001)
    assert response.peaking_db(freq, second_order(freq, 500e3, 1.0)) == pytest.approx(1.249, abs=0.01)
    assert response.peaking_db(freq, second_order(freq, 500e3, 2 ** -0.5)) == pytest.approx(0.0, abs=1e-6)


def test_best_code_in_both_orders():
    cutoffs = np.linspace(300e3, 900e3, 32)
    code = response.best_code(cutoffs, 500e3)
    assert abs(cutoffs[code] - 500e3) == np.min(np.abs(cutoffs - 500e3))
    assert response.best_code(cutoffs[::-1], 500e3) == 31 - code


def test_best_code_picks_the_nearer_of_unequal_neighbours():
    cutoffs = np.full(32, 1e9)
    cutoffs[[10, 11]] = [490e3, 512e3]
    assert response.best_code(cutoffs, 500e3) == 10
    cutoffs[[10, 11]] = [488e3, 505e3]
    assert response.best_code(cutoffs, 500e3) == 11


def test_code_margin():
    assert response.code_margin(3) == 3
    assert response.code_margin(29) == 2
    with pytest.raises(ValueError):
        response.code_margin(32)


def test_error_sign():
    assert response.error_pct(525e3, 500e3) == pytest.approx(5.0)
    assert response.error_pct(475e3, 500e3) == pytest.approx(-5.0)


def test_bad_responses_fail():
    with pytest.raises(ValueError):
        response.f3db(FREQ, np.zeros_like(FREQ))
    with pytest.raises(ValueError):
        response.f3db(FREQ[:10], butterworth(FREQ, 500e3))
    with pytest.raises(ValueError):
        response.f3db(FREQ, np.where(FREQ > 1e6, np.nan, 0.0))
    with pytest.raises(ValueError):
        response.best_code(np.ones(31), 1.0)
