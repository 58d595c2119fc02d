#!/usr/bin/env python3
"""Gain of the whole circuit at 100 kHz over the last two periods, which must start after ready, and what the
output holds besides the tone."""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import ngspice, post, spectrum  # noqa: E402

TONE_HZ = 100e3
PERIODS = 2


def figures(folder):
    wave = ngspice.read_table(folder / "function_wave")
    ready = re.search(r"(?m)^ready_time\s*=\s*(\S+)", post.run_log(folder))
    if not ready:
        raise ValueError("ready never rose")
    start = wave["time"][-1] - PERIODS / TONE_HZ
    if float(ready[1]) >= start:
        raise ValueError(f"ready rose at {float(ready[1]) * 1e6:.3g} us, after the window that starts at {start * 1e6:.3g} us")
    return {"pass_db": spectrum.gain_db(wave["time"], wave["vin"], wave["vout"], TONE_HZ, PERIODS),
            "residual_dbc": spectrum.residual_dbc(wave["time"], wave["vout"], TONE_HZ, PERIODS)}


def main():
    return post.main("function", figures)


if __name__ == "__main__":
    sys.exit(main())
