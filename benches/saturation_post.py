#!/usr/bin/env python3
"""Checks that the flavour skew of a saturation run moved one device of each flavour by the amount asked for."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import post, skew  # noqa: E402


def skew_error(folder):
    intended, lvt, svt = skew.read(post.run_log(folder))
    return {"skew_error_mv": skew.error_mv(intended, lvt, svt)}


def main():
    return post.main("saturation", skew_error)


if __name__ == "__main__":
    sys.exit(main())
