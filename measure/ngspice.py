"""Running ngspice in batch and reading what it writes."""

import os
import pathlib
import re
import subprocess

import numpy as np

FATAL = re.compile(r"(?im)^(?:error|.*\bfatal\b|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix|"
                   r".*could not find a valid modelname|.*unknown subckt|.*no such vector)")


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name, minutes=30):
    """Write the deck, run it, and return its log. Any error line or a non-zero exit raises."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice did not finish in {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = FATAL.search(log)
    if done.returncode or bad:
        reason = bad[0].strip() if bad else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: {reason} (see {folder / name}.log)")
    return log


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def measures(log):
    """The values that .meas, print and echo wrote as 'name = number'."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", log):
        found[name.lower()] = float(value)
    return found
