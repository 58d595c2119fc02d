#!/usr/bin/env python3
"""THD at the trimmed code: 100 kHz, 200 mVpp differential, on the 500 kHz range."""

import sys

import lubiq_bench
from measure import ngspice, spectrum

TONE_HZ = 100e3
AMPLITUDE = 0.05
PERIODS = 2
SETTLE = 10e-6


def main():
    corner = lubiq_bench.corner(default_khz=500)
    code, _, _ = lubiq_bench.trim(corner)

    stop = SETTLE + PERIODS / TONE_HZ
    inputs = [f"vinp inp_s vcm dc 0 sin(0 {AMPLITUDE} {TONE_HZ:g})",
              f"vinn inn_s vcm dc 0 sin(0 {-AMPLITUDE} {TONE_HZ:g})"]
    control = [f"tran 2n {stop:g} 0 5n",
               "let vin = v(inp_s) - v(inn_s)", "let vout = v(outp) - v(outn)", "let out_cm = (v(outp) + v(outn)) / 2",
               "wrdata thd_wave.txt vin vout out_cm"]
    text = lubiq_bench.deck(corner, "Lubiq THD at the trimmed code", control, code=code, inputs=inputs)
    ngspice.run(text, corner.folder, "thd", minutes=25)
    wave = ngspice.read_table(corner.folder / "thd_wave.txt")

    lubiq_bench.say("code", code)
    lubiq_bench.say("gain_db", spectrum.gain_db(wave["time"], wave["vin"], wave["vout"], TONE_HZ, PERIODS))
    lubiq_bench.say("thd_dbc", spectrum.thd_dbc(wave["time"], wave["vout"], TONE_HZ, PERIODS))
    lubiq_bench.say("offset_mv", spectrum.mean(wave["time"], wave["vout"], TONE_HZ, PERIODS) * 1e3)
    lubiq_bench.say("out_cm_mv", spectrum.mean(wave["time"], wave["out_cm"], TONE_HZ, PERIODS) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
