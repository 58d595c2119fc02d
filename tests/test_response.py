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


def test_larger_deviation_keeps_its_sign_in_both_orders():
    assert response.larger_deviation_pct([97.0, 102.0], 100.0) == pytest.approx(-3.0)
    assert response.larger_deviation_pct([102.0, 97.0], 100.0) == pytest.approx(-3.0)
    assert response.larger_deviation_pct([98.0, 103.0], 100.0) == pytest.approx(3.0)
    assert response.larger_deviation_pct([103.0, 98.0], 100.0) == pytest.approx(3.0)
    assert response.larger_deviation_pct([520e3, 510e3], 500e3) == pytest.approx(4.0)


@pytest.mark.parametrize("values, reference", [([], 1.0), ([np.nan, 1.0], 1.0), ([1.0, 2.0], 0.0),
                                               ([1.0, 2.0], np.nan)])
def test_larger_deviation_of_bad_input_fails(values, reference):
    with pytest.raises(ValueError):
        response.larger_deviation_pct(values, reference)


def test_ideal_lowpass():
    assert response.ideal_lowpass_db(500e3, 500e3) == pytest.approx(-3.0103, abs=1e-4)
    assert response.ideal_lowpass_db(10e6, 500e3) == pytest.approx(-52.0412, abs=1e-3)


def test_stopband_error_of_butterworth_responses():
    for cutoff in (500e3, 1e6):
        stop = 20 * cutoff
        low, exact = -0.3, butterworth(stop, cutoff) - 0.3
        assert response.stopband_error_db(exact, low, stop, cutoff) == pytest.approx(0.0, abs=1e-9)
        # Feedthrough that lifts the stopband by 6 dB reads +6; a stopband 6 dB lower reads -6.
        assert response.stopband_error_db(exact + 6, low, stop, cutoff) == pytest.approx(6.0, abs=1e-9)
        assert response.stopband_error_db(exact - 6, low, stop, cutoff) == pytest.approx(-6.0, abs=1e-9)


def test_stopband_error_with_the_measured_cutoff():
    # The cutoff is read 3.0 dB down, where x**4 = 10**0.3 - 1, a little below the 3.01 dB corner: 0.0206 dB.
    freq = np.logspace(4, np.log10(20e6), 3001)
    gain = butterworth(freq, 500e3) - 0.3
    offset = -10 * np.log10(10 ** 0.3 - 1)
    assert response.stopband_error_db(butterworth(10e6, 500e3) - 0.3, gain[0], 10e6, response.f3db(freq, gain)) == \
        pytest.approx(offset, abs=1e-3)


def test_stopband_error_catches_a_cutoff_off_by_two():
    # A cutoff taken twice too high moves the ideal by 40 log10(2) = 12 dB at 20 times the cutoff.
    stop = 10e6
    exact = butterworth(np.array([stop]), 500e3)[0]
    assert response.stopband_error_db(exact, 0.0, stop, 1e6) == pytest.approx(-12.04, abs=0.05)


@pytest.mark.parametrize("args", [(np.nan, 0.0, 10e6, 500e3), (-50.0, np.nan, 10e6, 500e3), (-50.0, 0.0, 10e6, 0.0),
                                  (-50.0, 0.0, -1.0, 500e3)])
def test_stopband_error_of_bad_input_fails(args):
    with pytest.raises(ValueError):
        response.stopband_error_db(*args)


class Counted:
    """Cutoffs of a DAC, handed out a list of codes at a time, as the trim bench's ngspice runs do."""

    def __init__(self, cutoffs):
        self.cutoffs = list(cutoffs)
        self.asked = []

    def __call__(self, codes):
        self.asked.append(list(codes))
        return {code: self.cutoffs[code] for code in codes}


def geometric(start=320e3, ratio=1.03):
    return [start * ratio ** code for code in range(32)]


def test_search_finds_the_nearest_code_of_a_geometric_dac():
    cutoffs = geometric()
    dac = Counted(cutoffs)
    code, known = response.search_code(dac, 500e3)
    assert code == response.best_code(cutoffs, 500e3) == 15
    assert len(known) <= 6
    assert dac.asked[0] == [0, 31]


def test_search_matches_the_full_sweep_far_from_its_guess():
    # Steps bunched at the top put the geometric guess several codes off.
    cutoffs = [300e3 + 5e3 * code for code in range(24)] + [420e3 + 60e3 * step for step in range(1, 9)]
    for nominal in (310e3, 402e3, 500e3, 860e3):
        code, _ = response.search_code(Counted(cutoffs), nominal)
        assert code == response.best_code(cutoffs, nominal)


def test_search_picks_the_nearer_of_unequal_neighbours_in_both_orders():
    cutoffs = geometric()
    cutoffs[15], cutoffs[16] = 497e3, 501e3
    assert response.search_code(Counted(cutoffs), 500e3)[0] == 16
    cutoffs[15], cutoffs[16] = 499e3, 503e3
    assert response.search_code(Counted(cutoffs), 500e3)[0] == 15


def test_search_stops_at_the_ends():
    cutoffs = geometric()
    assert response.search_code(Counted(cutoffs), 100e3)[0] == 0
    assert response.search_code(Counted(cutoffs), 5e6)[0] == 31


def test_search_catches_a_factor_of_two():
    # Twice the cutoff at every code moves the trim down by about 23 codes of 3%.
    slow = response.search_code(Counted(geometric(start=240e3)), 500e3)[0]
    fast = response.search_code(Counted(geometric(start=480e3)), 500e3)[0]
    assert slow - fast == pytest.approx(np.log(2) / np.log(1.03), abs=1)


def test_search_fails_on_a_falling_or_broken_dac():
    with pytest.raises(ValueError):
        response.search_code(Counted(geometric()[::-1]), 500e3)
    bent = geometric()
    bent[14], bent[15] = bent[15], bent[14]
    with pytest.raises(ValueError):
        response.search_code(Counted(bent), 500e3)
    broken = geometric()
    broken[15] = float("nan")
    with pytest.raises(ValueError):
        response.search_code(Counted(broken), 500e3)
    with pytest.raises(ValueError):
        response.search_code(lambda codes: {0: 1e5}, 500e3)


def test_nearest_code_of_a_partial_sweep():
    assert response.nearest_code({3: 488e3, 4: 515e3, 9: 900e3}, 500e3) == 3
    assert response.nearest_code({4: 515e3, 3: 488e3}, 500e3) == 3
    assert response.nearest_code({3: 480e3, 4: 515e3}, 500e3) == 4
    with pytest.raises(ValueError):
        response.nearest_code({}, 500e3)
    with pytest.raises(ValueError):
        response.nearest_code({32: 500e3}, 500e3)
