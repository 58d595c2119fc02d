"""Sequencer inside the model: the self-checking testbench in Icarus and Verilator, and the reset test in Icarus."""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import simulate  # noqa: E402

PARAMS = "tests/cases/lubiq_design.params"
MINUTES = 10

TEST_SUMMARY = re.compile(r"(?m)^summary: (\d+) checks, (\d+) failed$")
RESET_SUMMARY = re.compile(r"(?m)^summary: (\d+) outputs, (\d+) samples, (\d+) unknown$")


class BenchError(RuntimeError):
    pass


def run(command, folder, name):
    """Run one step in the folder and return its log. A non-zero exit or a time-out raises."""
    try:
        return simulate.call(command, folder, f"{name}.log", MINUTES)
    except simulate.ModelError as error:
        raise BenchError(f"{name}: {error}") from error


def only_match(pattern, log, name):
    found = pattern.findall(log)
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} summary lines instead of one")
    return [int(number) for number in found[0]]


def testbench_summary(log, name="testbench"):
    """Checks and failed checks from the testbench's summary line."""
    checks, failed = only_match(TEST_SUMMARY, log, name)
    if checks == 0 or failed > checks:
        raise BenchError(f"{name}: {failed} failed of {checks} checks")
    return checks, failed


def reset_summary(log, name="reset test"):
    """Outputs and unknown outputs from the reset test's summary line."""
    outputs, samples, unknown = only_match(RESET_SUMMARY, log, name)
    if outputs == 0 or samples == 0 or unknown > outputs:
        raise BenchError(f"{name}: {unknown} unknown of {outputs} outputs over {samples} samples")
    return outputs, unknown


def simulate_testbench(testbench, folder, simulator, plusargs):
    """Build the model with one testbench afresh in folder, run it and return its log."""
    try:
        command = simulate.build(folder, simulator, ROOT / testbench)
    except simulate.ModelError as error:
        raise BenchError(f"{simulator} build of {testbench}: {error}") from error
    return run([*command, *plusargs], folder.resolve(), "run")


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SystemExit("the bench needs SIGNOFF_DIR")
    plusargs = [f"+lubiq_params={ROOT / PARAMS}"]

    try:
        checks_icarus, failed_icarus = testbench_summary(
            simulate_testbench("rtl/tb/lubiq_model_tb.sv", folder / "icarus", "icarus", plusargs), "Icarus testbench")
        checks_verilator, failed_verilator = testbench_summary(
            simulate_testbench("rtl/tb/lubiq_model_tb.sv", folder / "verilator", "verilator", plusargs),
            "Verilator testbench")
        outputs, unknown = reset_summary(
            simulate_testbench("rtl/tb/lubiq_reset_tb.sv", folder / "reset", "icarus", plusargs))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"checks_icarus = {checks_icarus}")
    print(f"checks_verilator = {checks_verilator}")
    print(f"failures_icarus = {failed_icarus}")
    print(f"failures_verilator = {failed_verilator}")
    print(f"failures = {failed_icarus + failed_verilator}")
    print(f"reset_outputs = {outputs}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
