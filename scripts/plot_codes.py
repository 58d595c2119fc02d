#!/usr/bin/env python3
"""Plots -3 dB frequency against code from make model-sweep: the model as lines, the transistors as points."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow", "fast")
RANGES = (500, 1000)


def read(table):
    found = {}
    with open(table, newline="") as stream:
        for row in csv.reader(stream):
            if not row or not row[0] in CORNERS:
                continue
            corner, khz, code, model = row[0], int(row[1]), int(row[2]), float(row[3])
            transistors = float(row[5]) if row[5] else None
            found.setdefault((corner, khz), []).append((code, model, transistors))
    missing = [f"{corner} {khz} kHz" for corner in CORNERS for khz in RANGES if len(found.get((corner, khz), [])) != 32]
    if missing:
        raise SystemExit(f"{table} lacks the 32 codes of {', '.join(missing)}")
    return found


def main(table, picture):
    found = read(table)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        for khz, style in zip(RANGES, ("-", "--")):
            rows = sorted(found[corner, khz])
            codes = [row[0] for row in rows]
            axes.semilogy(codes, [row[1] / 1e3 for row in rows], style, color=colour,
                          label=f"{corner}" if khz == 500 else None)
            points = [(row[0], row[2] / 1e3) for row in rows if row[2] is not None]
            axes.semilogy([p[0] for p in points], [p[1] for p in points], ".", color=colour, markersize=3)
    for khz in RANGES:
        axes.axhline(khz, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("code")
    axes.set_ylabel("-3 dB frequency (kHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, title="lines: model, points: transistors", title_fontsize=7)
    axes.set_title("Cutoff against code, 500 kHz (solid) and 1 MHz (dashed) ranges", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_codes.py SWEEP_CSV PICTURE")
    sys.exit(main(*sys.argv[1:3]))
