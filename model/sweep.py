#!/usr/bin/env python3
"""The model's -3 dB frequency at every code on both ranges at each corner, against the transistors of the model bench's runs."""

import argparse
import pathlib
import sys

import numpy as np

import simulate

sys.path.insert(0, str(simulate.ROOT))
from measure import ngspice, response, tones  # noqa: E402

CORNERS = ("typical", "slow", "fast")
RANGES = {500: False, 1000: True}
CODES = list(range(32))
WINDOW = 0.5e-3
SAMPLE_NS = 20
# Tones 1% apart from 0.3 to 3 times the range, 0.1 mV each: about 230 tones
# whose sum peaks near 3 mV, so the cubic term stays out.
TONE_SPAN = (0.3, 3.0)
TONE_STEP = 1.01
TONE_VOLTS = 0.1e-3
LIMIT_PCT = 3.0


def sweep_plan(nominal_hz):
    count = int(np.ceil(np.log(TONE_SPAN[1] / TONE_SPAN[0]) / np.log(TONE_STEP))) + 1
    grid = nominal_hz * TONE_SPAN[0] * TONE_STEP ** np.arange(count)
    return simulate.multitone([simulate.REFERENCE_HZ, *simulate.on_grid(grid, WINDOW)], WINDOW, TONE_VOLTS)


def model_cutoffs(folder, params, nominal_hz, range_1m, command):
    plan = sweep_plan(nominal_hz)
    name = f"sweep_{int(nominal_hz / 1e3)}k"
    records = simulate.run(folder, params, plan, CODES, range_1m, command=command, name=name, sample_ns=SAMPLE_NS)
    cutoffs, gains = [], []
    for code in CODES:
        record = records[code]
        levels = tones.gains_db(record["time"], record["vin"], record["vout"], plan.frequencies, plan.window)
        cutoffs.append(tones.cutoff(plan.frequencies, levels))
        gains.append(levels[0])
    return np.array(cutoffs), np.array(gains)


def transistor_cutoffs(runs, corner, khz):
    """Cutoff and 10 kHz gain of each code from the trim search of the model bench's run, or None without a run."""
    folders = sorted(runs.glob(f"**/spec/model/{corner}_bw_khz_{khz}*"))
    if not folders:
        return None
    cutoffs, gains = [], []
    for code in CODES:
        table = ngspice.read_table(folders[0] / f"trim_{code:02d}.txt")
        cutoffs.append(response.f3db(table["frequency"], table["gain"]))
        gains.append(table["gain"][0])
    return np.array(cutoffs), np.array(gains)


def table_rst(results, khz):
    """One table a range: the model's cutoff at each code and corner, and its error from the transistors."""
    header = ["Code"]
    for corner in CORNERS:
        header += [f"{corner.capitalize()} (kHz)", "Error (%)"]
    rows = []
    for code in CODES:
        row = [str(code)]
        for corner in CORNERS:
            model, _, transistors, _ = results[corner, khz]
            error = "" if transistors is None else f"{response.error_pct(model[code], transistors[code]):+.2f}"
            row += [f"{model[code] / 1e3:.1f}", error]
        rows.append(row)
    widths = [max(len(line[column]) for line in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([*lines, rule]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=pathlib.Path, default=simulate.ROOT / "rtl" / "model")
    parser.add_argument("--runs", type=pathlib.Path, default=simulate.ROOT / "build" / "model" / "runs")
    parser.add_argument("--out", type=pathlib.Path, default=simulate.ROOT / "build" / "model" / "sweep")
    parser.add_argument("--simulator", default="verilator", choices=["verilator", "icarus"])
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    command = simulate.build(arguments.out, arguments.simulator)
    results, misses = {}, []
    lines = ["corner,range_khz,code,model_f3db_hz,model_gain_db,transistor_f3db_hz,transistor_gain_db,err_pct"]
    for corner in CORNERS:
        params = arguments.params / f"lubiq_{corner}.params"
        if not params.is_file():
            raise SystemExit(f"{params} is missing: run make model-params first")
        for khz, range_1m in RANGES.items():
            folder = arguments.out / corner
            folder.mkdir(exist_ok=True)
            model, model_gains = model_cutoffs(folder, params.resolve(), khz * 1e3, range_1m, command)
            found = transistor_cutoffs(arguments.runs, corner, khz)
            transistors, transistor_gains = found if found else (None, None)
            results[corner, khz] = (model, model_gains, transistors, transistor_gains)
            for code in CODES:
                if transistors is None:
                    lines.append(f"{corner},{khz},{code},{model[code]:.6g},{model_gains[code]:.4f},,,")
                    continue
                error = response.error_pct(model[code], transistors[code])
                lines.append(f"{corner},{khz},{code},{model[code]:.6g},{model_gains[code]:.4f},"
                             f"{transistors[code]:.6g},{transistor_gains[code]:.4f},{error:.4f}")
                if abs(error) > LIMIT_PCT:
                    misses.append(f"{corner} {khz} kHz code {code}: {error:+.2f}%")
            summary = f"{corner} {khz} kHz: model {model.min() / 1e3:.1f} to {model.max() / 1e3:.1f} kHz"
            if transistors is not None:
                errors = [response.error_pct(m, t) for m, t in zip(model, transistors)]
                summary += (f", error from the transistors {min(errors):+.2f} to {max(errors):+.2f}%,"
                            f" 10 kHz gain {np.min(model_gains - transistor_gains):+.3f} to"
                            f" {np.max(model_gains - transistor_gains):+.3f} dB")
            print(summary, flush=True)

    (arguments.out / "sweep.csv").write_text("\n".join(lines) + "\n")
    for khz in RANGES:
        (arguments.out / f"table_{khz}k.rst").write_text(table_rst(results, khz))
    print(f"codes beyond {LIMIT_PCT:g}% of the transistors: {len(misses)}")
    for miss in misses:
        print(f"  {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
