#!/usr/bin/env python3
"""Datasheet plots of the wake, THD and noise benches at the typical corner, from a signoff run folder."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import ngspice, spectrum  # noqa: E402

SIZE = (5, 3.2)
DPI = 100


def point(run_folder, bench, khz):
    folder = pathlib.Path(run_folder) / "spec" / bench / f"typical_bw_khz_{khz}"
    if not folder.is_dir():
        raise SystemExit(f"no {bench} run at typical, {khz} kHz, under {run_folder}")
    return folder


def code_of(folder):
    for line in (folder / "command.log").read_text().splitlines():
        if line.startswith("code = "):
            return int(float(line.split("=")[1]))
    raise SystemExit(f"{folder}/command.log names no trimmed code")


def finish(figure, axes, title, picture):
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def wake(run_folder, picture):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for khz in (500, 1000):
        folder = point(run_folder, "wake", khz)
        wave = ngspice.read_table(folder / "wake_wave")
        time_us = (wave["time"] - 1e-6) * 1e6
        axes.plot(time_us, wave["vout"] * 1e3, label=f"{khz} kHz range, code {code_of(folder)}")
        ready = time_us[np.argmax(wave["v(ready)"] > wave["v(ready)"].max() / 2)]
        axes.axvline(ready, color=axes.lines[-1].get_color(), linestyle=":", linewidth=1)
    axes.set_xlabel("time from en (us)")
    axes.set_ylabel("differential output (mV)")
    axes.set_xlim(-0.5, 12)
    axes.legend(fontsize=8)
    finish(figure, axes, "Wake with 100 mV held at the input, typical (dotted: ready)", picture)


def thd(run_folder, picture, tone_hz=100e3, periods=2, harmonics=7):
    folder = point(run_folder, "thd", 500)
    wave = ngspice.read_table(folder / "thd_wave.txt")
    amplitudes = [spectrum.tone(wave["time"], wave["vout"], tone_hz, periods, order)
                  for order in range(1, harmonics + 1)]
    levels = 20 * np.log10(np.array(amplitudes) / amplitudes[0])
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    orders = np.arange(1, harmonics + 1)
    axes.bar(orders * tone_hz / 1e3, levels + 140, bottom=-140, width=30)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(-140, 5)
    finish(figure, axes, f"Output harmonics, 100 kHz, 200 mVpp, typical, code {code_of(folder)}", picture)


def noise(run_folder, picture):
    folder = point(run_folder, "noise", 500)
    table = ngspice.read_table(folder / "noise_density.txt")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.loglog(table["frequency"], table["onoise_spectrum"] * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    finish(figure, axes, f"Differential output noise density, typical, code {code_of(folder)}", picture)


def main(run_folder, out_folder):
    out = pathlib.Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    wake(run_folder, out / "wake.png")
    thd(run_folder, out / "thd.png")
    noise(run_folder, out / "noise.png")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_datasheet.py RUN_FOLDER OUT_FOLDER")
    sys.exit(main(*sys.argv[1:3]))
