#!/usr/bin/env python3
"""DNL of the DAC from the 32 values of vrb - vra that dac_steps.sp printed."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import dac, ngspice, post  # noqa: E402

# The bias sinks about 5 uA at typical, so a string under 1 uA is not fed by a running bias.
MINIMUM_STRING_UA = 1.0


def figures(log):
    string = ngspice.measures(log).get("string_ua")
    if string is None or not string >= MINIMUM_STRING_UA:
        raise ValueError(f"the string carries {string} uA, so the bias is not running")
    volts = dac.voltages(log)
    worst, code = dac.worst_dnl(volts)
    return {"span": volts[-1] / volts[0], "worst_step_code": code, "dnl_lsb": worst}


def main():
    return post.main("dac_steps", lambda folder: figures(post.run_log(folder)))


if __name__ == "__main__":
    sys.exit(main())
