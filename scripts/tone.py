#!/usr/bin/env python3
# ==============================================================================
# tone.py   Tone amplitude, gain and distortion from ngspice wrdata
# ==============================================================================
"""Figures of a sine tone in transient results, fitted over whole periods.

Each window is fitted by least squares to a constant, a linear drift and the
first five harmonics, so a slowly settling offset does not leak into the tone.

  tone.py hd3   FILE --freq F --start T --periods N
  tone.py gain   FILE --freq F --start T --periods N
  tone.py settle FILE --freq F --window T N --steady FILE
  tone.py drop  FILE --freq F --pairs K [--groups G] --window T N [--window T N ...]
"""

import argparse
import math
import sys

HARMONICS = 5
POINTS_PER_PERIOD = 64


class MeasureError(Exception):
    pass


def read_wrdata(path, vectors):
    """Columns of a wrdata file: the time and one list for each vector."""
    try:
        with open(path) as source:
            lines = [line.split() for line in source if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise MeasureError(f"{path} holds no data")
    times, columns = [], [[] for _ in range(vectors)]
    for number, words in enumerate(lines, 1):
        if len(words) != 2 * vectors:
            raise MeasureError(f"{path} line {number}: {len(words)} fields, not {2 * vectors}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path} line {number}: not a finite number")
        if times and values[0] <= times[-1]:
            continue
        times.append(values[0])
        for index in range(vectors):
            columns[index].append(values[2 * index + 1])
    return times, columns


def resample(times, values, start, stop, count):
    """Linear interpolation onto count uniform points from start, before stop."""
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run, {times[0]:.4g} to {times[-1]:.4g} s")
    step = (stop - start) / count
    samples, index = [], 0
    for point in range(count):
        time = start + point * step
        while times[index + 1] < time:
            index += 1
        span = times[index + 1] - times[index]
        share = (time - times[index]) / span
        samples.append(values[index] + share * (values[index + 1] - values[index]))
    return samples


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for other in range(column, size + 1):
                rows[row][other] -= factor * rows[column][other]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][other] * result[other] for other in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def least_squares(times, values, freq, start, stop):
    """Harmonics 1 to HARMONICS, a constant and a linear drift fitted at the given times.

    Returns the amplitude of each harmonic and the constant."""
    basis = []
    middle, length = (start + stop) / 2, stop - start
    for time in times:
        row = [1.0, (time - middle) / length]
        for harmonic in range(1, HARMONICS + 1):
            angle = 2 * math.pi * harmonic * freq * (time - start)
            row += [math.cos(angle), math.sin(angle)]
        basis.append(row)
    size = len(basis[0])
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in zip(basis, values)) for i in range(size)]
    weights = solve(normal, right)
    amplitudes = [math.hypot(weights[2 * harmonic], weights[2 * harmonic + 1]) for harmonic in range(1, HARMONICS + 1)]
    return amplitudes, weights[0]


def fit(times, values, freq, start, periods):
    """Amplitudes of harmonics 1 to HARMONICS over whole periods, and the mean."""
    if freq <= 0 or periods < 1 or periods != int(periods):
        raise MeasureError("the window needs a positive frequency and a whole number of periods")
    count = int(periods) * POINTS_PER_PERIOD
    stop = start + periods / freq
    samples = resample(times, values, start, stop, count)
    step = (stop - start) / count
    return least_squares([start + point * step for point in range(count)], samples, freq, start, stop)


def amplitude(times, values, freq, start, periods):
    return fit(times, values, freq, start, periods)[0][0]


def decibels(ratio):
    if ratio <= 0:
        raise MeasureError("a tone amplitude is zero")
    return 20 * math.log10(ratio)


def hd3(times, values, freq, start, periods):
    amplitudes, _ = fit(times, values, freq, start, periods)
    return decibels(amplitudes[2] / amplitudes[0]) if amplitudes[2] > 0 else -300.0, 2 * amplitudes[0]


def gain(times, output, source, freq, start, periods):
    return decibels(amplitude(times, output, freq, start, periods) / amplitude(times, source, freq, start, periods))


