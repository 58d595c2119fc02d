#!/usr/bin/env python3
"""Phase margins from the Tian probe runs of stability.sp: the worst common-mode, follower and vcm loops."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import loop, ngspice  # noqa: E402

CODES = (0, 31)
COMMON_MODE = ("cmbp", "cmlp")
FOLLOWERS = ("fa1", "fb1", "fa2", "fb2", "fa3", "fb3")
# input common mode returned to vcm or held by a driving stage, hold low and high, pin load 0 and 10 pF
VCM_CASES = tuple(f"{drive}{hold}{load}" for drive in (0, 1) for hold in (0, 1) for load in (0, 1))


def margin(folder, case, name):
    voltage = ngspice.read_table(folder / f"v{case}{name}")
    current = ngspice.read_table(folder / f"i{case}{name}")
    gain = loop.loop_gain(voltage["va_re"] + 1j * voltage["va_im"], voltage["vb_re"] + 1j * voltage["vb_im"],
                          current["i_re"] + 1j * current["i_im"])
    return (loop.phase_margin(voltage["frequency"], gain), loop.unity_frequency(voltage["frequency"], gain),
            loop.dc_gain(gain))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    # The vcm files carry no loop name, only their case.
    groups = (("cmfb", COMMON_MODE, CODES), ("fvf", FOLLOWERS, CODES), ("vcm", ("",), VCM_CASES))
    worst, lowest = {}, {}
    for group, names, cases in groups:
        for case in cases:
            for name in names:
                degrees, unity, dc = margin(folder, case, name)
                print(f"loop {name or group} case {case}: {degrees:.1f} degrees at {unity / 1e6:.3g} MHz, DC loop gain {dc:.3g}")
                worst[group] = min(worst.get(group, 360.0), degrees)
                lowest[group] = min(lowest.get(group, 1e12), dc)
    for group, _, _ in groups:
        print(f"{group}_pm_deg = {worst[group]:.4g}")
        print(f"{group}_dc_gain = {lowest[group]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
