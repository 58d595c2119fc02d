#!/usr/bin/env python3
"""Wake at the trimmed code: 100 mV differential held at the input, enable raised, output settling into 1%."""

import sys

import numpy as np

import lubiq_bench
from measure import edges, ngspice, settle

EN_AT = 1e-6
STOP = 20e-6
FINAL_WINDOW = 2e-6
COMMON_MODES = ("v(vcm)", "bp_cm", "lp_cm")

# The hold gates kick vcm by about 10 mV for a few ns at the release edge, so the
# held common modes are read this long before it.
HELD_LEAD = 10e-9

INPUTS = ["vinp inp_s vcm dc 0.05", "vinn inn_s vcm dc -0.05"]
# A driving stage that holds the inputs' common mode exactly at vcm and takes vcm
# at one gate, so the pin carries 50 fF and no current
STAGE_INPUTS = ["ecm cm_stage 0 vcm 0 1", "cgate vcm 0 50f",
                "vinp inp_s cm_stage dc 0.05", "vinn inn_s cm_stage dc -0.05"]


def run(corner, code, inputs, name):
    """The transient of one input arrangement; its wave as read back."""
    control = ["let vout = v(outp) - v(outn)",
               "let bp_cm = (v(bpp) + v(bpn)) / 2", "let lp_cm = (v(outp) + v(outn)) / 2",
               f"wrdata {name}_wave vout v(vcm) bp_cm lp_cm v(xip.bias_en) v(xip.hold) v(ready)"]
    text = lubiq_bench.sequenced_deck(corner, "Lubiq wake at the trimmed code", control, code, inputs, EN_AT, STOP)
    ngspice.run(text, corner.folder, name, minutes=25)
    return ngspice.read_table(corner.folder / f"{name}_wave")


def final_value(wave, name):
    return float(np.mean(wave[name][wave["time"] >= STOP - FINAL_WINDOW]))


def main():
    corner = lubiq_bench.corner()
    code, _, _ = lubiq_bench.trim(corner)

    wave = run(corner, code, INPUTS, "wake")
    time, vout = wave["time"], wave["vout"]
    final = final_value(wave, "vout")
    vcm_final = final_value(wave, "v(vcm)")

    # Sequencer edges
    half = corner.vdd / 2
    bias_on = edges.crossing(time, wave["v(xip.bias_en)"], half, rising=True, after=EN_AT)
    release = edges.crossing(time, wave["v(xip.hold)"], half, rising=False, after=bias_on)
    ready = edges.crossing(time, wave["v(ready)"], half, rising=True, after=bias_on)

    # Common modes while held
    # charge_us is the time from bias_en until vcm and both bank tops stay within 1% of
    # their held values. A hold count cut short leaves it near the release time.
    held_at = release - HELD_LEAD
    held = {name: edges.value_at(time, wave[name], held_at) for name in COMMON_MODES}
    before = time <= held_at
    charge = max(settle.settling_time(time[before], wave[name][before], bias_on, held[name]) for name in COMMON_MODES)
    top_short = max(vcm_final - held[name] for name in ("bp_cm", "lp_cm")) / vcm_final

    lubiq_bench.say("code", code)
    lubiq_bench.say("ready_us", (ready - EN_AT) * 1e6)
    lubiq_bench.say("release_us", (release - EN_AT) * 1e6)
    lubiq_bench.say("release_mv", abs(edges.value_at(time, vout, release)) * 1e3)
    lubiq_bench.say("charge_us", charge * 1e6)
    lubiq_bench.say("vcm_short_pct", (vcm_final - held["v(vcm)"]) / vcm_final * 100)
    lubiq_bench.say("top_short_pct", top_short * 100)
    lubiq_bench.say("final_mv", final * 1e3)
    lubiq_bench.say("settle_us", settle.settling_time(time, vout, EN_AT, final) * 1e6)

    # Same code, inputs' common mode held by the driving stage
    stage = run(corner, code, STAGE_INPUTS, "wake_stage")
    stage_final = final_value(stage, "vout")
    lubiq_bench.say("stage_final_mv", stage_final * 1e3)
    lubiq_bench.say("stage_settle_us", settle.settling_time(stage["time"], stage["vout"], EN_AT, stage_final) * 1e6)
    return 0

if __name__ == "__main__":
    sys.exit(main())
