"""Threshold skew between the two NMOS flavours: what a run asked for against what one device of each moved."""

import re

# A device's threshold follows the kit's shift within a few percent (body effect and length terms)
SHARE = 0.1
FLOOR_MV = 0.5


def read(log):
    """The intended skew and the shifts of the lvt and standard-Vt probes, in mV, from a run log."""
    found = {}
    for name in ("skew_intended_mv", "skew_lvt_mv", "skew_svt_mv"):
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
        if len(values) != 1:
            raise ValueError(f"{name} is printed {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError as error:
            raise ValueError(f"{name} reads {values[0]!r}, not a number") from error
    return found["skew_intended_mv"], found["skew_lvt_mv"], found["skew_svt_mv"]


def error_mv(intended, lvt, svt):
    """The larger distance of the two shifts from the skew asked for, lvt up by it and standard-Vt down by it.

    Raises when either is further off than SHARE of the skew plus FLOOR_MV."""
    errors = (lvt - intended, svt + intended)
    allowed = SHARE * abs(intended) + FLOOR_MV
    worst = max(errors, key=abs)
    if abs(worst) > allowed:
        raise ValueError(f"the thresholds moved by {lvt:+.2f} mV (lvt) and {svt:+.2f} mV (standard-Vt), "
                         f"not {intended:+.2f} and {-intended:+.2f} mV")
    return worst
