import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases" / "crossings"


def table(runs, corners, benches):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "crossings_table.py"), str(CASES / "crossings.toml"), str(runs),
                           *corners, "--benches", benches], capture_output=True, text=True, cwd=ROOT)


def entries(text):
    """The list-table's body as one list of five cells a line."""
    cells = [line.strip().removeprefix("* ")[2:] for line in text.splitlines() if line.strip().startswith(("* - ", "- "))]
    return [cells[index:index + 5] for index in range(5, len(cells), 5)]


def test_trim_verdicts_and_codes():
    done = table(CASES / "runs", ["slow"], "trim")
    assert done.returncode == 0, done.stderr
    lines = {(line[1], line[3].split(" = ")[0]): line for line in entries(done.stdout)}
    assert len(lines) == 6
    assert {line[0] for line in lines.values()} == {"lubiq_dac and trim"}
    assert lines["trim, 500 kHz", "f3db_err_pct"][4] == "met at code 30 (limit -5 to 5 %)"
    assert lines["trim, 500 kHz", "code_margin"][4] == "missed at code 30 (limit at least 2 codes)"
    assert lines["trim, 1000 kHz", "f3db_err_pct"][3] == "f3db_err_pct = 6.1 % (extracted)"
    assert lines["trim, 1000 kHz", "f3db_err_pct"][4] == "missed at code 9 (limit -5 to 5 %)"
    assert lines["trim, 500 kHz", "peaking_db"][4] == "met at code 30 (limit at most 1 dB), stretch bar at most 0.1 dB missed"
    assert lines["trim, 1000 kHz", "peaking_db"][2] == "slow (ss, -40 C, 1.62 V, high R and C)"


def test_tightest_row_binds_in_either_order():
    done = table(CASES / "runs", ["slow", "fast"], "saturation")
    assert done.returncode == 0, done.stderr
    lines = entries(done.stdout)
    assert [line[2] for line in lines] == ["slow (ss, -40 C, 1.62 V, high R and C)"] * 2 + ["fast (ff, 85 C, 1.62 V, low R and C)"] * 2
    assert [line[4] for line in lines] == ["missed (limit at least 25 mV)", "missed (limit at least 0 mV)",
                                           "missed (limit at least 25 mV)", "met (limit at least 0 mV)"]
    assert "device_margin_mv = -3 mV at slow" in done.stderr
    assert lines[0][3] == "margin_mv = 12 mV (lubiq_gm extracted, other blocks schematic)"
    assert lines[2][3] == "margin_mv = 12 mV (extracted)"


def test_missing_or_garbled_runs_fail(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    (runs / "saturation_fast" / "spec" / "values.csv").unlink()
    done = table(runs, ["slow", "fast"], "saturation")
    assert done.returncode != 0
    assert entries(done.stdout)[-1][3:] == ["no figures (run failed or unreadable)", "missed"]

    values = runs / "saturation_slow" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("device")))
    done = table(runs, ["slow"], "saturation")
    assert done.returncode != 0
    assert entries(done.stdout)[-1][3:] == ["device_margin_mv not in values.csv", "missed (not judged)"]

    values.write_text("row,where,value\nquad_saturation,slow,abc\n")
    assert table(runs, ["slow"], "saturation").returncode != 0

    (runs / "trim_slow" / "spec" / "trim" / "slow_bw_khz_500.0_vdd_1.62" / "command.log").write_text("f3db_err_pct = -4.2\n")
    assert table(runs, ["slow"], "trim").returncode != 0

    assert table(runs, ["typical"], "trim").returncode != 0
