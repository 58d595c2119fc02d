import numpy as np
import pytest

from measure import loop

FREQ = np.logspace(0, 9, 2001)


def two_pole(freq, dc, first, second):
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def probe_runs(gm, out_admittance, load_admittance, reverse=0.0):
    """Node voltages and probe current of both Tian runs on a driver gm*vb into Ya, loading Yb, with reverse coupling."""
    # Into the network at a: gm*vb + Ya*va ; at b: Yb*vb + reverse*va
    runs = []
    for vx, ix in ((1.0, 0.0), (0.0, 1.0)):
        # unknowns va, vb with vb = va + vx and ix = Ia + Ib
        ya, yb = out_admittance, load_admittance
        va = (ix - (gm + yb) * vx) / (gm + ya + yb + reverse)
        vb = va + vx
        runs.append((va, vb, yb * vb + reverse * va))
    return runs


def test_tian_gives_the_unilateral_loop_gain():
    s = 2j * np.pi * FREQ
    gm, ya, yb = 1e-3, 1e-6 + s * 1e-12, 2e-6 + s * 4e-12
    (va, vb, _), (_, _, current) = probe_runs(gm, ya, yb)
    assert np.allclose(loop.loop_gain(va, vb, current), gm / (ya + yb))


def test_tian_sign_and_factor():
    s = 2j * np.pi * FREQ
    (va, vb, _), (_, _, current) = probe_runs(2e-3, 1e-6 + s * 1e-12, 2e-6 + s * 4e-12)
    gain = loop.loop_gain(va, vb, current)
    assert gain[0].real == pytest.approx(2e-3 / 3e-6, rel=1e-6)


def test_phase_margin_of_two_pole_loop():
    # dc 1000, poles 1 kHz and 1 MHz: crossing near 786 kHz, margin 51.8 degrees
    gain = two_pole(FREQ, 1000, 1e3, 1e6)
    assert loop.phase_margin(FREQ, gain) == pytest.approx(51.8, abs=0.3)
    assert loop.unity_frequency(FREQ, gain) == pytest.approx(786e3, rel=0.01)


def test_smaller_second_pole_gives_less_margin():
    wide = loop.phase_margin(FREQ, two_pole(FREQ, 1000, 1e3, 4e6))
    narrow = loop.phase_margin(FREQ, two_pole(FREQ, 1000, 1e3, 0.5e6))
    assert wide > 70 > 45 > narrow


def test_loop_with_unstable_plant():
    # T = -2/(1 - s/p): stable closed, margin atan(sqrt(3)) = 60 degrees, negative at DC
    s = 2j * np.pi * FREQ
    gain = -2 / (1 - s / (2 * np.pi * 1e4))
    assert loop.phase_margin(FREQ, gain) == pytest.approx(60.0, abs=0.3)
    assert loop.dc_gain(gain) == pytest.approx(-2.0)
    assert loop.dc_gain(two_pole(FREQ, 1000, 1e3, 1e6)) == pytest.approx(1000.0, rel=1e-3)


def test_positive_feedback_gives_negative_margin():
    # -1000 with two stable poles never turns round -1 the right way
    assert loop.phase_margin(FREQ, -two_pole(FREQ, 1000, 1e3, 1e6)) < 0


def all_pass(freq, centre, q, forward):
    """A whole turn of phase at unit gain about centre, forward (poles in the right half plane) or back (zeros there)."""
    s = 2j * np.pi * freq
    w = 2 * np.pi * centre
    left, right = s ** 2 + s * w / q + w ** 2, s ** 2 - s * w / q + w ** 2
    return left / right if forward else right / left


def test_whole_turn_forward_before_the_crossing_is_taken_off():
    # the two-pole loop of 51.8 degrees, turned a whole circle forward at 2 kHz, where |T| is near 450
    gain = two_pole(FREQ, 1000, 1e3, 1e6) * all_pass(FREQ, 2e3, 2, forward=True)
    assert np.degrees(np.unwrap(np.angle(gain)))[FREQ < 1e5].max() > 180
    assert loop.phase_margin(FREQ, gain) == pytest.approx(51.8, abs=0.3)
    assert loop.unity_frequency(FREQ, gain) == pytest.approx(786e3, rel=0.01)


def test_whole_turn_back_before_the_crossing_is_kept():
    gain = two_pole(FREQ, 1000, 1e3, 1e6) * all_pass(FREQ, 2e3, 2, forward=False)
    assert loop.phase_margin(FREQ, gain) == pytest.approx(51.8 - 360, abs=0.3)


def test_loop_below_one_everywhere():
    gain = two_pole(FREQ, 0.8, 1e3, 1e6)
    assert loop.phase_margin(FREQ, gain) == 180.0
    assert loop.unity_frequency(FREQ, gain) == 0.0


def test_bad_input_fails():
    with pytest.raises(ValueError):
        # band-pass loop, 0 at DC and 1.5 at 100 kHz
        s = 2j * np.pi * FREQ / (2 * np.pi * 1e5)
        loop.phase_margin(FREQ, 6 * s / (1 + s) ** 2)
    with pytest.raises(ValueError):
        loop.phase_margin(FREQ[:10], two_pole(FREQ, 1000, 1e3, 1e6))
    with pytest.raises(ValueError):
        loop.loop_gain(np.ones(3), np.zeros(3), np.ones(3))
