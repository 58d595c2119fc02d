#!/usr/bin/env python3
"""Start-up of every bias sink into 1% of the running copy's current, from en at half the supply."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import edges, ngspice, post, settle  # noqa: E402

SINKS = ("ib1", "ib2", "ib3", "ibd")
TOLERANCE = 0.01
ENABLE_LEVEL = 0.5
REFERENCE_WINDOW = 2e-6
REFERENCE_SPREAD = 1e-3
# The sinks carry about 5 uA at typical, so a running copy under 1 uA has not started.
MINIMUM_CURRENT = 1e-6
# A sink that never settles is given the time left after the edge, which must exceed the limit.
MINIMUM_WINDOW = 4e-6


def figures(wave):
    columns = {"time", "enable", "supply"} | {f"{kind}_{sink}" for kind in ("sink", "running") for sink in SINKS}
    missing = columns - set(wave)
    if missing:
        raise ValueError(f"the waveform lacks {', '.join(sorted(missing))}")
    time = wave["time"]
    supply = settle.steady_value(time, wave["supply"], REFERENCE_WINDOW, REFERENCE_SPREAD)
    start = edges.crossing(time, wave["enable"], ENABLE_LEVEL * supply, rising=True)
    if time[-1] - start < MINIMUM_WINDOW:
        raise ValueError(f"the run ends {(time[-1] - start) * 1e6:.3g} us after the enable edge")

    found = {}
    for sink in SINKS:
        expected = settle.steady_value(time, wave[f"running_{sink}"], REFERENCE_WINDOW, REFERENCE_SPREAD)
        if expected < MINIMUM_CURRENT:
            raise ValueError(f"the running copy sinks {expected * 1e6:.3g} uA on {sink}, not a reference current")
        found[f"running_{sink}_ua"] = expected * 1e6
        try:
            found[f"settle_{sink}_us"] = settle.settling_time(time, wave[f"sink_{sink}"], start, expected,
                                                              TOLERANCE) * 1e6
        except settle.NotSettled:
            # The time left after the edge is a lower bound, and it fails the row.
            found[f"settle_{sink}_us"] = (time[-1] - start) * 1e6
            print(f"bias_start: {sink} is still outside 1% of {expected * 1e6:.4g} uA at the end of the run",
                  file=sys.stderr)
    found["settle_us"] = max(found[f"settle_{sink}_us"] for sink in SINKS)
    return found


def main():
    return post.main("bias_start", lambda folder: figures(ngspice.read_table(folder / "bias_start_wave")))


if __name__ == "__main__":
    sys.exit(main())
