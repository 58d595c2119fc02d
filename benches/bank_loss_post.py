#!/usr/bin/env python3
"""Loss angle of the bank, 1 MHz with wide high and 2 MHz with wide low, and the larger of the two."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import admittance, ngspice, post  # noqa: E402

# table written by the deck, frequency judged there, and the figure's name part
CASES = (("bank_wide", 1e6, "wide"), ("bank_narrow", 2e6, "narrow"))


def figures(folder):
    found = {}
    for table_name, frequency, label in CASES:
        table = ngspice.read_table(folder / table_name)
        current, voltage = admittance.row_at(table, frequency)
        found[f"loss_{label}_deg"] = admittance.loss_deg(current, voltage)
        found[f"cap_{label}_pf"] = admittance.capacitance(current, voltage, frequency) * 1e12
    found["loss_deg"] = max(found[f"loss_{label}_deg"] for _, _, label in CASES)
    return found


def main():
    return post.main("bank_loss", figures)


if __name__ == "__main__":
    sys.exit(main())
