#!/usr/bin/env python3
"""Trim search: every code by AC, then the cutoff error, peaking and code margin at the best code."""

import sys

import lubiq_bench
from measure import response


def main():
    corner = lubiq_bench.corner()
    code, cutoffs, peakings = lubiq_bench.trim(corner)

    lines = ["code,f3db_hz,peaking_db"] + [f"{k},{f:.6g},{p:.4g}" for k, (f, p) in enumerate(zip(cutoffs, peakings))]
    (corner.folder / "codes.csv").write_text("\n".join(lines) + "\n")

    lubiq_bench.say("code", code)
    lubiq_bench.say("f3db_khz", cutoffs[code] / 1e3)
    lubiq_bench.say("f3db_code0_khz", cutoffs[0] / 1e3)
    lubiq_bench.say("f3db_code31_khz", cutoffs[-1] / 1e3)
    lubiq_bench.say("f3db_err_pct", response.error_pct(cutoffs[code], corner.nominal_hz))
    lubiq_bench.say("peaking_db", peakings[code])
    lubiq_bench.say("code_margin", response.code_margin(code))
    return 0


if __name__ == "__main__":
    sys.exit(main())
