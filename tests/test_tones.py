import numpy as np
import pytest

from measure import tones

STEP = 10e-9
WINDOW = 1e-3
# A settling stretch before the window, which must not count
TIME = np.arange(int(1.2 * WINDOW / STEP)) * STEP


def wave(*parts):
    return sum(amplitude * np.sin(2 * np.pi * frequency * TIME + phase) for frequency, amplitude, phase in parts)


def butterworth_db(frequency, corner):
    return -10 * np.log10(1 + (np.asarray(frequency) / corner) ** 4)


def three_db(corner):
    """Where a second-order Butterworth is 3.0 dB down, just under its corner."""
    return corner * (10 ** 0.3 - 1) ** 0.25


def test_lines_of_known_tones():
    record = wave((10e3, 1.0, 0.0), (100e3, 0.5, 1.0), (1e6, 0.25, -2.0))
    found = np.abs(tones.lines(TIME, record, [10e3, 100e3, 1e6, 2e6], WINDOW))
    assert found == pytest.approx([1.0, 0.5, 0.25, 0.0], abs=1e-9)


def test_settling_before_the_window_does_not_count():
    record = wave((100e3, 0.5, 0.0)) + np.where(TIME < 0.1e-3, 0.3 * np.sin(2 * np.pi * 100e3 * TIME), 0.0)
    assert abs(tones.lines(TIME, record, [100e3], WINDOW)[0]) == pytest.approx(0.5, abs=1e-9)


def test_gain_keeps_its_sign():
    source = wave((10e3, 1e-3, 0.0), (1e6, 1e-3, 0.5))
    output = wave((10e3, 1e-3, 0.3), (1e6, 0.5e-3, 1.5))
    assert tones.gains_db(TIME, source, output, [10e3, 1e6], WINDOW) == pytest.approx([0.0, -6.0206], abs=1e-3)
    assert tones.gains_db(TIME, output, source, [10e3, 1e6], WINDOW) == pytest.approx([0.0, 6.0206], abs=1e-3)


def test_cutoff_of_a_butterworth_between_tones():
    frequencies = np.concatenate([[10e3], 500e3 * np.linspace(0.9, 1.1, 21)])
    assert tones.cutoff(frequencies, butterworth_db(frequencies, 503e3)) == pytest.approx(three_db(503e3), rel=2e-4)
    # A factor of two in the cutoff must show, read from the matching tones
    frequencies = np.concatenate([[10e3], 1e6 * np.linspace(0.9, 1.1, 21)])
    assert tones.cutoff(frequencies, butterworth_db(frequencies, 1006e3)) == pytest.approx(three_db(1006e3), rel=2e-4)


def test_cutoff_with_a_lower_reference_gain():
    frequencies = np.concatenate([[10e3], 500e3 * np.linspace(0.9, 1.1, 21)])
    gains = butterworth_db(frequencies, 497e3) - 0.4
    assert tones.cutoff(frequencies, gains) == pytest.approx(three_db(497e3), rel=2e-4)


def test_cutoff_outside_the_close_tones_fails():
    frequencies = np.array([10e3, 400e3, 500e3, 505e3, 510e3])
    with pytest.raises(ValueError):
        tones.cutoff(frequencies, butterworth_db(frequencies, 450e3))
    with pytest.raises(ValueError):
        tones.cutoff(frequencies, butterworth_db(frequencies, 900e3))


def test_harmonics_and_thd():
    # 1% second and 0.5% third: 20*log10(sqrt(1e-4 + 2.5e-5)) = -39.03 dBc
    record = wave((100e3, 1.0, 0.0), (200e3, 0.01, 0.2), (300e3, 0.005, 0.4))
    levels = tones.harmonics_dbc(TIME, record, 100e3, WINDOW, [2, 3, 4])
    assert levels[2] == pytest.approx(-40.0, abs=1e-3)
    assert levels[3] == pytest.approx(-46.02, abs=1e-2)
    assert levels[4] < -150
    assert tones.thd_dbc(TIME, record, 100e3, WINDOW) == pytest.approx(-39.03, abs=0.01)


def test_largest_spur_away_from_the_known_lines():
    record = wave((100e3, 1.0, 0.0), (200e3, 0.01, 0.0), (137e3, 0.001, 0.3), (611e3, 0.002, 0.0))
    assert tones.spur_dbc(TIME, record, 100e3, WINDOW, [100e3, 200e3]) == pytest.approx(-53.98, abs=0.01)
    assert tones.spur_dbc(TIME, record, 100e3, WINDOW, [100e3, 200e3, 611e3]) == pytest.approx(-60.0, abs=0.01)
    with pytest.raises(ValueError):
        tones.spur_dbc(TIME, record, 100.5e3, WINDOW, [100e3])


def test_intermod_takes_the_larger_product_either_way():
    tones_only = wave((300e3, 0.1, 0.0), (320e3, 0.1, 1.0))
    lower = tones_only + wave((280e3, 0.002, 0.0), (340e3, 0.001, 0.0))
    upper = tones_only + wave((280e3, 0.001, 0.0), (340e3, 0.002, 0.0))
    assert tones.intermod_dbc(TIME, lower, 300e3, 320e3, WINDOW) == pytest.approx(-33.98, abs=0.01)
    assert tones.intermod_dbc(TIME, upper, 320e3, 300e3, WINDOW) == pytest.approx(-33.98, abs=0.01)


def test_garbled_or_short_records_fail():
    record = wave((100e3, 1.0, 0.0))
    with pytest.raises(ValueError):
        tones.lines(TIME, np.where(TIME > WINDOW, np.nan, record), [100e3], WINDOW)
    with pytest.raises(ValueError):
        tones.lines(TIME[: len(TIME) // 2], record[: len(TIME) // 2], [100e3], WINDOW)
    with pytest.raises(ValueError):
        tones.lines(TIME, record[:-1], [100e3], WINDOW)
    uneven = TIME.copy()
    uneven[-10] += 0.3 * STEP
    with pytest.raises(ValueError):
        tones.lines(uneven, record, [100e3], WINDOW)
    # 100.5 kHz leaves half a period over, and 60 MHz is above half the sampling rate
    with pytest.raises(ValueError):
        tones.lines(TIME, record, [100.5e3], WINDOW)
    with pytest.raises(ValueError):
        tones.lines(TIME, record, [60e6], WINDOW)
    with pytest.raises(ValueError):
        tones.gains_db(TIME, np.zeros_like(record), record, [100e3], WINDOW)
    with pytest.raises(ValueError):
        tones.thd_dbc(TIME, np.zeros_like(record), 100e3, WINDOW)
