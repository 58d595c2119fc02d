#!/usr/bin/env python3
"""Cutoff at a fixed code at the supply of the run: one AC run of the trim search's testbench.

The code comes from --at trim_code=N (SIGNOFF_TRIM_CODE), the supply from --at vdd=V and
the range from --at bw_khz=K. The code is a parameter of the deck, so its pins, like every
other supply and logic-level pin of lubiq_static.inc and lubiq_pins.inc, sit at {vdd}.
"""

import os
import sys

import lubiq_bench
from measure import ngspice, response


def fixed_code(environment):
    """The code from SIGNOFF_TRIM_CODE; a missing code, or one that is not a whole code of the DAC, stops the bench."""
    text = environment.get("SIGNOFF_TRIM_CODE")
    if text is None:
        raise SystemExit("supply_cutoff needs the code: run it with --at trim_code=N")
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"supply_cutoff: the code {text!r} is not a number")
    if not value.is_integer() or int(value) not in lubiq_bench.CODES:
        raise SystemExit(f"supply_cutoff: the code {text} is not a code of the DAC")
    return int(value)


def main():
    code = fixed_code(os.environ)
    if "SIGNOFF_BW_KHZ" not in os.environ:
        raise SystemExit("supply_cutoff needs the range: run it with --at bw_khz=500 or 1000")
    corner = lubiq_bench.corner()
    control = ["ac dec 40 10k 20meg", "let gain = db(v(outp) - v(outn))", "wrdata supply_ac.txt gain"]
    text = lubiq_bench.deck(corner, f"Lubiq cutoff at code {code} and {corner.vdd:g} V", control, code=code)
    ngspice.run(text, corner.folder, "supply_ac", minutes=5)
    table = ngspice.read_table(corner.folder / "supply_ac.txt")

    lubiq_bench.say("code", code)
    lubiq_bench.say("vdd", corner.vdd)
    lubiq_bench.say("bw_khz", corner.nominal_hz / 1e3)
    lubiq_bench.say("f3db_khz", response.f3db(table["frequency"], table["gain"]) / 1e3)
    lubiq_bench.say("peaking_db", response.peaking_db(table["frequency"], table["gain"]))
    lubiq_bench.say("gain_10k_db", table["gain"][0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
