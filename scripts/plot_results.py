#!/usr/bin/env python3
# ==============================================================================
# plot_results.py   Datasheet curves from the typical-corner runs
# ==============================================================================
"""Plots the gain curves (ac bench) and the wake-up record (function bench).

Usage: plot_results.py AC_GAIN.txt FUNCTION_WAVE.txt OUTPUT_FOLDER
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402


def columns(path, vectors):
    rows = [[float(word) for word in line.split()] for line in open(path) if line.strip()]
    if not rows or any(len(row) != 2 * vectors for row in rows):
        raise SystemExit(f"{path}: expected {2 * vectors} columns on every line")
    return [row[0] for row in rows], [[row[2 * index + 1] for row in rows] for index in range(vectors)]


def gain_curves(path, target):
    frequency, gains = columns(path, 3)
    figure, axis = plot.subplots(figsize=(6, 3.6), dpi=100)
    for gain, label in zip(gains, ("30 dB code", "24 dB code", "18 dB code")):
        axis.semilogx(frequency, gain, label=label)
    axis.axvspan(100e3, 4e6, color="0.93")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain, pin to pin (dB)")
    axis.set_title("Gain at tt, extracted gm-R core (ac bench)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(target)


def wake_up(path, target):
    time, (output, _) = columns(path, 2)
    figure, axis = plot.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot([value * 1e6 for value in time], output, linewidth=0.6)
    for moment, label, height in ((0.5, "en", 0.9), (3.5, "ready", 0.9), (4.0, "tone", 0.75)):
        axis.axvline(moment, color="0.5", linewidth=0.5)
        axis.text(moment, height * max(output), " " + label, fontsize=8, va="top")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("outp - outn (V)")
    axis.set_title("Wake-up at tt, extracted gm-R core (function bench)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    gain_curves(argv[1], os.path.join(argv[3], "gain_tt.png"))
    wake_up(argv[2], os.path.join(argv[3], "wakeup_tt.png"))


if __name__ == "__main__":
    main(sys.argv)
