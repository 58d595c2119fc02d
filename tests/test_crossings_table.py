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


def test_signoffs_verdicts_with_codes():
    done = table(CASES / "runs", ["slow"], "trim")
    assert done.returncode == 0, done.stderr
    lines = {line[3].split(" = ")[0]: line for line in entries(done.stdout)}
    assert len(lines) == 6
    assert {line[0] for line in lines.values()} == {"lubiq_dac and trim"}
    assert lines["f3db_500k"][1] == "trim, 500 kHz"
    assert lines["f3db_500k"][4] == "met at code 30 (limit at least -5, at most 5)"
    assert lines["f3db_1m"][1] == "trim, 1000 kHz"
    assert lines["f3db_1m"][3] == "f3db_1m = 6.1 % (schematic)"
    assert lines["f3db_1m"][4] == "missed at code 9 (limit at least -5, at most 5)"
    assert lines["trim_span_500k"][4] == "missed at code 30 (limit at least 2)"
    assert lines["peaking_stretch"][4] == "stretch bar missed at code 30 (limit at most 0.1)"
    assert lines["f3db_500k"][2] == "slow (ss, -40 C, 1.62 V, high R and C)"
    # a stretch bar is printed but not listed among the misses
    assert "f3db_1m = 6.1 %" in done.stderr and "peaking_stretch" not in done.stderr


def test_each_crossing_and_netlist_is_named():
    done = table(CASES / "runs", ["slow", "fast"], "saturation")
    assert done.returncode == 0, done.stderr
    lines = entries(done.stdout)
    assert [line[2] for line in lines] == ["slow (ss, -40 C, 1.62 V, high R and C)"] * 2 + ["fast (ff, 85 C, 1.62 V, low R and C)"] * 2
    assert [line[4] for line in lines] == ["met (limit at least 0)", "missed (limit at least 0)",
                                           "met (limit at least 0)", "met (limit at least 0)"]
    assert lines[0][3] == "quad_saturation = 12 mV (lubiq_gm extracted, other blocks schematic)"
    assert lines[3][3] == "device_saturation = 3 mV (extracted)"


def test_missing_or_garbled_runs_fail(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    (runs / "saturation_fast.log").unlink()
    done = table(runs, ["slow", "fast"], "saturation")
    assert done.returncode != 0
    assert entries(done.stdout)[-1][3:] == ["no verdicts (run failed or unreadable)", "missed"]

    log = runs / "saturation_slow.log"
    log.write_text("saturation slow vdd=1.62: margin_mv=12\n")
    assert table(runs, ["slow"], "saturation").returncode != 0

    log.write_text("row quad_saturation, met on the schematic: twelve mV at slow\n")
    assert table(runs, ["slow"], "saturation").returncode != 0

    # a verdict from another corner than the run's
    log.write_text("row quad_saturation, met on the schematic: 12 mV (at least 0) at fast vdd=1.62\n")
    assert table(runs, ["slow"], "saturation").returncode != 0

    (runs / "trim_slow" / "spec" / "trim" / "slow_bw_khz_500_vdd_1.62" / "command.log").write_text("f3db_err_pct = -4.2\n")
    assert table(runs, ["slow"], "trim").returncode != 0

    assert table(runs, ["typical"], "trim").returncode != 0
