import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

TESTBENCH_LOG = """lubiq_model: design corner from tests/cases/lubiq_design.params
FAIL at 65451.0 ns: ready drops and hold rises before wide moves (bias_en=1 wide=0 hold=1 ready=0)
500 kHz passband: gain 0.99920 against 0.99920 at 100 kHz
summary: 48 checks, 3 failed
lubiq_model_tb.sv:469: $finish called at 150853000 (1ps)
"""

RESET_LOG = """UNKNOWN at 1.0 ns: sequencer.wide
UNKNOWN at 5311.0 ns: outn
summary: 8 outputs, 111 samples, 2 unknown
"""


def test_testbench_summary():
    assert logic.testbench_summary(TESTBENCH_LOG) == (48, 3)
    assert logic.testbench_summary("summary: 7 checks, 0 failed\n") == (7, 0)


def test_reset_summary():
    assert logic.reset_summary(RESET_LOG) == (8, 2)
    assert logic.reset_summary("summary: 8 outputs, 40 samples, 0 unknown\n") == (8, 0)


@pytest.mark.parametrize("log", [
    "",
    "FAIL at 51.0 ns: reset values\n",
    "summary: 48 checks, x failed\n",
    "summary: 48 checks, 3 failed, 2 skipped\n",
    "summary: 48 checks, 0 failed\nsummary: 48 checks, 0 failed\n",
    "summary: 0 checks, 0 failed\n",
    "summary: 3 checks, 5 failed\n",
    RESET_LOG,
])
def test_bad_testbench_summary_fails(log):
    with pytest.raises(logic.BenchError):
        logic.testbench_summary(log)


@pytest.mark.parametrize("log", [
    "",
    "UNKNOWN at 1.0 ns: outp\n",
    "summary: 8 outputs, 111 samples, ? unknown\n",
    "summary: 8 outputs, 0 samples, 0 unknown\n",
    "summary: 8 outputs, 111 samples, 9 unknown\n",
    TESTBENCH_LOG,
])
def test_bad_reset_summary_fails(log):
    with pytest.raises(logic.BenchError):
        logic.reset_summary(log)


def test_exit_after_summary_fails(tmp_path):
    command = [sys.executable, "-c", "print('summary: 48 checks, 0 failed'); raise SystemExit(1)"]
    with pytest.raises(logic.BenchError):
        logic.run(command, tmp_path, "dies")
    assert "summary" in (tmp_path / "dies.log").read_text()


def test_build_failure_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.simulate_testbench("rtl/tb/no_such_tb.sv", tmp_path, "icarus", [])
