#!/usr/bin/env python3
"""Writes the crossings table (reStructuredText) from the spec/values.csv of each run that `make crossings` leaves."""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

# Block, bench, ranges in kHz (None where the bench has no range) and the figures tabled
BENCHES = {
    "startup": ("lubiq_bias", (None,), ("settle_us",)),
    "trim": ("lubiq_dac and trim", (500, 1000), ("f3db_err_pct", "peaking_db", "code_margin")),
    "saturation": ("lubiq_gm", (None,), ("margin_mv", "device_margin_mv")),
    "stability": ("lubiq_gm", (500, 1000), ("cmfb_pm_deg", "fvf_pm_deg", "vcm_pm_deg", "cmfb_dc_gain")),
    "wake": ("banks and hold", (500, 1000), ("settle_us", "release_mv")),
    "function": ("whole circuit", (None,), ("pass_db",)),
    "noise": ("whole circuit", (500,), ("vn_uvrms",)),
}

# The trim search must report its code, the other trimmed benches may
CODED = {"trim": True, "wake": False, "noise": False}


def configuration(path, seen=None):
    """Corners and spec rows of a signoff configuration, following its includes from the project's root."""
    seen = seen or set()
    path = pathlib.Path(path)
    if path.resolve() in seen:
        raise SystemExit(f"{path} is included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"cannot read the configuration {path}: {error}")
    corners, rows = {}, {}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = configuration(included, seen)
        corners.update(more_corners)
        rows.update(more_rows)
    corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    rows.update({row["name"]: row for row in data.get("spec", [])})
    return corners, rows


def describe(corner, vdd):
    words = [corner["process"], f"{corner['temp']:g} C", f"{vdd:g} V"]
    if "res" in corner:
        words.append(f"{corner['res']} R and C")
    return f"{corner['name']} ({', '.join(words)})"


def bound(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    if low is not None:
        return f"at least {low:g} {unit}"
    return f"at most {high:g} {unit}"


def holds(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def parse_where(where):
    """'slow bw_khz=500.0 vdd=1.62' as the corner and {name: number}."""
    corner, *pairs = where.split()
    params = {}
    for pair in pairs:
        match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", pair)
        if not match:
            raise ValueError(f"unexpected term {pair!r}")
        params[match[1]] = float(match[2])
    return corner, params


def read_values(path, rows):
    """{(corner, bw_khz, vdd, where): {figure: (value, unit, netlist, [row, ...])}} from one run's values.csv."""
    try:
        with open(path, newline="") as stream:
            entries = list(csv.DictReader(stream))
    except OSError as error:
        raise ValueError(f"cannot read it: {error}")
    if not entries:
        raise ValueError("it holds no figures")
    found = {}
    for entry in entries:
        try:
            name, where, value = entry["row"], entry["where"], float(entry["value"])
            unit, netlist = entry["unit"], entry["netlist"]
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"garbled entry {entry}: {error}")
        if name not in rows:
            raise ValueError(f"row {name} is not in the configuration")
        corner, params = parse_where(where)
        unknown = set(params) - {"bw_khz", "vdd"}
        if unknown:
            raise ValueError(f"{where!r} has terms the table does not know: {sorted(unknown)}")
        figure = rows[name]["figure"].split(".", 1)[1]
        key = (corner, params.get("bw_khz"), params.get("vdd"), where)
        known = found.setdefault(key, {}).setdefault(figure, (value, unit, netlist, []))
        if known[0] != value:
            raise ValueError(f"{figure} at {where!r} reads both {known[0]} and {value}")
        known[3].append(name)
    return found


def printed(folder, bench, where, name):
    """The last value that a run printed under a name in its command log, or None."""
    log = folder / "spec" / bench / where.replace(" ", "_").replace("=", "_") / "command.log"
    if not log.is_file():
        return None
    values = re.findall(rf"(?m)^{name} = (\S+)\s*$", log.read_text())
    return values[-1] if values else None


def netlist_label(folder, netlist):
    """signoff calls a mixed run schematic, so the drawn blocks that it simulated extracted are named."""
    drawn = sorted(path.name.removesuffix(".spice") for path in (folder / "netlists").glob("*.spice")
                   if not path.name.endswith(".schematic.spice"))
    if netlist == "schematic" and drawn:
        return f"{', '.join(drawn)} extracted, other blocks schematic"
    return netlist


def verdict(value, names, rows, code):
    """'met' or 'missed' against the tightest of the rows that judged the figure, with stretch bars noted apart."""
    binding = [rows[name] for name in names if not rows[name].get("stretch")]
    stretch = [rows[name] for name in names if rows[name].get("stretch")]
    if not binding:
        raise ValueError(f"rows {names} hold no binding limit")
    lows = [row["min"] for row in binding if "min" in row]
    highs = [row["max"] for row in binding if "max" in row]
    low, high = (max(lows) if lows else None), (min(highs) if highs else None)
    unit = binding[0].get("unit", "")
    words = "met" if holds(value, low, high) else "missed"
    if code is not None:
        words += f" at code {code}"
    words += f" (limit {bound(low, high, unit)})"
    for row in stretch:
        mark = "met" if holds(value, row.get("min"), row.get("max")) else "missed"
        words += f", stretch bar {bound(row.get('min'), row.get('max'), unit)} {mark}"
    return words


def table(config, runs, corner_names, bench_names):
    corners, rows = configuration(config)
    lines, misses, failures = [], [], []
    for corner_name in corner_names:
        if corner_name not in corners:
            raise SystemExit(f"corner {corner_name} is not in {config}")
    for bench in bench_names:
        if bench not in BENCHES:
            raise SystemExit(f"the table knows no bench {bench}")
        block, ranges, figures = BENCHES[bench]
        for khz in ranges:
            for corner_name in corner_names:
                corner = corners[corner_name]
                folder = pathlib.Path(runs) / f"{bench}_{corner_name}"
                label = bench if khz is None else f"{bench}, {khz} kHz"
                try:
                    found = read_values(folder / "spec" / "values.csv", rows)
                except ValueError as error:
                    failures.append(f"{folder}: {error}")
                    lines.append((block, label, describe(corner, corner["vdd"]), "no figures (run failed or unreadable)", "missed"))
                    continue
                keys = [key for key in found if key[0] == corner_name and key[1] == khz]
                if len(keys) != 1:
                    failures.append(f"{folder}: {len(keys)} result sets at {corner_name}, {khz} kHz")
                    lines.append((block, label, describe(corner, corner["vdd"]), "no figures at this range", "missed"))
                    continue
                key = keys[0]
                vdd = corner["vdd"] if key[2] is None else key[2]
                code = printed(folder, bench, key[3], "code") if bench in CODED else None
                code = code if code and code.isdigit() else None
                if CODED.get(bench) and code is None:
                    failures.append(f"{folder}: no trimmed code at {corner_name}, {khz} kHz")
                for figure in figures:
                    if figure not in found[key]:
                        failures.append(f"{folder}: no {figure} at {corner_name}, {khz} kHz")
                        shown = printed(folder, bench, key[3], figure)
                        note = f", printed as {shown} by the bench" if shown else ""
                        lines.append((block, label, describe(corner, vdd), f"{figure} not in values.csv{note}", "missed (not judged)"))
                        continue
                    value, unit, netlist, names = found[key][figure]
                    try:
                        words = verdict(value, names, rows, code)
                    except ValueError as error:
                        raise SystemExit(f"{folder}: {error}")
                    if words.startswith("missed"):
                        misses.append(f"{bench} {figure} = {value:.4g} {unit} at {corner_name}" + (f", {khz} kHz" if khz else ""))
                    lines.append((block, label, describe(corner, vdd), f"{figure} = {value:.4g} {unit} ({netlist_label(folder, netlist)})", words))
    return lines, misses, failures


def render(lines):
    out = [".. list-table:: Lubiq at the crossings of supply, temperature and passives",
           "   :header-rows: 1", "", "   * - Block", "     - Bench", "     - Crossing", "     - Figure", "     - Verdict"]
    for line in lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the configuration that defines the crossings, with its includes")
    parser.add_argument("runs", help="folder that holds one BENCH_CORNER folder a run")
    parser.add_argument("corners", nargs="+", help="the crossings, in the order of the table")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches to table, with commas between them")
    args = parser.parse_args(argv)

    lines, misses, failures = table(args.config, args.runs, args.corners, args.benches.split(","))
    sys.stdout.write(render(lines))
    for miss in misses:
        print(f"missed: {miss}", file=sys.stderr)
    for failure in failures:
        print(f"no figure: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
