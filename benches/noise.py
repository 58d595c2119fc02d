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
    # Device terms are power densities; the flicker ones end in 1overf.
    terms = {name: values for name, values in table.items() if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not terms:
        raise SystemExit("the noise run wrote no device terms, so its parts can't be listed")
    flicker = sum(values for name, values in terms.items() if re.search(r"1overf$", name))
    if np.isscalar(flicker):
        raise SystemExit("the noise run wrote no flicker terms")
    thermal = sum(values for name, values in terms.items() if not re.search(r"1overf$", name))
    flicker_rms = noise.integrated_rms(freq, np.sqrt(np.maximum(flicker, 0)), LOW, HIGH)
    thermal_rms = noise.integrated_rms(freq, np.sqrt(np.maximum(thermal, 0)), LOW, HIGH)

    lubiq_bench.say("code", code)
    lubiq_bench.say("vn_uvrms", total * 1e6)
    lubiq_bench.say("thermal_uvrms", thermal_rms * 1e6)
    lubiq_bench.say("flicker_uvrms", flicker_rms * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
