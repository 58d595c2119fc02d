#!/usr/bin/env python3
"""Tables of the datasheet sweeps (make sweep-thd, sweep-supply, sweep-fom) from their `signoff sim` run folders.

    sweep_tables.py code TRIM_OUT CORNER KHZ            the trimmed code of a trim run, printed
    sweep_tables.py thd OUT --levels ... --csv --rst    THD against level
    sweep_tables.py supply OUT --corners ... --csv --rst
    sweep_tables.py fom --thd CSV --power OUT --noise OUT --rst

Each table is written as reStructuredText for doc/sweeps.rst, with the run that made it, and the
THD and supply tables also as CSV for the plots. Any missing run, figure or mismatch stops it.
"""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import sweeps  # noqa: E402

CONFIG = "benches/sweeps.toml"


def words(text):
    """A list given with commas or spaces between its items."""
    found = text.replace(",", " ").split()
    if not found:
        raise SystemExit(f"{text!r} lists nothing")
    return found


def numbers(text):
    try:
        return [float(word) for word in words(text)]
    except ValueError:
        raise SystemExit(f"{text!r} is not a list of numbers")


def generated(what, command):
    return f".. Written by {command} (scripts/sweep_tables.py {what}); generated, not edited by hand.\n\n"


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def field_list(entries):
    return "".join(f":{name}: {text}\n" for name, text in entries) + "\n"


def write(path, text):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def corner_text(config, name):
    table = sweeps.corners(config)
    if name not in table:
        raise sweeps.SweepError(f"{config} defines no corner {name}")
    return sweeps.describe_corner(table[name])


def cmd_code(args):
    trim = sweeps.trim_of(sweeps.runs(args.out, "trim"), args.corner, float(args.khz))
    print(trim.code)


def cmd_thd(args):
    levels = numbers(args.levels)
    points = sweeps.thd_points(sweeps.runs(args.out, "thd_level"), levels)
    codes = sorted({point.code for point in points})
    csv = [f"# Written by scripts/sweep_tables.py thd from {args.out}; generated, not edited by hand",
           ",".join(sweeps.THD_COLUMNS)]
    csv += [f"{p.vpp:g},{p.code},{p.gain_db:.6g},{p.thd_dbc:.6g},{p.hd2_dbc:.6g},{p.hd3_dbc:.6g}" for p in points]
    write(args.csv, "\n".join(csv) + "\n")

    rows = [[f"{p.vpp:g}", f"{sweeps.vpp_to_rms(p.vpp) * 1e3:.1f}", str(p.code), f"{p.gain_db:+.2f}",
             f"{p.thd_dbc:.1f}", f"{p.hd2_dbc:.1f}", f"{p.hd3_dbc:.1f}"] for p in points]
    text = generated("thd", args.make)
    text += field_list([
        ("Run", f"``{args.make}``, which runs ``{args.command}``"),
        ("Corner", corner_text(args.config, "typical")),
        ("Source", f"transistors: {sweeps.source(args.out)}"),
        ("Trim state", f"trimmed at the corner: code {', '.join(str(code) for code in codes)} on the 500 kHz range, "
                       "from each run's own trim search"),
        ("Conditions", "100 kHz tone, differential around vcm through 1 kOhm a side; 500 kHz range; "
                       "the last two periods after 10 us"),
    ])
    text += list_table("THD against input level at typical, 500 kHz range, 100 kHz",
                       ["Input (Vpp diff.)", "Input (mV rms diff.)", "Code", "Gain (dB)", "THD (dBc)",
                        "HD2 (dBc)", "HD3 (dBc)"], rows)
    write(args.rst, text)
    for p in points:
        print(f"thd at {p.vpp:g} Vpp: code {p.code}, gain {p.gain_db:+.3f} dB, THD {p.thd_dbc:.2f} dBc, "
              f"HD2 {p.hd2_dbc:.2f} dBc, HD3 {p.hd3_dbc:.2f} dBc")


