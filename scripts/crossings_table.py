#!/usr/bin/env python3
"""Writes the crossings table (reStructuredText) from the row verdicts that signoff printed in each run of `make crossings`."""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import config as signoff_config  # noqa: E402

# Block of each bench, and whether it prints the code it trimmed to
BENCHES = {
    "startup": ("lubiq_bias", False),
    "trim": ("lubiq_dac and trim", True),
    "saturation": ("lubiq_gm", False),
    "stability": ("lubiq_gm", False),
    "wake": ("banks and hold", True),
    "function": ("whole circuit", False),
    "noise": ("whole circuit", True),
}

# A verdict line of `signoff sim`, for example
# row wake_1m, met on the schematic: 4.03234 us (at most 10) at slow bw_khz=1000 vdd=1.62
# A run wholly on extracted layouts names no netlist.
VERDICT = re.compile(r"row (?P<row>\w+), (?P<verdict>met|missed)(?: on the (?P<netlist>[^:]+))?: "
                     r"(?P<value>\S+) (?P<unit>\S*) ?\((?P<limit>[^)]*)\) at (?P<where>[^;]+?)(;.*)?$")


def configuration(path):
    """Corners and the names of the stretch rows of a signoff configuration, following its includes."""
    try:
        found = signoff_config.documents(path)
    except signoff_config.ConfigError as error:
        raise SystemExit(str(error))
    corners = {corner["name"]: corner for data in found for corner in data.get("corner", [])}
    stretch = {row["name"] for data in found for row in data.get("spec", []) if row.get("stretch")}
    return corners, stretch


def describe(corner, vdd):
    words = [corner["process"], f"{corner['temp']:g} C", f"{vdd:g} V"]
    if "res" in corner:
        words.append(f"{corner['res']} R and C")
    return f"{corner['name']} ({', '.join(words)})"


def where_terms(where):
    """'slow bw_khz=500 vdd=1.62' as the corner and {name: number}."""
    corner, *pairs = where.split()
    terms = {}
    for pair in pairs:
        match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", pair)
        if not match:
            raise ValueError(f"unexpected term {pair!r} in {where!r}")
        terms[match[1]] = float(match[2])
    return corner, terms


def verdicts(log):
    """Every row verdict that signoff printed in one run's log, in its order."""
    try:
        text = log.read_text()
    except OSError as error:
        raise ValueError(f"cannot read it: {error}")
    found = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = VERDICT.match(line)
        if not match:
            raise ValueError(f"unread verdict line: {line}")
        found.append(match.groupdict())
    if not found:
        raise ValueError("it holds no row verdict")
    return found


def trimmed_code(folder, bench, where):
    """The code that a run printed in its command log at that place."""
    log = folder / "spec" / bench / where.replace(" ", "_").replace("=", "_") / "command.log"
    try:
        codes = re.findall(r"(?m)^code = (\d+)\s*$", log.read_text())
    except OSError as error:
        raise ValueError(f"cannot read {log}: {error}")
    if not codes:
        raise ValueError(f"no trimmed code in {log}")
    return codes[-1]


def netlist_label(folder, netlist):
    """signoff calls a mixed run schematic, so the drawn blocks that it simulated extracted are named."""
    drawn = sorted(path.name.removesuffix(".spice") for path in (folder / "netlists").glob("*.spice")
                   if not path.name.endswith(".schematic.spice"))
    if netlist == "schematic" and drawn:
        return f"{', '.join(drawn)} extracted, other blocks schematic"
    return netlist


def table(config, runs, corner_names, bench_names):
    corners, stretch = configuration(config)
    lines, misses, failures = [], [], []
    for corner_name in corner_names:
        if corner_name not in corners:
            raise SystemExit(f"corner {corner_name} is not in {config}")
    for bench in bench_names:
        if bench not in BENCHES:
            raise SystemExit(f"the table knows no bench {bench}")
        block, coded = BENCHES[bench]
        for corner_name in corner_names:
            corner = corners[corner_name]
            folder = pathlib.Path(runs) / f"{bench}_{corner_name}"
            log = pathlib.Path(runs) / f"{bench}_{corner_name}.log"
            try:
                found = verdicts(log)
            except ValueError as error:
                failures.append(f"{log}: {error}")
                lines.append((block, bench, describe(corner, corner["vdd"]), "no verdicts (run failed or unreadable)", "missed"))
                continue
            for entry in found:
                name, where = entry["row"], entry["where"].strip()
                try:
                    at_corner, terms = where_terms(where)
                    code = trimmed_code(folder, bench, where) if coded else None
                except ValueError as error:
                    failures.append(f"{folder}: {error}")
                    code = None
                if at_corner != corner_name:
                    failures.append(f"{log}: row {name} judged at {at_corner}, not {corner_name}")
                label = bench if "bw_khz" not in terms else f"{bench}, {terms['bw_khz']:g} kHz"
                words = entry["verdict"] + (f" at code {code}" if code else "") + f" (limit {entry['limit']})"
                if name in stretch:
                    words = f"stretch bar {words}"
                elif entry["verdict"] == "missed":
                    misses.append(f"{name} = {entry['value']} {entry['unit']} at {where}")
                figure = f"{name} = {float(entry['value']):.4g} {entry['unit']} ({netlist_label(folder, entry['netlist'] or 'extracted')})"
                lines.append((block, label, describe(corner, terms.get("vdd", corner["vdd"])), figure, words))
    return lines, misses, failures


def render(lines):
    out = [".. list-table:: Lubiq at the crossings of supply, temperature and passives",
           "   :header-rows: 1", "", "   * - Block", "     - Bench", "     - Crossing", "     - Row and figure", "     - Verdict"]
    for line in lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the configuration that defines the crossings, with its includes")
    parser.add_argument("runs", help="folder that holds one BENCH_CORNER folder and BENCH_CORNER.log a run")
    parser.add_argument("corners", nargs="+", help="the crossings, in the order of the table")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches to table, with commas between them")
    args = parser.parse_args(argv)

    lines, misses, failures = table(args.config, args.runs, args.corners, args.benches.split(","))
    sys.stdout.write(render(lines))
    for miss in misses:
        print(f"missed: {miss}", file=sys.stderr)
    for failure in failures:
        print(f"no verdict: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
