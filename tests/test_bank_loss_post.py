
import numpy as np
import pytest

import post_runs

FREQUENCIES = np.array([1e6, 1.25e6, 1.5e6, 1.75e6, 2e6])
CAPACITANCE = 15e-12


def write(path, losses):
    """A table with the given loss, in degrees, at each frequency."""
    current = 2 * np.pi * FREQUENCIES * CAPACITANCE * np.exp(1j * np.radians(90 - np.asarray(losses, float)))
    columns = {"frequency": FREQUENCIES, "current_re": current.real, "current_im": current.imag,
               "voltage_re": np.ones(len(FREQUENCIES)), "voltage_im": np.zeros(len(FREQUENCIES))}
    rows = np.column_stack(list(columns.values()))
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def run(folder):
    return post_runs.run("bank_loss_post.py", folder)


figures = post_runs.figures


# Each table carries a larger loss at the frequency that its case does not judge.
@pytest.mark.parametrize("wide, narrow", [(0.4, 0.1), (0.1, 0.4)])
def test_larger_of_the_judged_points(tmp_path, wide, narrow):
    write(tmp_path / "bank_wide", [wide, 0.5, 0.6, 0.7, 0.9])
    write(tmp_path / "bank_narrow", [0.9, 0.8, 0.7, 0.6, narrow])
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["loss_wide_deg"] == pytest.approx(wide, abs=1e-3)
    assert found["loss_narrow_deg"] == pytest.approx(narrow, abs=1e-3)
    assert found["loss_deg"] == pytest.approx(0.4, abs=1e-3)
    assert found["cap_wide_pf"] == pytest.approx(15.0, rel=1e-3)


def test_missing_or_garbled_table_fails(tmp_path):
    write(tmp_path / "bank_wide", [0.1] * 5)
    assert run(tmp_path).returncode != 0
    (tmp_path / "bank_narrow").write_text((tmp_path / "bank_wide").read_text().replace("e-05", "e-0x", 1))
    assert run(tmp_path).returncode != 0


def test_table_without_the_judged_frequency_fails(tmp_path):
    write(tmp_path / "bank_wide", [0.1] * 5)
    lines = (tmp_path / "bank_wide").read_text().splitlines()
    (tmp_path / "bank_narrow").write_text("\n".join(lines[:-1]) + "\n")
    assert run(tmp_path).returncode != 0
