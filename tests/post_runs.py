"""Running a bench's post script on a folder that a test writes, as signoff would."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]


def write_table(path, columns):
    """A wrdata file with vector names, as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n"
    pathlib.Path(path).write_text(text)


def run(script, folder, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def wave_bench(script, table):
    """write(folder, columns) and run(folder) for a post script that reads one wrdata table."""
    def write(folder, columns):
        write_table(pathlib.Path(folder) / table, columns)

    return write, lambda folder: run(script, folder)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def passed(done):
    """The figures of a post script's run, which must have exited 0."""
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)
