#!/usr/bin/env python3
"""Plots the trimmed responses that the trim bench left at the typical corner, and prints their cutoffs."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import ngspice, response  # noqa: E402


def main(run_folder, picture):
    # the nominal runs only: the mismatch samples of the same rows sit beside them as *_sample_N
    points = sorted(path.parent for path in pathlib.Path(run_folder).glob("spec/trim/typical*/codes.csv")
                    if "_sample_" not in path.parent.name)
    if not points:
        raise SystemExit(f"no trim run at typical under {run_folder}")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for point in points:
        rows = [line.split(",") for line in (point / "codes.csv").read_text().split()[1:]]
        cutoffs = {int(row[0]): float(row[1]) for row in rows}
        khz = 1000 if "1000" in point.name else 500
        code = response.nearest_code(cutoffs, khz * 1e3)
        table = ngspice.read_table(point / f"trim_{code:02d}.txt")
        f3db = response.f3db(table["frequency"], table["gain"])
        print(f"{khz} kHz range: code {code}, -3 dB at {f3db / 1e3:.1f} kHz")
        axes.semilogx(table["frequency"], table["gain"], label=f"{khz} kHz range, code {code}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-40, 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Lubiq LP response, typical, trimmed (lubiq_gm extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
