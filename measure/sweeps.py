"""Readers and arithmetic of the datasheet sweeps: the run folders that `signoff sim` leaves,
THD against level, cutoff against supply, dynamic range and the figure of merit."""

import csv
import dataclasses
import math
import pathlib
import re

import numpy as np

from measure.config import ConfigError, documents as config_documents

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^(?P<name>[A-Za-z_]\w*) = (?P<value>{NUMBER})\s*$")
PARAM_LINE = re.compile(rf"^\.param (?P<name>\w+)=(?P<value>{NUMBER})\s*$")
TEMP_LINE = re.compile(rf"^\.temp (?P<value>{NUMBER})\s*$")

# THD bound that sets the top of the dynamic range, and the filter's order
THD_BOUND_DBC = -40.0
ORDER = 2


class SweepError(ValueError):
    pass


@dataclasses.dataclass
class Run:
    folder: pathlib.Path
    corner: str
    params: dict
    figures: dict


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{what}: {text!r} is not a number")
    if not math.isfinite(value):
        raise SweepError(f"{what}: {text!r} is not finite")
    return value


def read_figures(log):
    """The figures that a command bench printed as 'name = number', each name once."""
    log = pathlib.Path(log)
    try:
        text = log.read_text()
    except OSError as error:
        raise SweepError(f"cannot read {log}: {error}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match["name"], _number(match["value"], f"{log}: {match['name']}")
        if name in figures and figures[name] != value:
            raise SweepError(f"{log} prints {name} twice, as {figures[name]:g} and {value:g}")
        figures[name] = value
    if not figures:
        raise SweepError(f"{log} holds no figure")
    return figures


def read_header(header):
    """The corner and the parameters of one run, from the header that signoff wrote for it."""
    header = pathlib.Path(header)
    try:
        lines = header.read_text().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read {header}: {error}")
    if not lines or not re.match(r"^\* \w+", lines[0]):
        raise SweepError(f"{header} does not start with the run's corner")
    corner = lines[0].split()[1]
    params = {}
    for line in lines[1:]:
        match = PARAM_LINE.match(line)
        if match:
            params[match["name"]] = _number(match["value"], f"{header}: {match['name']}")
        match = TEMP_LINE.match(line)
        if match:
            params["temp"] = _number(match["value"], f"{header}: temperature")
    if "vdd" not in params:
        raise SweepError(f"{header} sets no vdd")
    return corner, params


def deck_params(deck):
    """Every number that a deck's .param lines give a name, each name one value."""
    deck = pathlib.Path(deck)
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read {deck}: {error}")
    params = {}
    for line in lines:
        if not line.lower().startswith(".param "):
            continue
        for name, text in re.findall(rf"(?:^|\s)(\w+)\s*=\s*({NUMBER})(?=\s|$)", line[len(".param "):]):
            value = _number(text, f"{deck}: {name}")
            if params.get(name, value) != value:
                raise SweepError(f"{deck} sets {name} to {params[name]:g} and to {value:g}")
            params[name] = value
    return params


def deck_run(out, bench, corner):
    """The one run folder of a deck bench at a corner under a signoff output folder."""
    found = sorted((pathlib.Path(out) / "spec" / bench).glob(f"{corner}_*/run.sp"))
    found += sorted((pathlib.Path(out) / "spec" / bench).glob(f"{corner}/run.sp"))
    if len(found) != 1:
        raise SweepError(f"{out} holds {len(found)} runs of the deck {bench} at {corner}, not one")
    return found[0]


def runs(out, bench):
    """Every run of a command bench under a `signoff sim` output folder."""
    folder = pathlib.Path(out) / "spec" / bench
    found = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise SweepError(f"{folder} holds no run of the bench {bench}")
    result = []
    for path in found:
        corner, params = read_header(path / "header.spice")
        result.append(Run(path, corner, params, read_figures(path / "command.log")))
    return result


def figure(run, name):
    if name not in run.figures:
        raise SweepError(f"{run.folder} printed no {name}")
    return run.figures[name]


def param(run, name):
    if name not in run.params:
        raise SweepError(f"{run.folder} ran without the parameter {name}")
    return run.params[name]


def whole(value, what):
    if value != int(value):
        raise SweepError(f"{what} {value:g} is not a whole number")
    return int(value)


def source(out):
    """Which cells a `signoff sim` output folder simulated extracted and which as schematics."""
    folder = pathlib.Path(out) / "netlists"
    names = sorted(path.name for path in folder.glob("*.spice")) if folder.is_dir() else []
    if not names:
        raise SweepError(f"{folder} names no netlist, so the source of the run is unknown")
    drawn = [name.removesuffix(".spice") for name in names if not name.endswith(".schematic.spice")]
    schematic = [name.removesuffix(".schematic.spice") for name in names if name.endswith(".schematic.spice")]
    parts = []
    if drawn:
        parts.append(f"{', '.join(drawn)} extracted")
    if schematic:
        parts.append(f"{', '.join(schematic)} as schematics")
    return "; ".join(parts)


def corners(config):
    """The corners of a signoff configuration, following its includes, by name."""
    try:
        found = config_documents(config)
    except ConfigError as error:
        raise SweepError(str(error))
    return {corner["name"]: corner for data in found for corner in data.get("corner", [])}


def describe_corner(corner):
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner:
        words.append(f"{corner['res']} R and C")
    return f"{corner['name']} ({', '.join(words)})"


# THD against level

@dataclasses.dataclass
class ThdPoint:
    vpp: float
    code: int
    gain_db: float
    thd_dbc: float
    hd2_dbc: float
    hd3_dbc: float


def thd_points(found, levels, corner="typical", khz=500):
    """One point for each requested level, in rising order; each run at the corner and range, at its level."""
    points = {}
    for run in found:
        if run.corner != corner:
            raise SweepError(f"{run.folder} ran at {run.corner}, not {corner}")
        if param(run, "bw_khz") != khz:
            raise SweepError(f"{run.folder} ran on the {param(run, 'bw_khz'):g} kHz range, not {khz:g} kHz")
        vpp = param(run, "vpp")
        applied = figure(run, "vin_vpp")
        if not math.isclose(applied, vpp, rel_tol=0.01):
            raise SweepError(f"{run.folder} was asked for {vpp:g} Vpp but applied {applied:g} Vpp")
        key = round(vpp, 9)
        if key in points:
            raise SweepError(f"two runs at {vpp:g} Vpp: {points[key][1]} and {run.folder}")
        point = ThdPoint(vpp, whole(figure(run, "code"), f"{run.folder}: code"), figure(run, "gain_db"),
                         figure(run, "thd_dbc"), figure(run, "hd2_dbc"), figure(run, "hd3_dbc"))
        points[key] = (point, run.folder)
    wanted = {round(level, 9) for level in levels}
    missing = sorted(wanted - set(points))
    extra = sorted(set(points) - wanted)
    if missing or extra:
        raise SweepError(f"the runs do not match the levels: missing {missing}, not asked for {extra}")
    return [points[key][0] for key in sorted(points)]


def level_at_thd(vpp, thd_dbc, bound_dbc=THD_BOUND_DBC):
    """The lowest level at which THD reaches the bound, interpolated linearly in dB of level between the
    measured levels on either side of the first crossing, and True. If THD stays below the bound at every
    level, the largest level and False."""
    vpp, thd_dbc = np.asarray(vpp, float), np.asarray(thd_dbc, float)
    if vpp.ndim != 1 or vpp.shape != thd_dbc.shape or not len(vpp):
        raise SweepError("THD against level needs matching lists of levels and THD")
    if not (np.all(np.isfinite(vpp)) and np.all(np.isfinite(thd_dbc))) or np.any(vpp <= 0):
        raise SweepError("THD against level needs positive finite levels and finite THD")
    order = np.argsort(vpp)
    vpp, thd_dbc = vpp[order], thd_dbc[order]
    if np.any(np.diff(vpp) == 0):
        raise SweepError("THD against level has a level twice")
    reached = np.nonzero(thd_dbc >= bound_dbc)[0]
    if not len(reached):
        return float(vpp[-1]), False
    upper = reached[0]
    if upper == 0:
        raise SweepError(f"THD is {thd_dbc[0]:g} dBc at the lowest level, {vpp[0]:g} Vpp, already at or above "
                         f"{bound_dbc:g} dBc, so the sweep does not bracket the crossing")
    lower = upper - 1
    share = (bound_dbc - thd_dbc[lower]) / (thd_dbc[upper] - thd_dbc[lower])
    low_db, high_db = 20 * np.log10(vpp[lower]), 20 * np.log10(vpp[upper])
    return float(10 ** ((low_db + share * (high_db - low_db)) / 20)), True


def vpp_to_rms(vpp):
    """RMS of a sine from its peak-to-peak value."""
    if not (math.isfinite(vpp) and vpp > 0):
        raise SweepError(f"a level of {vpp!r} Vpp is not a positive number")
    return vpp / (2 * math.sqrt(2))


# Cutoff against supply

@dataclasses.dataclass
class Trim:
    code: int
    vdd: float
    f3db_khz: float


def trims(found):
    """The trim bench's code, supply and cutoff at that code, by (corner, range in kHz)."""
    result = {}
    for run in found:
        key = (run.corner, param(run, "bw_khz"))
        if key in result:
            raise SweepError(f"two trim runs at {key[0]}, {key[1]:g} kHz")
        result[key] = Trim(whole(figure(run, "code"), f"{run.folder}: code"), param(run, "vdd"), figure(run, "f3db_khz"))
    return result


def trim_of(found, corner, khz):
    table = trims(found)
    if (corner, khz) not in table:
        raise SweepError(f"no trim run at {corner}, {khz:g} kHz")
    return table[corner, khz]


def supply_points(found, trim, supplies, corner, khz, tolerance_pct=0.1):
    """Cutoff in kHz at each supply, at the trim's code, in the order of the supplies. The run at the
    trim's own supply must give the trim's cutoff again within the tolerance."""
    points = {}
    for run in found:
        where = f"{run.folder}"
        if run.corner != corner or param(run, "bw_khz") != khz:
            raise SweepError(f"{where} ran at {run.corner}, {param(run, 'bw_khz'):g} kHz, not {corner}, {khz:g} kHz")
        code = whole(figure(run, "code"), f"{where}: code")
        if code != trim.code or param(run, "trim_code") != trim.code:
            raise SweepError(f"{where} ran at code {code}, not the trimmed code {trim.code}")
        vdd = param(run, "vdd")
        if not math.isclose(figure(run, "vdd"), vdd, rel_tol=1e-9):
            raise SweepError(f"{where} printed vdd {figure(run, 'vdd'):g} under a header of {vdd:g}")
        key = round(vdd, 9)
        if key in points:
            raise SweepError(f"two runs at {vdd:g} V at {corner}, {khz:g} kHz")
        points[key] = figure(run, "f3db_khz")
    wanted = [round(vdd, 9) for vdd in supplies]
    missing = sorted(set(wanted) - set(points))
    extra = sorted(set(points) - set(wanted))
    if missing or extra:
        raise SweepError(f"{corner}, {khz:g} kHz: the runs do not match the supplies: missing {missing}, not asked for {extra}")
    own = round(trim.vdd, 9)
    if own not in points:
        raise SweepError(f"{corner}, {khz:g} kHz: no run at the corner's own supply, {trim.vdd:g} V")
    if abs(points[own] - trim.f3db_khz) > tolerance_pct / 100 * trim.f3db_khz:
        raise SweepError(f"{corner}, {khz:g} kHz: the cutoff at {trim.vdd:g} V is {points[own]:g} kHz, "
                         f"but the trim found {trim.f3db_khz:g} kHz at the same code and supply")
    return [points[key] for key in wanted]


def percent_of(values, reference):
    """Each value as a change in % from the reference."""
    if not (math.isfinite(reference) and reference > 0):
        raise SweepError(f"a reference of {reference!r} can't scale a percentage")
    values = np.asarray(values, float)
    if not np.all(np.isfinite(values)):
        raise SweepError("a value to scale is not finite")
    return [float(value) for value in 100 * (values - reference) / reference]


# Dynamic range and figure of merit

def row_value(values_csv, row, corner):
    """The one figure of a row at a corner (no mismatch sample) from a run's spec/values.csv."""
    values_csv = pathlib.Path(values_csv)
    try:
        with open(values_csv, newline="") as stream:
            entries = list(csv.DictReader(stream))
    except OSError as error:
        raise SweepError(f"cannot read {values_csv}: {error}")
    except csv.Error as error:
        raise SweepError(f"{values_csv}: {error}")
    found = []
    for entry in entries:
        where = (entry.get("where") or "").split()
        if entry.get("row") == row and where and where[0] == corner and "sample" not in entry["where"]:
            found.append(entry)
    if len(found) != 1:
        raise SweepError(f"{values_csv} has {len(found)} figures of the row {row} at {corner}, not one")
    return _number(found[0].get("value"), f"{values_csv}: {row}"), found[0]


def dynamic_range(signal_rms, noise_out_rms, passband_gain_db):
    """Signal power over input-referred noise power, and the input-referred noise (V rms). The output
    noise is referred to the input by dividing it by the passband gain."""
    for name, value in (("signal", signal_rms), ("output noise", noise_out_rms)):
        if not (math.isfinite(value) and value > 0):
            raise SweepError(f"the {name} of {value!r} V rms is not a positive number")
    if not math.isfinite(passband_gain_db):
        raise SweepError(f"a passband gain of {passband_gain_db!r} dB is not a number")
    noise_in = noise_out_rms / 10 ** (passband_gain_db / 20)
    return (signal_rms / noise_in) ** 2, noise_in


def to_db(power_ratio):
    if not (math.isfinite(power_ratio) and power_ratio > 0):
        raise SweepError(f"a power ratio of {power_ratio!r} has no level in dB")
    return 10 * math.log10(power_ratio)


def figure_of_merit(power_w, order, cutoff_hz, dr_power_ratio):
    """FOM = P / (N * fc * DR) in joules, with DR as a power ratio."""
    for name, value in (("power", power_w), ("order", order), ("cutoff", cutoff_hz), ("dynamic range", dr_power_ratio)):
        if not (math.isfinite(value) and value > 0):
            raise SweepError(f"the {name} of {value!r} is not a positive number")
    return power_w / (order * cutoff_hz * dr_power_ratio)


def passband(ac_table):
    """Gain in dB at the lowest frequency and the -3 dB frequency in Hz of an AC table of the trim search."""
    from measure import ngspice, response
    try:
        table = ngspice.read_table(ac_table)
    except ngspice.SimulationError as error:
        raise SweepError(str(error))
    if "frequency" not in table or "gain" not in table:
        raise SweepError(f"{ac_table} holds no frequency and gain columns")
    try:
        cutoff = response.f3db(table["frequency"], table["gain"])
    except ValueError as error:
        raise SweepError(f"{ac_table}: {error}")
    return float(table["gain"][0]), float(table["frequency"][0]), cutoff


# Tables written by scripts/sweep_tables.py

THD_COLUMNS = ("vpp", "code", "gain_db", "thd_dbc", "hd2_dbc", "hd3_dbc")


def read_csv(path, columns, text=()):
    """Rows of a CSV written by scripts/sweep_tables.py, '#' lines skipped, each named column a number
    and each column named in text a word that is not empty."""
    path = pathlib.Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}")
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not set(columns) | set(text) <= set(reader.fieldnames):
        raise SweepError(f"{path} lacks some of the columns {', '.join([*text, *columns])}")
    rows = []
    for number, entry in enumerate(reader, start=2):
        if None in entry or any(value is None for value in entry.values()):
            raise SweepError(f"{path}, line {number}: the number of fields is not that of the header")
        row = {name: _number(entry[name], f"{path}, line {number}, {name}") for name in columns}
        for name in text:
            if not entry[name].strip():
                raise SweepError(f"{path}, line {number}: {name} is empty")
            row[name] = entry[name].strip()
        rows.append(row)
    if not rows:
        raise SweepError(f"{path} holds no row")
    return rows


def read_thd_csv(path):
    points = [ThdPoint(row["vpp"], whole(row["code"], f"{path}: code"), row["gain_db"], row["thd_dbc"],
                       row["hd2_dbc"], row["hd3_dbc"]) for row in read_csv(path, THD_COLUMNS)]
    levels = [point.vpp for point in points]
    if len(set(levels)) != len(levels):
        raise SweepError(f"{path} lists a level twice")
    return sorted(points, key=lambda point: point.vpp)
