import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"


def table(values):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "results_table.py"), str(values), str(CASES / "limits_small.toml")],
                          capture_output=True, text=True)


def test_each_corner_and_the_mismatch_range():
    done = table(CASES / "values_small.csv")
    assert done.returncode == 0
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]] for line in done.stdout.splitlines()[2:]}
    assert rows["noise"] == ["<= 200 uV", "203.5", "-", "258.4", "-"]
    assert rows["f3db_500k_mismatch"][4] == "-1.1 to 1.3"
    assert rows["stability_cmfb"][1] == "64.9 to 79.4"


def test_missing_or_garbled_values_fail():
    assert table(CASES / "no_such.csv").returncode != 0
    assert table(CASES / "values_garbled.csv").returncode != 0