def worst_drop(times, columns, freq, windows):
    """Largest fall of gain from the first pair (reference) to any other pair, over all windows."""
    if len(columns) < 4 or len(columns) % 2:
        raise MeasureError("drop needs a reference pair and at least one more pair of output and input")
    worst = None
    for start, periods in windows:
        reference = gain(times, columns[0], columns[1], freq, start, periods)
        for pair in range(2, len(columns), 2):
            fall = reference - gain(times, columns[pair], columns[pair + 1], freq, start, periods)
            worst = fall if worst is None or fall > worst else worst
    return worst


def read_steady(path, freq):
    """Steady-state gains of the tested and the reference output, one .ac point at freq."""
    points, (tested, reference) = read_wrdata(path, 2)
    if len(points) != 1 or abs(points[0] / freq - 1) > 1e-6:
        raise MeasureError(f"{path} must hold exactly one point, at {freq:g} Hz")
    if tested[0] <= 0 or reference[0] <= 0:
        raise MeasureError(f"{path}: a steady-state gain is not positive")
    return tested[0], reference[0]


def settling_error(times, tested, reference, freq, early, steady):
    """Distance in dB of the tested-to-reference amplitude ratio in the early window from their steady-state gain ratio.

    The reference is the same circuit already settled, so the start-up of the tone itself cancels,
    and so does a static gain difference between the two.
    """
    early_ratio = amplitude(times, tested, freq, *early) / amplitude(times, reference, freq, *early)
    return abs(decibels(early_ratio / (steady[0] / steady[1])))


def main(argv):
    parser = argparse.ArgumentParser(description="Tone figures from ngspice wrdata.")
    parser.add_argument("kind", choices=["hd3", "gain", "settle", "drop"])
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--start", type=float)
    parser.add_argument("--periods", type=int)
    parser.add_argument("--pairs", type=int, default=1)
    parser.add_argument("--groups", type=int, default=1)
    parser.add_argument("--window", type=float, nargs=2, action="append", default=[])
    parser.add_argument("--steady")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind in ("hd3", "gain") and (arguments.start is None or arguments.periods is None):
            raise MeasureError(f"{arguments.kind} needs --start and --periods")
        if arguments.kind == "hd3":
            times, (values,) = read_wrdata(arguments.file, 1)
            ratio, swing = hd3(times, values, arguments.freq, arguments.start, arguments.periods)
            print(f"hd3_dbc = {ratio:.3f}")
            print(f"output_vpp = {swing:.5f}")
        elif arguments.kind == "gain":
            times, (output, source) = read_wrdata(arguments.file, 2)
            print(f"gain_db = {gain(times, output, source, arguments.freq, arguments.start, arguments.periods):.4f}")
        elif arguments.kind == "settle":
            if len(arguments.window) != 1 or arguments.steady is None:
                raise MeasureError("settle needs one early window and the steady-state gains")
            steady = read_steady(arguments.steady, arguments.freq)
            times, (tested, reference) = read_wrdata(arguments.file, 2)
            start, periods = arguments.window[0]
            error = settling_error(times, tested, reference, arguments.freq, (start, int(periods)), steady)
            print(f"gain_error_db = {error:.4f}")
        else:
            if not arguments.window:
                raise MeasureError("drop needs at least one window")
            if arguments.groups < 1 or arguments.pairs % arguments.groups:
                raise MeasureError("the pairs do not split into equal groups")
            times, columns = read_wrdata(arguments.file, 2 * arguments.pairs)
            windows = [(start, int(periods)) for start, periods in arguments.window]
            width = 2 * arguments.pairs // arguments.groups
            drops = [worst_drop(times, columns[group * width:(group + 1) * width], arguments.freq, windows)
                     for group in range(arguments.groups)]
            for group, drop in enumerate(drops):
                print(f"group{group}_drop_db = {drop:.4f}")
            print(f"gain_drop_db = {max(drops):.4f}")
    except MeasureError as error:
        print(f"tone.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
