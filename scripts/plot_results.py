#!/usr/bin/env python3
# ==============================================================================
# plot_results.py   Datasheet curves from the typical-corner runs
# ==============================================================================
"""Plots the datasheet curves.

Usage: plot_results.py gain AC_GAIN.txt OUTPUT.png
       plot_results.py noise NOISE_CURVE.txt OUTPUT.png
       plot_results.py wakeup FUNCTION_WAVE.txt OUTPUT.png
       plot_results.py swing HD3_SWING.csv OUTPUT.png
       plot_results.py track TRACK_SWEEP.csv OUTPUT.png
"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402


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
    axis.set_title("Gain at tt, extracted leaves (ac bench)")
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
    axis.set_title("Wake-up at tt, extracted leaves (function bench)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


def noise_curve(path, target):
    frequency, (noise,) = columns(path, 1)
    figure, axis = plot.subplots(figsize=(6, 3.6), dpi=100)
    axis.loglog(frequency, noise)
    axis.axvspan(100e3, 4e6, color="0.93")
    axis.axhline(7.0, color="0.5", linewidth=0.6, linestyle="--")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_yticks([4, 5, 6, 7, 8, 10, 15, 20])
    axis.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_ylabel("Input-referred noise (nV/rtHz)")
    axis.set_title("Noise at tt, 30 dB code, extracted leaves (noise bench)")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


def swing_curves(path, target):
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    codes = sorted({int(row["code"]) for row in rows}, reverse=True)
    places = [where for where in dict.fromkeys(row["where"] for row in rows) if " at " not in where]
    figure, axes = plot.subplots(1, len(codes), figsize=(9, 3.4), dpi=100, sharey=True)
    for axis, code in zip(axes, codes):
        for where in places:
            curve = [(float(row["output_vpp"]), float(row["hd3_dbc"])) for row in rows
                     if int(row["code"]) == code and row["where"] == where]
            axis.semilogx(*zip(*sorted(curve)), marker=".", label=where)
        axis.axhline(-55.0, color="0.5", linewidth=0.6, linestyle="--")
        axis.set_xticks([0.2, 0.3, 0.5, 0.7, 1.0])
        axis.xaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
        axis.xaxis.set_minor_formatter(ticker.NullFormatter())
        axis.set_title(f"{code} dB code", fontsize=10)
        axis.set_xlabel("Output swing (Vpp differential)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("HD3 at 1 MHz (dBc)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def track_curves(path, target):
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    figure, axis = plot.subplots(figsize=(5, 3.4), dpi=100)
    for corner in dict.fromkeys(row["corner"] for row in rows):
        curve = sorted((float(row["track_ns"]), float(row["hd3_dbc"])) for row in rows if row["corner"] == corner)
        axis.plot(*zip(*curve), marker=".", label=corner)
    axis.axhline(-55.0, color="0.5", linewidth=0.6, linestyle="--")
    axis.axvline(25.0, color="0.5", linewidth=0.6, linestyle=":")
    axis.set_xlabel("Track time (ns), hold phase 25 ns")
    axis.set_ylabel("HD3 of held values (dBc)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


PLOTS = {"gain": gain_curves, "noise": noise_curve, "wakeup": wake_up, "swing": swing_curves, "track": track_curves}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        raise SystemExit(__doc__)
    PLOTS[argv[1]](argv[2], argv[3])


if __name__ == "__main__":
    main(sys.argv)