def cmd_supply(args):
    supplies = numbers(args.supplies)
    out = pathlib.Path(args.out)
    csv = [f"# Written by scripts/sweep_tables.py supply from {args.out}; generated, not edited by hand",
           "corner,bw_khz,code,vdd,f3db_khz,change_pct"]
    rows, sources = [], set()
    for corner in words(args.corners):
        for khz in numbers(args.ranges):
            trim_out = out / f"trim_{corner}"
            cutoff_out = out / f"cutoff_{corner}_{khz:g}"
            trim = sweeps.trim_of(sweeps.runs(trim_out, "trim"), corner, khz)
            cutoffs = sweeps.supply_points(sweeps.runs(cutoff_out, "supply_cutoff"), trim, supplies, corner, khz)
            own = cutoffs[[round(vdd, 9) for vdd in supplies].index(round(trim.vdd, 9))]
            changes = sweeps.percent_of(cutoffs, own)
            sources |= {sweeps.source(trim_out), sweeps.source(cutoff_out)}
            csv += [f"{corner},{khz:g},{trim.code},{vdd:g},{cutoff:.6g},{change:.4f}"
                    for vdd, cutoff, change in zip(supplies, cutoffs, changes)]
            rows.append([corner_text(args.config, corner), f"{khz:g} kHz", str(trim.code)]
                        + [f"{cutoff:.1f} ({change:+.1f} %)" for cutoff, change in zip(cutoffs, changes)])
            print(f"supply at {corner}, {khz:g} kHz, code {trim.code}: "
                  + ", ".join(f"{vdd:g} V {cutoff:.1f} kHz ({change:+.2f} %)"
                              for vdd, cutoff, change in zip(supplies, cutoffs, changes)))
    if len(sources) != 1:
        raise sweeps.SweepError(f"the runs simulated different netlists: {sorted(sources)}")
    write(args.csv, "\n".join(csv) + "\n")
    text = generated("supply", args.make)
    text += field_list([
        ("Run", f"``{args.make}``, which runs at each CORNER ``{args.trim_command}``, then on each RANGE "
                f"``{args.cutoff_command}``, with CODE the code that the trim found there"),
        ("Corners", "; ".join(corner_text(args.config, corner) for corner in words(args.corners))),
        ("Source", f"transistors: {sources.pop()}"),
        ("Trim state", "the code that the trim bench finds at the corner's own supply, held at every supply"),
        ("Conditions", "AC of the trim search's testbench; every supply and logic-level pin at vdd"),
    ])
    text += list_table("-3 dB frequency in kHz at a fixed code against supply, and its change from the "
                       "corner's own supply",
                       ["Corner", "Range", "Code", *[f"{vdd:.2f} V" for vdd in supplies]], rows)
    write(args.rst, text)


def noise_run(out, corner, khz):
    for run in sweeps.runs(out, "noise"):
        if run.corner == corner and sweeps.param(run, "bw_khz") == khz:
            return run
    raise sweeps.SweepError(f"{out} holds no noise run at {corner}, {khz:g} kHz")


