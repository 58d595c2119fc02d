import pathlib
import re
import shutil

import pytest

import post_runs

CASES = pathlib.Path(__file__).parent / "cases" / "dac_steps"


def run(folder):
    return post_runs.run("dac_steps_post.py", folder)


figures = post_runs.figures


def test_dnl_of_a_run(tmp_path):
    shutil.copy(CASES / "typical.log", tmp_path / "run.log")
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["span"] == pytest.approx(2.5, rel=1e-3)
    assert 0 <= found["dnl_lsb"] < 1e-3


def test_perturbed_run(tmp_path):
    # every code from 11 up lifted by a third of the 3% step, so step 10 reads +1/3 less the mean's share
    text = (CASES / "typical.log").read_text()

    def lift(match):
        code, value = int(match[1]), float(match[2])
        return f"vdiff_{code} = {value * (1.03 ** (1 / 3) if code > 10 else 1):.10e}"

    (tmp_path / "run.log").write_text(re.sub(r"(?m)^vdiff_(\d+) = (\S+)$", lift, text))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["worst_step_code"] == 10
    assert found["dnl_lsb"] == pytest.approx((4 / 3) / (1 + 1 / 93) - 1, abs=0.01)


def test_unfed_string_fails(tmp_path):
    text = re.sub(r"(?m)^string_ua = .*$", "string_ua = 2.1e-06", (CASES / "typical.log").read_text())
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path).returncode != 0
    (tmp_path / "run.log").write_text(re.sub(r"(?m)^string_ua = .*\n", "", text))
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["missing_code.log", "garbled.log", "twice.log", None])
def test_bad_or_missing_log_fails(tmp_path, name):
    if name:
        shutil.copy(CASES / name, tmp_path / "run.log")
    assert run(tmp_path).returncode != 0
