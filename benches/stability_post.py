#!/usr/bin/env python3
"""Phase margins from the Tian probe runs of stability.sp: the worst common-mode and the worst follower loop."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import loop, ngspice  # noqa: E402

CODES = (0, 31)
COMMON_MODE = ("cmbp", "cmlp")
FOLLOWERS = ("fa1", "fb1", "fa2", "fb2", "fa3", "fb3")


def margin(folder, code, name):
    voltage = ngspice.read_table(folder / f"v{code}{name}")
    current = ngspice.read_table(folder / f"i{code}{name}")
    gain = loop.loop_gain(voltage["va_re"] + 1j * voltage["va_im"], voltage["vb_re"] + 1j * voltage["vb_im"],
                          current["i_re"] + 1j * current["i_im"])
    return loop.phase_margin(voltage["frequency"], gain), loop.unity_frequency(voltage["frequency"], gain)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    worst = {}
    for group, names in (("cmfb", COMMON_MODE), ("fvf", FOLLOWERS)):
        for code in CODES:
            for name in names:
                degrees, unity = margin(folder, code, name)
                print(f"loop {name} code {code}: {degrees:.1f} degrees at {unity / 1e6:.3g} MHz")
                worst[group] = min(worst.get(group, 360.0), degrees)
    print(f"cmfb_pm_deg = {worst['cmfb']:.4g}")
    print(f"fvf_pm_deg = {worst['fvf']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
