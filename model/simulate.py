"""Building lubiq_model with a testbench under Verilator or Icarus, and running it in its tone testbench."""

import dataclasses
import pathlib
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "rtl" / "lubiq_seq.sv", ROOT / "rtl" / "lubiq_model.sv"]
TESTBENCHES = ROOT / "rtl" / "tb"
TONE_TESTBENCH = TESTBENCHES / "lubiq_model_ac_tb.sv"

REFERENCE_HZ = 10e3
SAMPLE_NS = 10
SETTLE_US = 20


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass
class Plan:
    """Tones of one record: frequencies, peak amplitudes and phases, and the window that all of them fit."""
    frequencies: np.ndarray
    amplitudes: np.ndarray
    phases: np.ndarray
    window: float


def multitone(frequencies, window, amplitude):
    """Tones of equal amplitude with Schroeder phases, which keep the sum's peak low."""
    frequencies = np.asarray(frequencies, float)
    index = np.arange(len(frequencies))
    phases = np.mod(-np.pi * index * (index + 1) / len(frequencies), 2 * np.pi)
    return Plan(frequencies, np.full(len(frequencies), amplitude), phases, window)


def on_grid(frequencies, window):
    """Frequencies rounded to whole periods of the window, without repeats, in rising order."""
    return np.unique(np.round(np.asarray(frequencies, float) * window)) / window


def tone_plan(centre_hz, window=1e-3, amplitude=0.2e-3):
    """The reference tone, then tones 1% apart within 10% of centre_hz and 5% apart out to half and twice it.

    The tones are 0.2 mV each, so the cubic term stays more than 80 dB down.
    """
    near = centre_hz * 1.01 ** np.arange(-10, 11)
    far = centre_hz * np.concatenate([0.9 / 1.05 ** np.arange(13, 0, -1), 1.1 * 1.05 ** np.arange(1, 13)])
    return multitone([REFERENCE_HZ, *on_grid(np.concatenate([near, far]), window)], window, amplitude)


def stimulus_text(plan, segments, range_1m, sample_ns=SAMPLE_NS):
    lines = [f"range_1m {int(range_1m)}", f"sample_ns {sample_ns:g}"]
    lines += [f"tone {f:.9g} {a:.9g} {p:.9g}" for f, a, p in zip(plan.frequencies, plan.amplitudes, plan.phases)]
    lines += [f"segment {code} {settle:g} {record:g}" for code, settle, record in segments]
    return "\n".join(lines) + "\n"


def call(command, folder, log_name, minutes):
    """Run one step in folder and keep its log there. A non-zero exit, a time-out or a fatal message raises."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{command[0]} did not finish in {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    if done.returncode or "fatal" in log.lower():
        raise ModelError(f"{command[0]} failed (see {folder / log_name})")
    return log


def build(folder, simulator="verilator", testbench=TONE_TESTBENCH):
    """Compile the model and a testbench into folder, and return the command that runs them."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    testbench = pathlib.Path(testbench)
    top = testbench.stem
    sources = [str(path) for path in (*MODEL_SOURCES, testbench)]
    if simulator == "verilator":
        # lubiq_seq has no timescale of its own, and Verilator stops on a mix
        work = folder / "verilated"
        call(["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ns/1ps",
              "--top-module", top, "--Mdir", str(work), f"+incdir+{TESTBENCHES}", *sources],
             folder, "verilator.log", 10)
        return [str(work / f"V{top}")]
    if simulator == "icarus":
        image = folder / f"{top}.vvp"
        call(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(TESTBENCHES), "-o", str(image), *sources],
             folder, "iverilog.log", 5)
        return ["vvp", "-n", str(image)]
    raise ValueError(f"unknown simulator {simulator}")


def read_record(path):
    """Columns of a testbench record: code, time in s, and the differential input and output."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from error
    if data.shape[0] < 8 or data.shape[1] != 4:
        raise ModelError(f"{path} holds no record")
    return {"code": data[:, 0].astype(int), "time": data[:, 1] * 1e-9, "vin": data[:, 2], "vout": data[:, 3]}


def run(folder, params, plan, codes, range_1m, simulator="verilator", command=None, name="model", minutes=20,
        sample_ns=SAMPLE_NS):
    """Record the model at each code in turn, settled first, over the plan's window.

    A single code gives the record itself; a list gives one record a code.
    """
    folder = pathlib.Path(folder).resolve()
    command = command or build(folder, simulator)
    many = isinstance(codes, (list, tuple, range))
    segments = [(code, SETTLE_US, plan.window * 1e6) for code in (codes if many else [codes])]
    (folder / f"{name}.stimulus").write_text(stimulus_text(plan, segments, range_1m, sample_ns))
    call([*command, f"+lubiq_params={params}", f"+stimulus={name}.stimulus", f"+record={name}.record"],
          folder, f"{name}.log", minutes)
    record = read_record(folder / f"{name}.record")
    split = {}
    for code, _, _ in segments:
        rows = record["code"] == code
        split[code] = {key: value[rows] for key, value in record.items()}
        if not np.any(rows):
            raise ModelError(f"{name}.record holds nothing at code {code}")
    return split if many else split[segments[0][0]]
