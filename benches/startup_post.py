#!/usr/bin/env python3
"""Settling of the reference current into 1% of the running copy's current, after enable and after each supply ramp."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import edges, ngspice, post, settle  # noqa: E402

TOLERANCE = 0.01
REFERENCE_WINDOW = 2e-6
REFERENCE_SPREAD = 1e-3
# The sinks are 5 uA-class at typical, so anything under 1 uA is a stuck reference.
MINIMUM_CURRENT = 1e-6
# A stuck case is given the time left after its edge, so that time must exceed the limit.
MINIMUM_WINDOW = 4e-6
# Enable counts from half swing, a supply ramp from the moment it is within 0.01% of its end.
ENABLE_LEVEL = 0.5
SUPPLY_LEVEL = 0.9999

CASES = [
    ("enable_settle_us", "ienable", "enable", ENABLE_LEVEL),
    ("ramp_settle_us", "iramp_fast", "supply_fast", SUPPLY_LEVEL),
    ("slow_ramp_settle_us", "iramp_slow", "supply_slow", SUPPLY_LEVEL),
]


def figures(wave):
    missing = {"time", "ireference"}.union(*({current, edge} for _, current, edge, _ in CASES)) - set(wave)
    if missing:
        raise ValueError(f"the waveform lacks {', '.join(sorted(missing))}")
    time = wave["time"]
    expected = settle.steady_value(time, wave["ireference"], REFERENCE_WINDOW, REFERENCE_SPREAD)
    if expected < MINIMUM_CURRENT:
        raise ValueError(f"the running copy carries {expected * 1e6:.3g} uA, not a reference current")
    found = {"ib_expected_ua": expected * 1e6}
    for name, current, edge, level in CASES:
        start = edges.crossing(time, wave[edge], level * wave[edge][-1], rising=True)
        if time[-1] - start < MINIMUM_WINDOW:
            raise ValueError(f"the run ends {(time[-1] - start) * 1e6:.3g} us after the {edge} edge")
        try:
            found[name] = settle.settling_time(time, wave[current], start, expected, TOLERANCE) * 1e6
        except settle.NotSettled:
            # The time left after the edge is a lower bound, and it fails the row.
            found[name] = (time[-1] - start) * 1e6
            print(f"startup: {current} is still outside 1% of {expected * 1e6:.4g} uA at the end of the run",
                  file=sys.stderr)
    found["settle_us"] = max(found[name] for name, _, _, _ in CASES)
    return found


def main():
    return post.main("startup", lambda folder: figures(ngspice.read_table(folder / "startup_wave")))


if __name__ == "__main__":
    sys.exit(main())
