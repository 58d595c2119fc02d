#!/usr/bin/env python3
"""THD against input level: the thd bench's trim and transient at the level that signoff passes as the parameter vpp.

vpp is the differential peak-to-peak input in volts, from --at vpp=V (SIGNOFF_VPP). The
bench sets the thd bench's amplitude from it and runs that bench's main, so the trim, the
deck and the measurements are the thd bench's own; it then reads the same waveform for the
second and third harmonics.
"""

import os
import sys

import lubiq_bench
import thd
from measure import ngspice, spectrum

# The thd bench's sources swing +-AMPLITUDE on each side, so the differential
# peak-to-peak input is four times AMPLITUDE.
SIDES_PER_VPP = 4
LOWEST_VPP, HIGHEST_VPP = 0.01, 1.6


def level_vpp(environment):
    """The differential input level from SIGNOFF_VPP; a missing or unusable level stops the bench."""
    text = environment.get("SIGNOFF_VPP")
    if text is None:
        raise SystemExit("thd_level needs the input level: run it with --at vpp=VOLTS")
    try:
        vpp = float(text)
    except ValueError:
        raise SystemExit(f"thd_level: the level {text!r} is not a number")
    if not LOWEST_VPP <= vpp <= HIGHEST_VPP:
        raise SystemExit(f"thd_level: the level {vpp:g} Vpp is outside {LOWEST_VPP:g} to {HIGHEST_VPP:g} Vpp")
    return vpp


def main():
    vpp = level_vpp(os.environ)
    thd.AMPLITUDE = vpp / SIDES_PER_VPP
    status = thd.main()
    if status:
        return status
    corner = lubiq_bench.corner(default_khz=500)
    wave = ngspice.read_table(corner.folder / "thd_wave.txt")
    lubiq_bench.say("vpp", vpp)
    lubiq_bench.say("vin_vpp", 2 * spectrum.tone(wave["time"], wave["vin"], thd.TONE_HZ, thd.PERIODS))
    lubiq_bench.say("bw_khz", corner.nominal_hz / 1e3)
    for order in (2, 3):
        lubiq_bench.say(f"hd{order}_dbc", spectrum.harmonic_dbc(wave["time"], wave["vout"], thd.TONE_HZ, thd.PERIODS, order))
    return 0


if __name__ == "__main__":
    sys.exit(main())
