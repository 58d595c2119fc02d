#!/usr/bin/env python3
"""Checks that the flavour skew of a saturation run moved one device of each flavour by the amount asked for."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import skew  # noqa: E402


def main():
    log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        if not log.is_file():
            raise ValueError(f"{log} was not written")
        intended, lvt, svt = skew.read(log.read_text())
        error = skew.error_mv(intended, lvt, svt)
    except ValueError as failure:
        print(f"saturation: {failure}", file=sys.stderr)
        return 1
    print(f"skew_error_mv = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
