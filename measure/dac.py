"""Differential nonlinearity of the tuning DAC's geometric code steps."""

import math
import re

CODES = 32
LINE = re.compile(r"(?m)^\s*vdiff_(\S*)\s*=\s*(\S*)\s*$")


def voltages(log):
    """vrb - vra at every code, from the 'vdiff_CODE = volts' lines of a run log, in code order."""
    found = {}
    for code, value in LINE.findall(log):
        if not re.fullmatch(r"\d+", code) or int(code) >= CODES:
            raise ValueError(f"vdiff_{code} is not a code of the DAC")
        try:
            volts = float(value)
        except ValueError as error:
            raise ValueError(f"vdiff_{code} reads {value!r}, not a number") from error
        if int(code) in found:
            raise ValueError(f"code {int(code)} is printed twice")
        found[int(code)] = volts
    missing = sorted(set(range(CODES)) - set(found))
    if missing:
        raise ValueError(f"no voltage for codes {', '.join(map(str, missing))}")
    return [found[code] for code in range(CODES)]


def dnl(volts):
    """Each step of ln(V) over the mean step ln(V31/V0)/31, less one; the 31 values in code order."""
    volts = [float(value) for value in volts]
    if len(volts) != CODES:
        raise ValueError(f"the DAC has {CODES} codes, not {len(volts)}")
    if not all(math.isfinite(value) and value > 0 for value in volts):
        raise ValueError("every code needs a finite, positive vrb - vra")
    logs = [math.log(value) for value in volts]
    mean = (logs[-1] - logs[0]) / (CODES - 1)
    if mean == 0:
        raise ValueError("the first and last codes give the same voltage, so there is no mean step")
    return [(logs[code + 1] - logs[code]) / mean - 1 for code in range(CODES - 1)]


def worst_dnl(volts):
    """The largest magnitude of the DNL, in LSB, and the code that starts that step."""
    steps = dnl(volts)
    code = max(range(len(steps)), key=lambda index: abs(steps[index]))
    return abs(steps[code]), code