def cmd_fom(args):
    points = sweeps.read_thd_csv(args.thd)
    level, reached = sweeps.level_at_thd([p.vpp for p in points], [p.thd_dbc for p in points])
    signal_rms = sweeps.vpp_to_rms(level)

    power_uw, entry = sweeps.row_value(pathlib.Path(args.power) / "spec" / "values.csv", "power", "typical")
    if entry.get("unit") != "uW":
        raise sweeps.SweepError(f"the power row is in {entry.get('unit')!r}, not uW")
    power_where = entry["where"]
    power_params = sweeps.deck_params(sweeps.deck_run(args.power, "power", "typical"))
    if "code" not in power_params:
        raise sweeps.SweepError("the power deck sets no code")
    power_code = sweeps.whole(power_params["code"], "the power deck's code")
    noise_uv, entry = sweeps.row_value(pathlib.Path(args.noise) / "spec" / "values.csv", "noise", "typical")
    if entry.get("unit") != "uV":
        raise sweeps.SweepError(f"the noise row is in {entry.get('unit')!r}, not uV")
    noise_where = entry["where"]
    run = noise_run(args.noise, "typical", 500)
    if not math.isclose(sweeps.figure(run, "vn_uvrms"), noise_uv, rel_tol=1e-4):
        raise sweeps.SweepError(f"{run.folder} printed {sweeps.figure(run, 'vn_uvrms'):g} uV, "
                                f"but the row noise holds {noise_uv:g} uV")
    code = sweeps.whole(sweeps.figure(run, "code"), f"{run.folder}: code")
    gain_db, gain_hz, cutoff_hz = sweeps.passband(run.folder / f"trim_{code:02d}.txt")

    dr, noise_in = sweeps.dynamic_range(signal_rms, noise_uv * 1e-6, gain_db)
    dr_db = sweeps.to_db(dr)
    fom = sweeps.figure_of_merit(power_uw * 1e-6, sweeps.ORDER, cutoff_hz, dr)

    top = (f"{level:.3f} Vpp differential, where THD reaches {sweeps.THD_BOUND_DBC:g} dBc, interpolated in dB of "
           "level between the two measured levels around it" if reached else
           f"{level:.3f} Vpp differential, the largest level measured: THD stays below "
           f"{sweeps.THD_BOUND_DBC:g} dBc at every level, so DR is at least this")
    rows = [
        ["P, analog supply power", f"{power_uw:.1f} uW",
         f"row power ({power_where}), code {power_code}, fixed in the bench, not trimmed, "
         f"from ``{args.power_command}``"],
        ["N, filter order", str(sweeps.ORDER), "second-order lowpass"],
        ["fc, -3 dB frequency", f"{cutoff_hz / 1e3:.1f} kHz",
         f"500 kHz range at code {code}, trimmed at typical: the AC of the noise bench's trim search "
         f"(``trim_{code:02d}.txt`` of its run)"],
        ["Top of the range", f"{signal_rms * 1e3:.1f} mV rms ({top})", "THD against level above"],
        ["Output noise", f"{noise_uv:.1f} uV rms",
         f"row noise ({noise_where}), code {code}, 1 kHz to 1 MHz, from ``{args.noise_command}``"],
        ["Passband gain", f"{gain_db:+.3f} dB",
         f"the same AC at {gain_hz / 1e3:g} kHz, differential output over differential source"],
        ["Input-referred noise", f"{noise_in * 1e6:.1f} uV rms", "output noise over the passband gain"],
        ["DR", f"{dr_db:.1f} dB (power ratio {dr:.4g})", "top of the range over the input-referred noise"],
        ["FOM", f"{fom * 1e15:.4g} fJ ({fom:.4g} J)", "P / (N fc DR)"],
    ]
    text = generated("fom", args.make)
    text += field_list([
        ("Run", f"``{args.make}``, which runs ``make sweep-thd``, ``{args.power_command}`` and ``{args.noise_command}``"),
        ("Corner", corner_text(args.config, "typical")),
        ("Source", f"transistors; power: {sweeps.source(args.power)}; noise and fc: {sweeps.source(args.noise)}; "
                   "THD as in its table"),
        ("Trim state", f"noise and fc at code {code}, THD at code "
                       f"{', '.join(str(value) for value in sorted({p.code for p in points}))}, each trimmed at typical "
                       f"by its own bench on the 500 kHz range; power at code {power_code}, fixed in its bench"),
    ])
    text += list_table("Figure of merit at typical and its inputs", ["Quantity", "Value", "Source"], rows,
                       widths=[22, 30, 48])
    write(args.rst, text)
    print(f"fom: P {power_uw:.1f} uW, fc {cutoff_hz / 1e3:.2f} kHz, top {level:.4f} Vpp "
          f"({'interpolated' if reached else 'largest level, THD below the bound'}), {signal_rms * 1e3:.2f} mV rms, "
          f"noise {noise_uv:.2f} uV out, gain {gain_db:+.3f} dB, {noise_in * 1e6:.2f} uV in, DR {dr_db:.2f} dB, "
          f"FOM {fom * 1e15:.4g} fJ")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="what", required=True)

    code = commands.add_parser("code", help="print the trimmed code of a trim run")
    code.add_argument("out")
    code.add_argument("corner")
    code.add_argument("khz")
    code.set_defaults(run=cmd_code)

    thd = commands.add_parser("thd", help="THD against level")
    thd.add_argument("out")
    thd.add_argument("--levels", required=True)
    thd.add_argument("--csv", required=True)
    thd.add_argument("--rst", required=True)
    thd.add_argument("--make", default="make sweep-thd")
    thd.add_argument("--command", required=True, help="the signoff command that made the runs, for the record")
    thd.add_argument("--config", default=CONFIG)
    thd.set_defaults(run=cmd_thd)

    supply = commands.add_parser("supply", help="cutoff against supply")
    supply.add_argument("out")
    supply.add_argument("--corners", required=True)
    supply.add_argument("--ranges", required=True)
    supply.add_argument("--supplies", required=True)
    supply.add_argument("--csv", required=True)
    supply.add_argument("--rst", required=True)
    supply.add_argument("--make", default="make sweep-supply")
    supply.add_argument("--trim-command", required=True)
    supply.add_argument("--cutoff-command", required=True)
    supply.add_argument("--config", default=CONFIG)
    supply.set_defaults(run=cmd_supply)

    fom = commands.add_parser("fom", help="dynamic range and figure of merit")
    fom.add_argument("--thd", required=True, help="the CSV of the THD sweep")
    fom.add_argument("--power", required=True, help="a run folder with the row power at typical")
    fom.add_argument("--noise", required=True, help="a run folder with the row noise at typical and its runs")
    fom.add_argument("--rst", required=True)
    fom.add_argument("--make", default="make sweep-fom")
    fom.add_argument("--power-command", required=True)
    fom.add_argument("--noise-command", required=True)
    fom.add_argument("--config", default=CONFIG)
    fom.set_defaults(run=cmd_fom)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except sweeps.SweepError as error:
        raise SystemExit(f"sweep_tables.py {args.what}: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
