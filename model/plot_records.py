#!/usr/bin/env python3
# ==============================================================================
# plot_records.py   Plots of the model's chirp records
# ==============================================================================
"""Usage: plot_records.py CHIRP.txt TRAIN.txt SPECTRUM.txt CORNER OUTPUT_FOLDER"""

import os
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

BEAT_HZ = 1.3333333e6


def wave(path):
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 12:
        raise SystemExit(f"{path}: expected 12 columns on every line")
    return data[:, 0], data[:, 1::2]


def one_period_average(time, values):
    count = max(1, int(round(1 / BEAT_HZ / (time[1] - time[0]))))
    return numpy.convolve(values, numpy.ones(count) / count, mode="same")


def chirp_plot(path, corner, target):
    time, data = wave(path)
    figure, axis = plot.subplots(figsize=(7, 3.6), dpi=100)
    axis.plot(time * 1e6, data[:, 0], linewidth=0.4, label="differential output")
    axis.plot(time * 1e6, one_period_average(time, data[:, 0]), linewidth=1.2, label="leakage part (1-period average)")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Output (V)")
    axis.set_title(f"50 us chirp, 1.33 MHz beat beside the 5 kHz leakage (model, {corner})")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def spectrum_plot(path, corner, target):
    freq, level = numpy.loadtxt(path, unpack=True)
    figure, axis = plot.subplots(figsize=(7, 3.6), dpi=100)
    axis.semilogx(freq[1:], 20 * numpy.log10(numpy.maximum(level[1:], 1e-12)), linewidth=0.6)
    axis.axvline(BEAT_HZ, color="0.6", linewidth=0.5)
    axis.set_xlim(20e3, 50e6)
    axis.set_ylim(-140, 0)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output amplitude (dBV)")
    axis.set_title(f"Output spectrum over the chirp, Blackman-Harris (model, {corner})")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


def train_plot(path, corner, target):
    time, data = wave(path)
    figure, (top, bottom) = plot.subplots(2, 1, figsize=(7, 4.8), dpi=100, sharex=True)
    top.plot(time * 1e6, data[:, 0], linewidth=0.3)
    top.set_ylabel("Differential output (V)")
    top.set_title(f"Chirp train with power-down between chirps (model, {corner})")
    top.grid(True, linewidth=0.3)
    bottom.plot(time * 1e6, data[:, 1], label="output common mode (V)")
    bottom.plot(time * 1e6, data[:, 4] * 1.0, linewidth=0.8, label="en")
    bottom.plot(time * 1e6, data[:, 5] * 1.2, linewidth=0.8, label="ready (x1.2)")
    bottom.set_xlabel("Time (us)")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    chirp, train, spectrum, corner, folder = argv
    os.makedirs(folder, exist_ok=True)
    chirp_plot(chirp, corner, os.path.join(folder, "records_chirp.png"))
    spectrum_plot(spectrum, corner, os.path.join(folder, "records_spectrum.png"))
    train_plot(train, corner, os.path.join(folder, "records_train.png"))


if __name__ == "__main__":
    main(sys.argv[1:])
