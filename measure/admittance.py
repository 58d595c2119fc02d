"""Loss angle of a capacitor bank from its small-signal admittance."""

import numpy as np

COLUMNS = ("frequency", "current_re", "current_im", "voltage_re", "voltage_im")


def loss_deg(current, voltage):
    """90 degrees less the phase of current/voltage: zero for an ideal capacitor, positive for a lossy one."""
    current, voltage = complex(current), complex(voltage)
    if not (np.isfinite(current) and np.isfinite(voltage)) or voltage == 0 or current == 0:
        raise ValueError("an admittance needs a finite, non-zero current and voltage")
    return float(90.0 - np.degrees(np.angle(current / voltage)))


def row_at(table, frequency):
    """The complex current and voltage of the table's row at one frequency."""
    missing = set(COLUMNS) - set(table)
    if missing:
        raise ValueError(f"the table lacks {', '.join(sorted(missing))}")
    rows = np.nonzero(np.isclose(table["frequency"], frequency, rtol=1e-6, atol=0))[0]
    if len(rows) != 1:
        raise ValueError(f"the table has {len(rows)} rows at {frequency:g} Hz, not one")
    row = rows[0]
    current = complex(table["current_re"][row], table["current_im"][row])
    voltage = complex(table["voltage_re"][row], table["voltage_im"][row])
    return current, voltage


def capacitance(current, voltage, frequency):
    """The capacitive part of the admittance, in farads."""
    if not frequency > 0:
        raise ValueError("capacitance needs a positive frequency")
    return float((complex(current) / complex(voltage)).imag / (2 * np.pi * frequency))
