"""The frame of a bench's post script: figures from the run folder that signoff names, printed as 'name = value'."""

import os
import pathlib
import sys

from measure import ngspice


def run_log(folder):
    """The text of the run's ngspice log."""
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise ValueError(f"{log} was not written")
    return log.read_text()


def main(bench, figures):
    """Print figures(folder) for the folder in SIGNOFF_DIR; on a missing or unreadable record say why and return 1."""
    try:
        found = figures(pathlib.Path(os.environ["SIGNOFF_DIR"]))
    except (KeyError, ValueError, ngspice.SimulationError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0
