#!/usr/bin/env python3
"""Long records through the model on the 500 kHz range: a spectrum at 100 kHz and a two-tone test, at the model's own trim."""

import argparse
import pathlib
import sys

import numpy as np

import simulate
import sweep

sys.path.insert(0, str(simulate.ROOT))
from measure import response, tones  # noqa: E402

NOMINAL_HZ = 500e3
WINDOW = 10e-3
SAMPLE_NS = 20
HIGHEST = 7
# 200 mVpp differential at 100 kHz, as in the THD row, and two tones of half
# that each whose third-order products fall in the passband
TONE = (100e3, 0.1)
TWO_TONE = ((190e3, 0.05), (210e3, 0.05))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=pathlib.Path, default=simulate.ROOT / "rtl" / "model")
    parser.add_argument("--out", type=pathlib.Path, default=simulate.ROOT / "build" / "model" / "spectrum")
    parser.add_argument("--simulator", default="verilator", choices=["verilator", "icarus"])
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    command = simulate.build(arguments.out, arguments.simulator)
    lines = ["corner,code,f3db_khz,gain_db,hd2_dbc,hd3_dbc,hd5_dbc,thd_dbc,spur_dbc,im3_dbc,two_tone_spur_dbc"]
    for corner in sweep.CORNERS:
        params = (arguments.params / f"lubiq_{corner}.params").resolve()
        if not params.is_file():
            raise SystemExit(f"{params} is missing: run make model-params first")
        folder = arguments.out / corner
        folder.mkdir(exist_ok=True)

        # Trim by the model itself
        cutoffs, _ = sweep.model_cutoffs(folder, params, NOMINAL_HZ, False, command)
        code = response.best_code(cutoffs, NOMINAL_HZ)

        # Spectrum at 100 kHz
        frequency, amplitude = TONE
        plan = simulate.Plan(np.array([frequency]), np.array([amplitude]), np.zeros(1), WINDOW)
        record = simulate.run(folder, params, plan, code, False, command=command, name="tone", sample_ns=SAMPLE_NS)
        time, vout = record["time"], record["vout"]
        gain = tones.gains_db(time, record["vin"], vout, [frequency], WINDOW)[0]
        harmonics = tones.harmonics_dbc(time, vout, frequency, WINDOW, range(2, HIGHEST + 1))
        thd = tones.thd_dbc(time, vout, frequency, WINDOW, HIGHEST)
        spur = tones.spur_dbc(time, vout, frequency, WINDOW, [frequency * order for order in range(1, HIGHEST + 1)])

        # Two tones
        plan = simulate.Plan(np.array([f for f, _ in TWO_TONE]), np.array([a for _, a in TWO_TONE]),
                             np.array([0.0, 1.0]), WINDOW)
        record = simulate.run(folder, params, plan, code, False, command=command, name="two_tone", sample_ns=SAMPLE_NS)
        (low, _), (high, _) = TWO_TONE
        im3 = tones.intermod_dbc(record["time"], record["vout"], low, high, WINDOW)
        known = [low, high, 2 * low - high, 2 * high - low, 2 * low + high, 2 * high + low, 3 * low, 3 * high]
        two_tone_spur = tones.spur_dbc(record["time"], record["vout"], low, WINDOW, known)

        lines.append(f"{corner},{code},{cutoffs[code] / 1e3:.2f},{gain:.4f},{harmonics[2]:.2f},{harmonics[3]:.2f},"
                     f"{harmonics[5]:.2f},{thd:.2f},{spur:.2f},{im3:.2f},{two_tone_spur:.2f}")
        print(f"{corner}: code {code} ({cutoffs[code] / 1e3:.1f} kHz), 100 kHz gain {gain:.3f} dB, "
              f"HD2 {harmonics[2]:.1f}, HD3 {harmonics[3]:.1f}, HD5 {harmonics[5]:.1f}, THD {thd:.1f} dBc, "
              f"largest other line {spur:.1f} dBc; two tones IM3 {im3:.1f} dBc, "
              f"largest line above third order {two_tone_spur:.1f} dBc",
              flush=True)

    (arguments.out / "spectrum.csv").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
