import importlib.util
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"


def load():
    spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts" / "results_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table(values):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "results_table.py"), str(values), str(CASES / "limits_small.toml")],
                          capture_output=True, text=True)


def test_each_corner_and_the_mismatch_range():
    done = table(CASES / "values_small.csv")
    assert done.returncode == 0
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]] for line in done.stdout.splitlines()[2:]}
    assert rows["noise"] == ["<= 200 uV", "203.5", "-", "258.4", "-", "missed"]
    assert rows["f3db_500k_mismatch"][4] == "-1.1 to 1.3"
    assert rows["f3db_500k_mismatch"][5] == "met"
    assert rows["stability_cmfb"][1] == "64.9 to 79.4"
    assert rows["stability_cmfb"][5] == "met"


def test_status_judges_every_figure_against_both_bounds():
    status = load().status
    # a worst value anywhere in the list decides, in either order
    assert status([64.9, 44.0], False, 45, None) == "missed"
    assert status([44.0, 64.9], False, 45, None) == "missed"
    assert status([-5.5, 1.0], False, -5, 5) == "missed"
    assert status([1.0, 5.5], False, -5, 5) == "missed"
    assert status([-4.9, 4.9], False, -5, 5) == "met"
    assert status([5.2], True, None, 5) == "stretch, missed"
    assert status([], False, 0, None) == "open, not built"


def test_missing_or_garbled_values_fail():
    assert table(CASES / "no_such.csv").returncode != 0
    assert table(CASES / "values_garbled.csv").returncode != 0
