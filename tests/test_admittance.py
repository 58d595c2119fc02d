import math

import numpy as np
import pytest

from measure import admittance

FREQUENCY = 1e6
OMEGA = 2 * math.pi * FREQUENCY
CAPACITANCE = 15e-12


def test_ideal_capacitor_has_no_loss():
    assert admittance.loss_deg(1j * OMEGA * CAPACITANCE, 1.0) == pytest.approx(0.0, abs=1e-9)


def test_series_resistance():
    # a switch in series: the phase falls by atan(wRC), here exactly 1 degree
    resistance = math.tan(math.radians(1.0)) / (OMEGA * CAPACITANCE)
    current = 1j * OMEGA * CAPACITANCE / (1 + 1j * OMEGA * resistance * CAPACITANCE)
    assert admittance.loss_deg(current, 1.0) == pytest.approx(1.0, abs=1e-9)


def test_parallel_conductance():
    # 2 degrees of leakage: G = wC tan(2 deg)
    conductance = OMEGA * CAPACITANCE * math.tan(math.radians(2.0))
    assert admittance.loss_deg(conductance + 1j * OMEGA * CAPACITANCE, 1.0) == pytest.approx(2.0, abs=1e-9)


def test_drive_phase_and_level_divide_out():
    voltage = 0.5 * np.exp(1j * math.radians(30))
    current = voltage * (OMEGA * CAPACITANCE * math.tan(math.radians(0.3)) + 1j * OMEGA * CAPACITANCE)
    assert admittance.loss_deg(current, voltage) == pytest.approx(0.3, abs=1e-9)


def test_current_of_the_wrong_sign_reads_far_off():
    # current taken out of the node instead of into it: -90 degrees, a loss of 180
    assert admittance.loss_deg(-1j * OMEGA * CAPACITANCE, 1.0) == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("current, voltage", [(0, 1), (1j, 0), (complex(math.nan, 1), 1), (1j, complex(1, math.inf))])
def test_missing_signal_fails(current, voltage):
    with pytest.raises(ValueError):
        admittance.loss_deg(current, voltage)


def table(frequencies=(1e6, 1.5e6, 2e6)):
    frequencies = np.asarray(frequencies, float)
    current = 1j * 2 * np.pi * frequencies * CAPACITANCE
    return {"frequency": frequencies, "current_re": current.real, "current_im": current.imag,
            "voltage_re": np.ones_like(frequencies), "voltage_im": np.zeros_like(frequencies)}


def test_row_at_and_capacitance():
    current, voltage = admittance.row_at(table(), 2e6)
    assert current == pytest.approx(1j * 2 * np.pi * 2e6 * CAPACITANCE)
    assert admittance.capacitance(current, voltage, 2e6) == pytest.approx(CAPACITANCE, rel=1e-12)


def test_missing_row_or_column_fails():
    with pytest.raises(ValueError):
        admittance.row_at(table((1e6, 1.5e6)), 2e6)
    with pytest.raises(ValueError):
        admittance.row_at(table((1e6, 1e6, 2e6)), 1e6)
    broken = table()
    del broken["voltage_im"]
    with pytest.raises(ValueError):
        admittance.row_at(broken, 1e6)
