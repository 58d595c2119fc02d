import numpy as np
import pytest

import post_runs
from measure import loop

FREQ = np.logspace(2, 9, 141)


write = post_runs.write_table


def two_pole(dc, first, second):
    s = 2j * np.pi * FREQ
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def probe_files(folder, case, name, gain):
    # Driver gm = 2T into Ya = 1, loading Yb = 1, so the loop gain is exactly T.
    gm = 2 * gain
    va = -(gm + 1) / (gm + 2)
    vb = va + 1
    current = 1 / (gm + 2)
    write(folder / f"v{case}{name}", {"frequency": FREQ, "va_re": va.real, "va_im": va.imag, "vb_re": vb.real, "vb_im": vb.imag})
    write(folder / f"i{case}{name}", {"frequency": FREQ, "i_re": current.real, "i_im": current.imag})


run = post_runs.run


figures = post_runs.figures


@pytest.mark.parametrize("order", [0, 1])
def test_stability_takes_the_worst_loop(tmp_path, order):
    # the weak loop moves between codes and loops with the order
    weak, strong, low = two_pole(1000, 1e4, 2e6), two_pole(1000, 1e4, 40e6), two_pole(50, 1e4, 40e6)
    for code in (0, 31):
        probe_files(tmp_path, code, "cmbp", weak if (code == 0) == bool(order) else strong)
        probe_files(tmp_path, code, "cmlp", strong)
        for name in ("fa1", "fb1", "fa2", "fb2", "fa3", "fb3"):
            probe_files(tmp_path, code, name, low if name == ("fa2" if order else "fb3") else strong)
    for case in ("000", "001", "010", "011", "100", "101", "110", "111"):
        probe_files(tmp_path, case, "", weak if case == ("011" if order else "100") else strong)
    done = run("stability_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["cmfb_pm_deg"] == pytest.approx(loop.phase_margin(FREQ, weak), abs=0.05)
    assert found["cmfb_pm_deg"] < 60 < found["fvf_pm_deg"]
    assert found["cmfb_dc_gain"] == pytest.approx(1000, rel=1e-3)
    assert found["fvf_dc_gain"] == pytest.approx(50, rel=1e-3)
    assert found["vcm_pm_deg"] == pytest.approx(found["cmfb_pm_deg"])


def test_stability_fails_on_a_missing_run(tmp_path):
    probe_files(tmp_path, 0, "cmbp", two_pole(1000, 1e3, 4e6))
    assert run("stability_post.py", tmp_path).returncode != 0


def test_function_gain_and_ready(tmp_path):
    time = np.linspace(0, 30e-6, 30001)
    write(tmp_path / "function_wave", {"time": time, "vin": 0.05 * np.sin(2 * np.pi * 1e5 * time),
                                       "vout": 0.045 * np.sin(2 * np.pi * 1e5 * time - 0.2)})
    (tmp_path / "run.log").write_text("ready_time          =  3.75e-06\n")
    found = figures(run("function_post.py", tmp_path).stdout)
    assert found["pass_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)
    assert found["residual_dbc"] < -100
    (tmp_path / "run.log").write_text("ready_time          =  2.5e-05\n")
    assert run("function_post.py", tmp_path).returncode != 0
    (tmp_path / "run.log").write_text("ready_time          =   failed\n")
    assert run("function_post.py", tmp_path).returncode != 0


def test_function_output_that_oscillates(tmp_path):
    # a 500 kHz oscillation of whole periods in the window leaves the 100 kHz gain as it was
    time = np.linspace(0, 30e-6, 30001)
    write(tmp_path / "function_wave", {"time": time, "vin": 0.05 * np.sin(2 * np.pi * 1e5 * time),
                                       "vout": 0.045 * np.sin(2 * np.pi * 1e5 * time) + 0.8 * np.sin(2 * np.pi * 5e5 * time)})
    (tmp_path / "run.log").write_text("ready_time          =  3.75e-06\n")
    found = figures(run("function_post.py", tmp_path).stdout)
    assert found["pass_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)
    assert found["residual_dbc"] == pytest.approx(20 * np.log10(0.8 / 0.045), abs=0.05)
