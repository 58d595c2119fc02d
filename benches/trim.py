#!/usr/bin/env python3
"""Trim search by AC, then the cutoff error, peaking and code margin at the best code; at that code, outside the
mismatch samples, the cutoff at both ends of the supply range and the gain at 20 times the nominal cutoff."""

import sys

import lubiq_bench
from measure import ngspice, response

SUPPLIES = (1.62, 1.98)
STOP_RATIO = 20
# The second deck must simulate the same mismatch sample as the trim search; the cutoff at the trimmed code is
# compared between the two runs to this relative tolerance.
SAME_SAMPLE = 1e-4


def gain(name):
    return ["let gain = db(v(outp) - v(outn))", f"wrdata {name}.txt gain", "destroy all"]


def supply_and_stopband(corner, code, cutoff):
    """The cutoff at each supply of SUPPLIES, the low-frequency gain, and the gain at STOP_RATIO times the nominal
    cutoff, all at the code, in one deck. The supply and every logic-level pin are altered together."""
    stop_hz = STOP_RATIO * corner.nominal_hz
    control = [lubiq_bench.AC_SWEEP, *gain("supply_ref"),
               f"ac lin 1 {stop_hz:g} {stop_hz:g}", "let stop_gain = db(v(outp) - v(outn))", "print stop_gain",
               "destroy all"]
    for vdd in SUPPLIES:
        control += [*lubiq_bench.alter_supply(vdd, code, corner.nominal_hz < lubiq_bench.WIDE_BELOW_HZ),
                    lubiq_bench.AC_SWEEP, *gain(f"supply_{vdd * 100:.0f}")]
    log = ngspice.run(lubiq_bench.deck(corner, f"Lubiq supply and stopband at code {code}", control, code=code),
                      corner.folder, "supply")

    reference = ngspice.read_table(corner.folder / "supply_ref.txt")
    same = response.f3db(reference["frequency"], reference["gain"])
    if abs(same - cutoff) > SAME_SAMPLE * cutoff:
        raise SystemExit(f"the supply deck's cutoff at code {code}, {same:.6g} Hz, is not the trim's {cutoff:.6g} Hz")
    cutoffs = []
    for vdd in SUPPLIES:
        table = ngspice.read_table(corner.folder / f"supply_{vdd * 100:.0f}.txt")
        cutoffs.append(response.f3db(table["frequency"], table["gain"]))
    stop_gain = ngspice.measures(log).get("stop_gain")
    if stop_gain is None:
        raise SystemExit(f"the gain at {stop_hz:g} Hz was not printed (see {corner.folder / 'supply.log'})")
    return cutoffs, reference["gain"][0], stop_gain, stop_hz


def main():
    corner = lubiq_bench.corner()
    code, cutoffs, peakings = lubiq_bench.trim(corner)

    lines = ["code,f3db_hz,peaking_db"] + [f"{each},{cutoffs[each]:.6g},{peakings[each]:.4g}" for each in sorted(cutoffs)]
    (corner.folder / "codes.csv").write_text("\n".join(lines) + "\n")

    lubiq_bench.say("code", code)
    lubiq_bench.say("f3db_khz", cutoffs[code] / 1e3)
    lubiq_bench.say("f3db_code0_khz", cutoffs[0] / 1e3)
    lubiq_bench.say("f3db_code31_khz", cutoffs[response.TOP_CODE] / 1e3)
    lubiq_bench.say("f3db_err_pct", response.error_pct(cutoffs[code], corner.nominal_hz))
    lubiq_bench.say("peaking_db", peakings[code])
    lubiq_bench.say("code_margin", response.code_margin(code))

    # The mismatch rows read only the cutoff, and the supply and stopband rows run without mismatch.
    if lubiq_bench.mismatch_sample(corner):
        return 0
    supplied, low_gain, stop_gain, stop_hz = supply_and_stopband(corner, code, cutoffs[code])
    for vdd, cutoff in zip(SUPPLIES, supplied):
        lubiq_bench.say(f"f3db_{vdd * 100:.0f}_khz", cutoff / 1e3)
    lubiq_bench.say("f3db_supply_pct", response.larger_deviation_pct(supplied, cutoffs[code]))
    lubiq_bench.say("stop_gain_db", stop_gain - low_gain)
    lubiq_bench.say("stop_ideal_db", response.ideal_lowpass_db(stop_hz, cutoffs[code]))
    lubiq_bench.say("stopband_db", response.stopband_error_db(stop_gain, low_gain, stop_hz, cutoffs[code]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
