#!/usr/bin/env python3
"""Wake at the trimmed code: 100 mV differential held at the input, enable raised, output settling into 1%."""

import sys

import numpy as np

import lubiq_bench
from measure import ngspice, settle

EN_AT = 1e-6
STOP = 20e-6
FINAL_WINDOW = 2e-6


def main():
    corner = lubiq_bench.corner()
    code, _, _ = lubiq_bench.trim(corner)

    inputs = ["vinp inp_s vcm dc 0.05", "vinn inn_s vcm dc -0.05"]
    control = ["let vout = v(outp) - v(outn)", "wrdata wake_wave vout v(vcm) v(ready)"]
    text = lubiq_bench.sequenced_deck(corner, "Lubiq wake at the trimmed code", control, code, inputs, EN_AT, STOP)
    ngspice.run(text, corner.folder, "wake", minutes=25)
    wave = ngspice.read_table(corner.folder / "wake_wave")
    time, vout = wave["time"], wave["vout"]
    final = float(np.mean(vout[time >= STOP - FINAL_WINDOW]))
    ready = time[np.argmax(wave["v(ready)"] > corner.vdd / 2)] if np.any(wave["v(ready)"] > corner.vdd / 2) else None
    if ready is None:
        raise SystemExit("ready never rose")

    lubiq_bench.say("code", code)
    lubiq_bench.say("ready_us", (ready - EN_AT) * 1e6)
    lubiq_bench.say("final_mv", final * 1e3)
    lubiq_bench.say("settle_us", settle.settling_time(time, vout, EN_AT, final) * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
