import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from measure import sweeps

ROOT = pathlib.Path(__file__).resolve().parents[1]


def make_run(out, bench, name, where, params, figures, extra=""):
    """A run folder as `signoff sim` leaves it: header.spice with the corner line and .params, command.log with figures."""
    folder = pathlib.Path(out) / "spec" / bench / name
    folder.mkdir(parents=True)
    header = [f"* {where}", ".option seed=1", ".temp 27"] + [f".param {key}={value}" for key, value in params.items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    log = ["# SIGNOFF_CORNER x"] + [f"{key} = {value}" for key, value in figures.items()]
    (folder / "command.log").write_text("\n".join(log) + "\n" + extra)
    return folder


# Readers of the run folders

def test_figures_and_header_are_read(tmp_path):
    folder = make_run(tmp_path, "thd_level", "typical_vpp_0.4", "typical bw_khz=500.0 vpp=0.4",
                      {"vdd": 1.8, "bw_khz": 500.0, "vpp": 0.4}, {"code": 15, "thd_dbc": -45.29, "gain_db": "-3.7e-1"})
    (run,) = sweeps.runs(tmp_path, "thd_level")
    assert run.folder == folder and run.corner == "typical"
    assert run.params == {"temp": 27, "vdd": 1.8, "bw_khz": 500, "vpp": 0.4}
    assert run.figures == {"code": 15, "thd_dbc": -45.29, "gain_db": -0.37}


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.runs(tmp_path, "thd_level")
    folder = make_run(tmp_path, "thd_level", "a", "typical vpp=0.4", {"vdd": 1.8}, {})
    with pytest.raises(sweeps.SweepError, match="no figure"):
        sweeps.runs(tmp_path, "thd_level")
    (folder / "command.log").write_text("code = 15\ncode = 16\n")
    with pytest.raises(sweeps.SweepError, match="twice"):
        sweeps.runs(tmp_path, "thd_level")
    (folder / "command.log").write_text("code = 15\n")
    (folder / "header.spice").write_text(".param vdd=1.8\n")
    with pytest.raises(sweeps.SweepError, match="corner"):
        sweeps.runs(tmp_path, "thd_level")
    (folder / "header.spice").write_text("* typical\n.temp 27\n")
    with pytest.raises(sweeps.SweepError, match="vdd"):
        sweeps.runs(tmp_path, "thd_level")
    (folder / "header.spice").unlink()
    with pytest.raises(sweeps.SweepError):
        sweeps.runs(tmp_path, "thd_level")


def test_source_names_extracted_and_schematic_cells(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    with pytest.raises(sweeps.SweepError):
        sweeps.source(tmp_path)
    for name in ("lubiq_gm.spice", "lubiq_dac.schematic.spice", "lubiq_bias.schematic.spice"):
        (netlists / name).write_text("")
    assert sweeps.source(tmp_path) == "lubiq_gm extracted; lubiq_bias, lubiq_dac as schematics"


def test_deck_params(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param vdd=1.8\n.param code=16 bw_khz=1000 en_at=0.5u\n.param range_1m={bw_khz > 750 ? 1 : 0}\n"
                    ".param vdd=1.8\nvdd vdd 0 dc {vdd}\n")
    assert sweeps.deck_params(deck) == {"vdd": 1.8, "code": 16, "bw_khz": 1000}
    deck.write_text(".param code=16\n.param code=15\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.deck_params(deck)
    with pytest.raises(sweeps.SweepError):
        sweeps.deck_params(tmp_path / "none.sp")


def test_corners_of_the_project_configuration():
    found = sweeps.corners(ROOT / "benches" / "sweeps.toml")
    assert sweeps.describe_corner(found["typical"]) == "typical (tt, 1.8 V, 27 C)"
    assert sweeps.describe_corner(found["slow"]) == "slow (ss, 1.62 V, -40 C, high R and C)"
    assert found["fast"]["vdd"] == 1.98


def test_corners_of_a_missing_or_garbled_configuration(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.corners(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[corner]\nname = 1\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.corners(tmp_path / "bad.toml")


# THD against level

def thd_runs(out, levels, applied=None, thd=None):
    for index, vpp in enumerate(levels):
        make_run(out, "thd_level", f"typical_{index}", f"typical bw_khz=500.0 vpp={vpp}",
                 {"vdd": 1.8, "bw_khz": 500.0, "vpp": vpp},
                 {"code": 15, "gain_db": -0.3, "thd_dbc": -60 + 30 * vpp if thd is None else thd[index],
                  "hd2_dbc": -90, "hd3_dbc": -61, "vin_vpp": vpp if applied is None else applied[index]})
    return sweeps.runs(out, "thd_level")


def test_thd_points_in_rising_order(tmp_path):
    found = thd_runs(tmp_path, [0.6, 0.2, 1.0, 0.4, 0.8])
    points = sweeps.thd_points(found, [0.2, 0.4, 0.6, 0.8, 1.0])
    assert [point.vpp for point in points] == [0.2, 0.4, 0.6, 0.8, 1.0]
    assert points[0].thd_dbc == pytest.approx(-54)


def test_thd_points_must_match_the_levels(tmp_path):
    found = thd_runs(tmp_path / "a", [0.2, 0.4])
    with pytest.raises(sweeps.SweepError, match="missing"):
        sweeps.thd_points(found, [0.2, 0.4, 0.6])
    with pytest.raises(sweeps.SweepError, match="not asked"):
        sweeps.thd_points(found, [0.2])
    # the level applied must be the one asked for: a factor of two fails
    found = thd_runs(tmp_path / "b", [0.2, 0.4], applied=[0.2, 0.8])
    with pytest.raises(sweeps.SweepError, match="applied"):
        sweeps.thd_points(found, [0.2, 0.4])
    found = thd_runs(tmp_path / "c", [0.2])
    with pytest.raises(sweeps.SweepError, match="slow|not"):
        sweeps.thd_points(found, [0.2], corner="slow")


def test_level_at_thd_interpolates_in_db_of_level():
    # -48 dBc at 0.4 Vpp and -36 dBc at 0.6 Vpp: -40 dBc two thirds of the way in dB of level
    expected = 0.4 * (0.6 / 0.4) ** (2 / 3)
    level, reached = sweeps.level_at_thd([0.2, 0.4, 0.6, 0.8], [-60, -48, -36, -30])
    assert reached and level == pytest.approx(expected, rel=1e-9)
    assert level == pytest.approx(0.5241, abs=1e-4)


def test_level_at_thd_in_either_order():
    levels, thd = [0.2, 0.4, 0.6, 0.8], [-60, -48, -36, -30]
    forward = sweeps.level_at_thd(levels, thd)
    assert sweeps.level_at_thd(levels[::-1], thd[::-1]) == forward
    assert sweeps.level_at_thd([0.6, 0.2, 0.8, 0.4], [-36, -60, -30, -48]) == forward


def test_level_at_thd_takes_the_first_crossing():
    # THD crosses -40 dBc between 0.2 and 0.4, falls back, and crosses again: the lower crossing counts
    levels, thd = [0.2, 0.4, 0.6, 0.8], [-60, -38, -45, -30]
    expected = 0.2 * 2 ** (20 / 22)
    assert sweeps.level_at_thd(levels, thd) == (pytest.approx(expected, rel=1e-9), True)
    assert sweeps.level_at_thd(levels[::-1], thd[::-1]) == (pytest.approx(expected, rel=1e-9), True)


def test_level_at_thd_at_the_bound_exactly():
    assert sweeps.level_at_thd([0.2, 0.4, 0.6], [-50, -40, -30]) == (pytest.approx(0.4), True)


def test_level_at_thd_below_the_bound_everywhere():
    assert sweeps.level_at_thd([0.2, 1.0, 0.6], [-70, -45, -50]) == (1.0, False)


def test_level_at_thd_fails_without_a_bracket_or_on_garbled_input():
    with pytest.raises(sweeps.SweepError, match="lowest level"):
        sweeps.level_at_thd([0.2, 0.4], [-39, -30])
    for levels, thd in (([], []), ([0.2, 0.4], [-50]), ([0.2, float("nan")], [-50, -45]), ([0.2, 0.4], [-50, float("nan")]),
                        ([0.2, 0.2], [-50, -45]), ([-0.2, 0.4], [-50, -30]), ([0, 0.4], [-50, -30])):
        with pytest.raises(sweeps.SweepError):
            sweeps.level_at_thd(levels, thd)


def test_rms_of_a_sine_from_peak_to_peak():
    assert sweeps.vpp_to_rms(1.0) == pytest.approx(0.353553, rel=1e-5)
    for bad in (0, -1, float("nan")):
        with pytest.raises(sweeps.SweepError):
            sweeps.vpp_to_rms(bad)


# Cutoff against supply

def trim_runs(out, corner="fast", vdd=1.98, codes=(11, 13), cutoffs=(496.49, 1008.0)):
    for khz, code, cutoff in zip((500, 1000), codes, cutoffs):
        make_run(out, "trim", f"{corner}_bw_khz_{khz}", f"{corner} bw_khz={khz}", {"vdd": vdd, "bw_khz": khz},
                 {"code": code, "f3db_khz": cutoff, "f3db_err_pct": 0.1})
    return sweeps.runs(out, "trim")


def cutoff_runs(out, cutoffs, corner="fast", khz=500, code=11, printed_code=None):
    for vdd, cutoff in cutoffs.items():
        make_run(out, "supply_cutoff", f"{corner}_{vdd}", f"{corner} bw_khz={khz}.0 trim_code={code}.0 vdd={vdd}",
                 {"vdd": vdd, "bw_khz": float(khz), "trim_code": float(code)},
                 {"code": code if printed_code is None else printed_code, "vdd": vdd, "bw_khz": khz, "f3db_khz": cutoff})
    return sweeps.runs(out, "supply_cutoff")


SUPPLIES = [1.62, 1.71, 1.8, 1.89, 1.98]


def test_trims_by_corner_and_range(tmp_path):
    found = trim_runs(tmp_path)
    assert sweeps.trim_of(found, "fast", 500) == sweeps.Trim(11, 1.98, 496.49)
    assert sweeps.trim_of(found, "fast", 1000).code == 13
    with pytest.raises(sweeps.SweepError):
        sweeps.trim_of(found, "slow", 500)


def test_trim_code_must_be_whole(tmp_path):
    found = trim_runs(tmp_path, codes=(11.5, 13))
    with pytest.raises(sweeps.SweepError, match="whole"):
        sweeps.trim_of(found, "fast", 500)


def test_supply_points_in_the_order_of_the_supplies(tmp_path):
    trim = sweeps.Trim(11, 1.98, 496.49)
    values = {1.98: 496.49, 1.62: 422.05, 1.8: 470.0, 1.71: 450.0, 1.89: 490.0}
    found = cutoff_runs(tmp_path, values)
    assert sweeps.supply_points(found, trim, SUPPLIES, "fast", 500) == [422.05, 450.0, 470.0, 490.0, 496.49]
    assert sweeps.supply_points(found, trim, SUPPLIES[::-1], "fast", 500) == [496.49, 490.0, 470.0, 450.0, 422.05]


def test_supply_points_fail_when_the_own_supply_disagrees_with_the_trim(tmp_path):
    trim = sweeps.Trim(11, 1.98, 496.49)
    found = cutoff_runs(tmp_path, {1.62: 422.05, 1.98: 498.0})
    with pytest.raises(sweeps.SweepError, match="trim found"):
        sweeps.supply_points(found, trim, [1.62, 1.98], "fast", 500)


def test_supply_points_fail_on_a_missing_supply_code_or_range(tmp_path):
    trim = sweeps.Trim(11, 1.98, 496.49)
    found = cutoff_runs(tmp_path / "a", {1.62: 422.05, 1.98: 496.49})
    with pytest.raises(sweeps.SweepError, match="missing"):
        sweeps.supply_points(found, trim, [1.62, 1.8, 1.98], "fast", 500)
    with pytest.raises(sweeps.SweepError):
        sweeps.supply_points(found, trim, [1.62, 1.98], "fast", 1000)
    with pytest.raises(sweeps.SweepError, match="own supply"):
        sweeps.supply_points(found, sweeps.Trim(11, 1.8, 470.0), [1.62, 1.98], "fast", 500)
    found = cutoff_runs(tmp_path / "b", {1.62: 422.05, 1.98: 496.49}, code=12)
    with pytest.raises(sweeps.SweepError, match="code"):
        sweeps.supply_points(found, trim, [1.62, 1.98], "fast", 500)
    found = cutoff_runs(tmp_path / "c", {1.62: 422.05, 1.98: 496.49}, printed_code=12)
    with pytest.raises(sweeps.SweepError, match="code"):
        sweeps.supply_points(found, trim, [1.62, 1.98], "fast", 500)


def test_percent_of_the_own_supply():
    assert sweeps.percent_of([422.05, 496.49, 500.0], 496.49) == pytest.approx([-14.993, 0.0, 0.70696], abs=1e-3)
    # the sign follows the value, not the reference
    assert sweeps.percent_of([550.0], 500.0) == pytest.approx([10.0])
    assert sweeps.percent_of([450.0], 500.0) == pytest.approx([-10.0])
    for bad in (0, -1, float("nan")):
        with pytest.raises(sweeps.SweepError):
            sweeps.percent_of([1.0], bad)
    with pytest.raises(sweeps.SweepError):
        sweeps.percent_of([float("inf")], 1.0)


# Dynamic range and figure of merit

def test_dynamic_range_refers_the_noise_to_the_input():
    dr, noise_in = sweeps.dynamic_range(0.1, 100e-6, 0.0)
    assert dr == pytest.approx(1e6) and noise_in == pytest.approx(100e-6)
    assert sweeps.to_db(dr) == pytest.approx(60.0)
    # a gain of one half doubles the input noise; +6 dB halves it
    dr, noise_in = sweeps.dynamic_range(0.1, 100e-6, 20 * math.log10(0.5))
    assert noise_in == pytest.approx(200e-6) and sweeps.to_db(dr) == pytest.approx(53.979, abs=1e-3)
    dr, noise_in = sweeps.dynamic_range(0.1, 100e-6, 20 * math.log10(2))
    assert noise_in == pytest.approx(50e-6) and sweeps.to_db(dr) == pytest.approx(66.021, abs=1e-3)


def test_dynamic_range_fails_on_bad_input():
    for args in ((0, 1e-4, 0), (0.1, 0, 0), (0.1, -1e-4, 0), (float("nan"), 1e-4, 0), (0.1, 1e-4, float("nan"))):
        with pytest.raises(sweeps.SweepError):
            sweeps.dynamic_range(*args)
    for bad in (0, -1, float("inf")):
        with pytest.raises(sweeps.SweepError):
            sweeps.to_db(bad)


def test_figure_of_merit():
    # 744 uW, order 2, 500 kHz, 60 dB: 744e-6 / (2 * 5e5 * 1e6) = 7.44e-16 J
    assert sweeps.figure_of_merit(744e-6, 2, 500e3, 1e6) == pytest.approx(7.44e-16, rel=1e-12)
    assert sweeps.figure_of_merit(744e-6, 1, 500e3, 1e6) == pytest.approx(1.488e-15, rel=1e-12)
    for args in ((0, 2, 5e5, 1e6), (7e-4, 0, 5e5, 1e6), (7e-4, 2, -5e5, 1e6), (7e-4, 2, 5e5, float("nan"))):
        with pytest.raises(sweeps.SweepError):
            sweeps.figure_of_merit(*args)


def test_row_value_from_values_csv(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnoise,typical bw_khz=500,140.341,uV,schematic\n"
                      "noise,slow bw_khz=500,103.2,uV,schematic\nnoise,typical sample=3 bw_khz=500,150,uV,schematic\n"
                      "power,typical bw_khz=1000,744.024,uW,schematic\n")
    assert sweeps.row_value(values, "noise", "typical")[0] == pytest.approx(140.341)
    assert sweeps.row_value(values, "noise", "slow")[0] == pytest.approx(103.2)
    value, entry = sweeps.row_value(values, "power", "typical")
    assert value == pytest.approx(744.024) and entry["unit"] == "uW"
    with pytest.raises(sweeps.SweepError):
        sweeps.row_value(values, "power", "fast")
    with pytest.raises(sweeps.SweepError):
        sweeps.row_value(tmp_path / "none.csv", "power", "typical")
    values.write_text("row,where,value,unit,netlist\npower,typical bw_khz=1000,744.024,uW,schematic\n"
                      "power,typical bw_khz=500,700,uW,schematic\n")
    with pytest.raises(sweeps.SweepError, match="not one"):
        sweeps.row_value(values, "power", "typical")
    values.write_text("row,where,value,unit,netlist\npower,typical bw_khz=1000,lots,uW,schematic\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.row_value(values, "power", "typical")


def test_passband_of_an_ac_table(tmp_path):
    freq = np.logspace(4, 7, 121)
    gain = -0.3 - 10 * np.log10(1 + (freq / 505e3) ** 4)
    table = tmp_path / "trim_15.txt"
    table.write_text("frequency gain\n" + "".join(f"{f:.6e} {g:.6e}\n" for f, g in zip(freq, gain)))
    gain_db, at_hz, cutoff = sweeps.passband(table)
    assert gain_db == pytest.approx(-0.3, abs=1e-6) and at_hz == pytest.approx(1e4)
    assert cutoff == pytest.approx(505e3, rel=0.005)
    table.write_text("frequency gain\n1e4 nan\n2e4 -1\n3e4 -2\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.passband(table)
    with pytest.raises(sweeps.SweepError):
        sweeps.passband(tmp_path / "none.txt")


# Tables written by scripts/sweep_tables.py

def test_thd_csv_round_trip_and_failures(tmp_path):
    table = tmp_path / "thd.csv"
    table.write_text("# generated\nvpp,code,gain_db,thd_dbc,hd2_dbc,hd3_dbc\n0.4,15,-0.37,-45.3,-93.3,-45.3\n"
                     "0.2,15,-0.32,-58.9,-98.9,-58.9\n")
    points = sweeps.read_thd_csv(table)
    assert [point.vpp for point in points] == [0.2, 0.4]
    assert points[1] == sweeps.ThdPoint(0.4, 15, -0.37, -45.3, -93.3, -45.3)
    for text in ("", "# only a comment\n", "vpp,code,gain_db,thd_dbc,hd2_dbc\n0.2,15,-0.3,-58,-98\n",
                 "vpp,code,gain_db,thd_dbc,hd2_dbc,hd3_dbc\n0.2,15,-0.3,x,-98,-58\n",
                 "vpp,code,gain_db,thd_dbc,hd2_dbc,hd3_dbc\n0.2,15,-0.3,-58,-98\n",
                 "vpp,code,gain_db,thd_dbc,hd2_dbc,hd3_dbc\n0.2,15,-0.3,-58,-98,-58\n0.2,15,-0.3,-57,-98,-57\n",
                 "vpp,code,gain_db,thd_dbc,hd2_dbc,hd3_dbc\n0.2,15.5,-0.3,-58,-98,-58\n"):
        table.write_text(text)
        with pytest.raises(sweeps.SweepError):
            sweeps.read_thd_csv(table)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_thd_csv(tmp_path / "none.csv")


def test_text_columns_must_not_be_empty(tmp_path):
    table = tmp_path / "supply.csv"
    table.write_text("corner,vdd\nfast,1.62\n")
    assert sweeps.read_csv(table, ("vdd",), text=("corner",)) == [{"vdd": 1.62, "corner": "fast"}]
    table.write_text("corner,vdd\n,1.62\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_csv(table, ("vdd",), text=("corner",))


def test_table_script_fails_on_missing_runs(tmp_path):
    script = [sys.executable, str(ROOT / "scripts" / "sweep_tables.py")]
    done = subprocess.run([*script, "code", str(tmp_path), "typical", "500"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0 and "holds no run" in done.stderr
    trim_runs(tmp_path, corner="typical", vdd=1.8, codes=(15, 15), cutoffs=(505.5, 997.2))
    done = subprocess.run([*script, "code", str(tmp_path), "typical", "1000"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0 and done.stdout.strip() == "15"
    done = subprocess.run([*script, "thd", str(tmp_path), "--levels", "0.2", "--command", "x", "--csv",
                           str(tmp_path / "t.csv"), "--rst", str(tmp_path / "t.rst")], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0 and not (tmp_path / "t.rst").exists()


def fom_folders(tmp_path, printed_noise=140.0, unit="uW"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    thd = tmp_path / "thd.csv"
    thd.write_text("# generated\nvpp,code,gain_db,thd_dbc,hd2_dbc,hd3_dbc\n0.2,15,-0.3,-60,-99,-60\n"
                   "0.4,15,-0.3,-48,-93,-48\n0.6,15,-0.4,-36,-90,-36\n")
    power = tmp_path / "power"
    (power / "spec" / "power" / "typical_bw_khz_1000").mkdir(parents=True)
    (power / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\npower,typical bw_khz=1000,744,{unit},schematic\n")
    (power / "spec" / "power" / "typical_bw_khz_1000" / "run.sp").write_text(".param vdd=1.8\n.param code=16 bw_khz=1000\n")
    noise = tmp_path / "noise"
    (noise / "spec").mkdir(parents=True)
    (noise / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nnoise,typical bw_khz=500,140,uV,schematic\n")
    folder = make_run(noise, "noise", "typical_bw_khz_500", "typical bw_khz=500", {"vdd": 1.8, "bw_khz": 500},
                      {"code": 15, "vn_uvrms": printed_noise})
    freq = np.logspace(4, 7, 241)
    gain = -10 * np.log10(1 + (freq / 500e3) ** 4)
    (folder / "trim_15.txt").write_text("frequency gain\n" + "".join(f"{f:.8e} {g:.8e}\n" for f, g in zip(freq, gain)))
    for out in (power, noise):
        (out / "netlists").mkdir()
        (out / "netlists" / "lubiq_gm.spice").write_text("")
    return thd, power, noise


def fom_script(thd, power, noise, rst):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "sweep_tables.py"), "fom", "--thd", str(thd), "--power",
                           str(power), "--noise", str(noise), "--power-command", "p", "--noise-command", "n", "--rst", str(rst)],
                          capture_output=True, text=True, cwd=ROOT)


def test_fom_script_known_answer(tmp_path):
    done = fom_script(*fom_folders(tmp_path), tmp_path / "fom.rst")
    assert done.returncode == 0, done.stderr
    # top 0.4 * 1.5^(2/3) Vpp = 185.31 mV rms over 140 uV at 0 dB gain: DR = 1.7521e6 (62.44 dB);
    # FOM = 744 uW / (2 * 500 kHz * DR) = 0.4246 fJ
    top_rms = 0.4 * 1.5 ** (2 / 3) / (2 * math.sqrt(2))
    dr = (top_rms / 140e-6) ** 2
    fom_fj = 744e-6 / (2 * 500e3 * dr) * 1e15
    reported = float(re.search(r"FOM (\S+) fJ", done.stdout)[1])
    assert reported == pytest.approx(fom_fj, rel=0.005)
    assert float(re.search(r"DR (\S+) dB", done.stdout)[1]) == pytest.approx(10 * math.log10(dr), abs=0.01)
    text = (tmp_path / "fom.rst").read_text()
    assert "code 16, fixed in the bench" in text and "interpolated" in text


def test_fom_script_fails_on_disagreeing_or_missing_inputs(tmp_path):
    done = fom_script(*fom_folders(tmp_path / "a", printed_noise=150.0), tmp_path / "a.rst")
    assert done.returncode != 0 and "row noise holds" in done.stderr and not (tmp_path / "a.rst").exists()
    done = fom_script(*fom_folders(tmp_path / "b", unit="mW"), tmp_path / "b.rst")
    assert done.returncode != 0 and "not uW" in done.stderr and not (tmp_path / "b.rst").exists()
    thd, power, noise = fom_folders(tmp_path / "c")
    (noise / "spec" / "noise" / "typical_bw_khz_500" / "trim_15.txt").unlink()
    done = fom_script(thd, power, noise, tmp_path / "c.rst")
    assert done.returncode != 0 and "trim_15.txt" in done.stderr and not (tmp_path / "c.rst").exists()
