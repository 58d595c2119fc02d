import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"


def table(run):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "results_table.py"), str(CASES / "results" / run),
                           str(CASES / "limits_small.toml")], capture_output=True, text=True)


def rows(done):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]] for line in done.stdout.splitlines()[2:]}


def test_each_corner_and_the_mismatch_range():
    done = table("small")
    assert done.returncode == 0
    found = rows(done)
    assert found["noise"][:5] == ["<= 200 uV", "203.5", "-", "258.4", "-"]
    assert found["f3db_500k_mismatch"][4] == "-1.1 to 1.3"
    assert found["stability_cmfb"][1] == "64.9 to 79.4"


def test_status_is_signoffs_own_verdict():
    found = rows(table("small"))
    assert found["noise"][5] == "missed"
    assert found["f3db_500k_mismatch"][5] == "met"
    assert found["stability_cmfb"][5] == "met"
    assert found["model_f3db"][5] == "open, pending"
    assert found["noise_stretch (stretch)"][5] == "stretch, missed"


def test_missing_or_garbled_input_fails():
    assert table("no_such").returncode != 0
    assert table("no_report").returncode != 0
    assert table("garbled").returncode != 0
    # a row that signoff did not judge can't be tabled as met
    assert table("unjudged").returncode != 0
