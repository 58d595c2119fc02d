#!/usr/bin/env python3
"""Settling of the reference current into 1% of its final value, after enable and after the supply ramp."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import ngspice, settle  # noqa: E402

ENABLE_AT = 1e-6
FINAL_WINDOW = 1e-6


def settled(time, current, start):
    final = float(np.mean(current[time >= time[-1] - FINAL_WINDOW]))
    return settle.settling_time(time, current, start, final), final


def main():
    wave = ngspice.read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "startup_wave")
    time = wave["time"]
    from_enable, current = settled(time, wave["ienable"], ENABLE_AT)
    from_ramp, _ = settled(time, wave["iramp"], 0.0)
    print(f"ib_ua = {current * 1e6:.4g}")
    print(f"enable_settle_us = {from_enable * 1e6:.4g}")
    print(f"ramp_settle_us = {from_ramp * 1e6:.4g}")
    print(f"settle_us = {max(from_enable, from_ramp) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
