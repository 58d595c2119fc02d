
import numpy as np
import pytest

import post_runs

TIME = np.linspace(0, 13e-6, 13001)
SUPPLY = 1.8
CURRENT = 5e-6
SINKS = ("ib1", "ib2", "ib3", "ibd")
# en ramps from 1.0 to 1.2 us, so it crosses half the supply at 1.1 us
EDGE = 1.1e-6


def first_order(tau, final=CURRENT, start=EDGE):
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-np.clip(TIME - start, 0, None) / tau)))


def wave(taus=None, **changes):
    taus = taus or {}
    columns = {"time": TIME, "enable": SUPPLY * np.clip((TIME - 1e-6) / 0.2e-6, 0, 1),
               "supply": np.full_like(TIME, SUPPLY)}
    for sink in SINKS:
        columns[f"sink_{sink}"] = first_order(taus.get(sink, 0.2e-6))
        columns[f"running_{sink}"] = np.full_like(TIME, CURRENT)
    columns.update(changes)
    return columns


write, run = post_runs.wave_bench("bias_start_post.py", "bias_start_wave")
figures = post_runs.figures


def test_known_settling_from_half_supply(tmp_path):
    write(tmp_path, wave())
    found = post_runs.passed(run(tmp_path))
    # 1% of a first-order step takes ln(100) = 4.605 time constants
    assert found["settle_us"] == pytest.approx(0.921, rel=0.005)
    assert found["running_ibd_ua"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("slowest", ["ib1", "ibd"])
def test_every_sink_must_settle(tmp_path, slowest):
    write(tmp_path, wave({slowest: 0.4e-6}))
    found = figures(run(tmp_path).stdout)
    assert found["settle_us"] == pytest.approx(1.842, rel=0.005)
    assert found[f"settle_{slowest}_us"] == pytest.approx(1.842, rel=0.005)


def test_each_sink_against_its_own_running_current(tmp_path):
    # ibd settles to the running copy's ibd, which differs from the other sinks by 2%
    columns = wave(sink_ibd=first_order(0.2e-6, 1.02 * CURRENT), running_ibd=np.full_like(TIME, 1.02 * CURRENT))
    write(tmp_path, columns)
    assert figures(run(tmp_path).stdout)["settle_us"] == pytest.approx(0.921, rel=0.005)
    # settled 5% under the running copy: its own end would call it settled
    write(tmp_path, wave(sink_ib2=first_order(0.2e-6, 0.95 * CURRENT)))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_us"] == pytest.approx(11.9, rel=1e-3)


def test_reference_that_never_starts_never_settles(tmp_path):
    write(tmp_path, wave(sink_ib3=np.full_like(TIME, -2e-12)))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_ib3_us"] == pytest.approx(11.9, rel=1e-3)
    assert "still outside" in done.stderr


@pytest.mark.parametrize("running", [np.full_like(TIME, 2e-12), CURRENT * TIME / TIME[-1]])
def test_bad_running_copy_fails(tmp_path, running):
    write(tmp_path, wave(running_ib1=running))
    assert run(tmp_path).returncode != 0


def test_missing_edge_or_short_run_fails(tmp_path):
    write(tmp_path, wave(enable=np.zeros_like(TIME)))
    assert run(tmp_path).returncode != 0
    short = TIME <= 4.5e-6
    write(tmp_path, {name: values[short] for name, values in wave().items()})
    assert run(tmp_path).returncode != 0


def test_missing_or_garbled_input_fails(tmp_path):
    assert run(tmp_path).returncode != 0
    columns = wave()
    del columns["running_ibd"]
    write(tmp_path, columns)
    assert run(tmp_path).returncode != 0
    (tmp_path / "bias_start_wave").write_text("time enable\n0 0\n1e-6 oops\n2e-6 1.8\n")
    assert run(tmp_path).returncode != 0
