import math
import pathlib

import pytest

from measure import dac

CASES = pathlib.Path(__file__).parent / "cases" / "dac_steps"
RATIO = 1.03


def series(deviations=None, first=0.1):
    """Geometric voltages whose log step k is the mean step times (1 + deviation k)."""
    deviations = deviations or {}
    volts = [first]
    for step in range(31):
        volts.append(volts[-1] * RATIO ** (1 + deviations.get(step, 0.0)))
    return volts


def test_geometric_series_reads_zero():
    assert dac.worst_dnl(series())[0] == pytest.approx(0.0, abs=1e-12)
    # falling with code, and scaled, it is just as geometric
    assert dac.worst_dnl(series()[::-1])[0] == pytest.approx(0.0, abs=1e-12)
    assert dac.worst_dnl([2.5 * value for value in series()])[0] == pytest.approx(0.0, abs=1e-12)


def test_known_perturbed_series():
    # step 5 half as large again, step 20 half as large: the mean step is unchanged
    steps = dac.dnl(series({5: 0.5, 20: -0.5}))
    assert steps[5] == pytest.approx(0.5, abs=1e-9)
    assert steps[20] == pytest.approx(-0.5, abs=1e-9)
    assert max(abs(value) for index, value in enumerate(steps) if index not in (5, 20)) < 1e-9
    assert dac.worst_dnl(series({5: 0.5, 20: -0.5}))[0] == pytest.approx(0.5, abs=1e-9)


def test_one_long_step_moves_the_mean():
    # one step of twice the ratio: the mean grows by 1/31, every other step reads -1/32
    steps = dac.dnl(series({12: 1.0}))
    assert steps[12] == pytest.approx(2 * 31 / 32 - 1, abs=1e-9)
    assert steps[0] == pytest.approx(31 / 32 - 1, abs=1e-9)


@pytest.mark.parametrize("deviations, worst, code", [
    ({5: 0.6, 20: -0.3, 25: -0.3}, 0.6, 5),
    ({5: 0.3, 20: -0.6, 25: 0.3}, 0.6, 20),
])
def test_largest_magnitude_in_either_order(deviations, worst, code):
    found, where = dac.worst_dnl(series(deviations))
    assert found == pytest.approx(worst, abs=1e-9)
    assert where == code


@pytest.mark.parametrize("count", [31, 33])
def test_wrong_count_fails(count):
    with pytest.raises(ValueError):
        dac.dnl([0.1 * RATIO ** code for code in range(count)])


@pytest.mark.parametrize("bad", [0.0, -0.12, math.nan, math.inf])
def test_bad_voltage_fails(bad):
    volts = series()
    volts[7] = bad
    with pytest.raises(ValueError):
        dac.dnl(volts)


def test_flat_dac_fails():
    with pytest.raises(ValueError):
        dac.dnl([0.1] * 32)


def test_voltages_from_a_run_log():
    volts = dac.voltages((CASES / "typical.log").read_text())
    assert len(volts) == 32
    assert volts[0] == pytest.approx(0.10413312406, rel=1e-9)
    assert volts[31] / volts[0] == pytest.approx(2.5, rel=1e-3)
    assert dac.worst_dnl(volts)[0] < 1e-3


@pytest.mark.parametrize("name", ["missing_code.log", "garbled.log", "twice.log", "extra_code.log"])
def test_bad_run_log_fails(name):
    with pytest.raises(ValueError):
        dac.voltages((CASES / name).read_text())


def test_empty_log_fails():
    with pytest.raises(ValueError):
        dac.voltages("")
