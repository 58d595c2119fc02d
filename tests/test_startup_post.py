
import numpy as np
import pytest

import post_runs

TIME = np.linspace(0, 105e-6, 21001)
SUPPLY = 1.8
CURRENT = 5e-6


def first_order(start, tau, final=CURRENT):
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-np.clip(TIME - start, 0, None) / tau)))


def wave(enable_tau=0.2e-6, fast_tau=0.1e-6, slow_tau=0.05e-6, **changes):
    # enable at 1 us, the fast ramp ends at 1 us and the slow one at 100 us
    columns = {
        "time": TIME,
        "enable": np.where(TIME < 1e-6, 0.0, SUPPLY),
        "supply_fast": SUPPLY * np.clip(TIME / 1e-6, 0, 1),
        "supply_slow": SUPPLY * np.clip(TIME / 100e-6, 0, 1),
        "ienable": first_order(1e-6, enable_tau),
        "iramp_fast": first_order(1e-6, fast_tau),
        "iramp_slow": first_order(100e-6, slow_tau),
        "ireference": np.full_like(TIME, CURRENT),
    }
    columns.update(changes)
    return columns


write, run = post_runs.wave_bench("startup_post.py", "startup_wave")
figures = post_runs.figures


def test_known_settling_times(tmp_path):
    write(tmp_path, wave())
    found = post_runs.passed(run(tmp_path))
    # 1% of a first-order step takes ln(100) = 4.605 time constants
    assert found["enable_settle_us"] == pytest.approx(0.921, rel=0.01)
    assert found["ramp_settle_us"] == pytest.approx(0.4605, rel=0.01)
    # the slow ramp is within 0.01% of its end at 99.99 us, 10 ns early
    assert found["slow_ramp_settle_us"] == pytest.approx(0.2403, rel=0.01)
    assert found["ib_expected_ua"] == pytest.approx(5.0, rel=1e-6)
    assert found["settle_us"] == pytest.approx(0.921, rel=0.01)


@pytest.mark.parametrize("slowest", ["ienable", "iramp_fast", "iramp_slow"])
def test_settle_takes_the_slowest_case(tmp_path, slowest):
    taus = {"enable_tau": 0.1e-6, "fast_tau": 0.1e-6, "slow_tau": 0.1e-6}
    taus[{"ienable": "enable_tau", "iramp_fast": "fast_tau", "iramp_slow": "slow_tau"}[slowest]] = 0.3e-6
    write(tmp_path, wave(**taus))
    found = figures(run(tmp_path).stdout)
    assert found["settle_us"] == pytest.approx(1.382, rel=0.01)


# A case that never settles is given the time left after its edge: 104 us after
# enable or the fast ramp, 5.01 us after the slow ramp (which counts from 99.99 us).
LEFT = {"ienable": 104.0, "iramp_fast": 104.0, "iramp_slow": 5.01}
FIGURE = {"ienable": "enable_settle_us", "iramp_fast": "ramp_settle_us", "iramp_slow": "slow_ramp_settle_us"}


def test_judged_against_the_running_copy(tmp_path):
    # settled, but 5% under the running copy: its own end would call it settled
    write(tmp_path, wave(ienable=first_order(1e-6, 0.2e-6, 0.95 * CURRENT)))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_us"] == pytest.approx(LEFT["ienable"], rel=1e-3)


@pytest.mark.parametrize("case", ["ienable", "iramp_fast", "iramp_slow"])
def test_stuck_reference_fails(tmp_path, case):
    write(tmp_path, wave(**{case: np.full_like(TIME, -2e-12)}))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found[FIGURE[case]] == pytest.approx(LEFT[case], rel=1e-3)
    assert found["settle_us"] >= 5.0
    assert "still outside" in done.stderr


def test_run_too_short_to_judge_fails(tmp_path):
    short = TIME <= 102e-6
    write(tmp_path, {name: values[short] for name, values in wave().items()})
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("reference", [np.full_like(TIME, 2e-12), CURRENT * TIME / TIME[-1]])
def test_bad_running_copy_fails(tmp_path, reference):
    write(tmp_path, wave(ireference=reference, ienable=reference, iramp_fast=reference, iramp_slow=reference))
    assert run(tmp_path).returncode != 0


def test_missing_or_garbled_input_fails(tmp_path):
    assert run(tmp_path).returncode != 0
    columns = wave()
    del columns["ireference"]
    write(tmp_path, columns)
    assert run(tmp_path).returncode != 0
    (tmp_path / "startup_wave").write_text("time ienable\n0 1e-6\n1e-6 oops\n2e-6 5e-6\n")
    assert run(tmp_path).returncode != 0
