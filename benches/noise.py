#!/usr/bin/env python3
"""Output noise at the trimmed code on the 500 kHz range, 1 kHz to 1 MHz, with its thermal and flicker parts."""

import re
import sys

import numpy as np

import lubiq_bench
from measure import ngspice, noise

LOW, HIGH = 1e3, 1e6


def main():
    corner = lubiq_bench.corner(default_khz=500)
    code, _, _ = lubiq_bench.trim(corner)

    # KLU gives wrong .noise results, so this run uses the sparse solver.
    control = ["option sparse",
               f"noise v(outp, outn) vinp dec 20 {LOW:g} {HIGH:g} 1",
               "setplot noise1", "wrdata noise_density.txt all"]
    text = lubiq_bench.deck(corner, "Lubiq output noise at the trimmed code", control, code=code)
    ngspice.run(text, corner.folder, "noise", minutes=15)
    table = ngspice.read_table(corner.folder / "noise_density.txt")
    freq = table["frequency"]

    total = noise.integrated_rms(freq, table["onoise_spectrum"], LOW, HIGH)

    # Device terms are output densities in V/rtHz; the flicker ones end in 1overf.
    flicker_names = [name for name in table if re.search(r"1overf$", name)]
    if not flicker_names:
        raise SystemExit("the noise run wrote no flicker terms, so its parts can't be listed")
    flicker = np.sqrt(sum(table[name] ** 2 for name in flicker_names))
    thermal = np.sqrt(np.maximum(table["onoise_spectrum"] ** 2 - flicker ** 2, 0))
    flicker_rms = noise.integrated_rms(freq, flicker, LOW, HIGH)
    thermal_rms = noise.integrated_rms(freq, thermal, LOW, HIGH)

    lubiq_bench.say("code", code)
    lubiq_bench.say("vn_uvrms", total * 1e6)
    lubiq_bench.say("thermal_uvrms", thermal_rms * 1e6)
    lubiq_bench.say("flicker_uvrms", flicker_rms * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
