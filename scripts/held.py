#!/usr/bin/env python3
# ==============================================================================
# held.py   Figures of the values held by the sampling ADC
# ==============================================================================
"""Tone, distortion, common mode and input step of the adc_load bench.

  held.py FILE --freq F --start T --length T

FILE is the bench's wrdata: held sides p and n, track clock, output common
mode, OTA differential input and macro differential input.
"""

import argparse
import bisect
import statistics
import sys

from tone import HARMONICS, MeasureError, decibels, least_squares, read_wrdata

VECTORS = 6

# the switch is taken as open once the falling clock is below this share of its swing
OPEN_LEVEL = 0.1
# a track phase shorter than this share of the median one was cut short
SHORT_TRACK = 0.9
STEP_BEFORE = 0.5e-9
STEP_AFTER = 5e-9


def crossings(times, values, level, rising):
    """Interpolated times at which values pass level, upward or downward."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def value_at(times, values, time):
    if time < times[0] or time > times[-1]:
        raise MeasureError(f"{time:.6g} s lies outside the run, {times[0]:.6g} to {times[-1]:.6g} s")
    index = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
    span = times[index] - times[index - 1]
    share = (time - times[index - 1]) / span
    return values[index - 1] + share * (values[index] - values[index - 1])


def track_phases(times, clock, start, stop):
    """Start and end of every track phase that ends in the window, checked whole and unbroken."""
    low, high = min(clock), max(clock)
    if high - low <= 0:
        raise MeasureError("the track clock has no edges")
    starts = crossings(times, clock, low + 0.5 * (high - low), True)
    ends = crossings(times, clock, low + OPEN_LEVEL * (high - low), False)
    if not starts or not ends:
        raise MeasureError("the track clock has no edges")

    phases = []
    for end in ends:
        before = [time for time in starts if time < end]
        if before and (not phases or before[-1] > phases[-1][1]):
            phases.append((before[-1], end))
    if len(phases) < 2:
        raise MeasureError("the track clock has fewer than two whole track phases")

    nominal = statistics.median(end - begin for begin, end in phases)
    period = statistics.median(later[1] - earlier[1] for earlier, later in zip(phases, phases[1:]))
    if times[-1] < stop:
        raise MeasureError(f"the run ends at {times[-1]:.6g} s, before the window does at {stop:.6g} s")
    inside = [phase for phase in ends if start <= phase < stop]
    whole = [phase for phase in phases if start <= phase[1] < stop]
    if len(whole) != len(inside):
        raise MeasureError("a track phase in the window has no start")
    for begin, end in whole:
        if end - begin < SHORT_TRACK * nominal:
            raise MeasureError(f"the track phase ending at {end:.6g} s lasts {end - begin:.4g} s, against {nominal:.4g} s")

    edges = [start] + [end for _, end in whole] + [stop]
    if any(later - earlier > 1.5 * period for earlier, later in zip(edges, edges[1:])):
        raise MeasureError("the window is not sampled in every clock period")
    return whole


def fit(sample_times, values, freq, start, stop):
    """Amplitudes of harmonics 1 to HARMONICS by least squares at the sample times."""
    unknowns = 2 + 2 * HARMONICS
    if len(sample_times) < 2 * unknowns:
        raise MeasureError(f"the window holds {len(sample_times)} samples, fewer than {2 * unknowns}")
    return least_squares(sample_times, values, freq, start, stop)[0]


def largest_step(times, values, track_starts):
    """Largest distance of values from their level just before a track start, over the few ns after it."""
    largest = None
    for begin in track_starts:
        first, last = begin - STEP_BEFORE, begin + STEP_AFTER
        base = value_at(times, values, first)
        span = [value for time, value in zip(times, values) if first <= time <= last]
        span.append(value_at(times, values, last))
        step = max(abs(value - base) for value in span)
        largest = step if largest is None or step > largest else largest
    if largest is None:
        raise MeasureError("no track starts in the window")
    return largest


def measure(times, columns, freq, start, length):
    holdp, holdn, clock, output_cm, ota_input, source = columns
    if freq <= 0 or length * freq < 3:
        raise MeasureError("the window must hold at least three periods of the tone")
    stop = start + length
    phases = track_phases(times, clock, start, stop)
    sample_times = [end for _, end in phases]

    held = [value_at(times, holdp, time) - value_at(times, holdn, time) for time in sample_times]
    held_amplitudes = fit(sample_times, held, freq, start, stop)
    source_amplitude = fit(sample_times, [value_at(times, source, time) for time in sample_times], freq, start, stop)[0]
    if held_amplitudes[0] <= 0 or source_amplitude <= 0:
        raise MeasureError("a tone amplitude is zero")

    window = [value for time, value in zip(times, output_cm) if start <= time <= stop]
    return {
        "hd3_dbc": decibels(held_amplitudes[2] / held_amplitudes[0]) if held_amplitudes[2] > 0 else -300.0,
        "gain_db": decibels(held_amplitudes[0] / source_amplitude),
        "cm_excursion_mv": (max(window) - min(window)) * 1e3,
        "input_step_mv": largest_step(times, ota_input, [begin for begin, _ in phases]) * 1e3,
        "held_vpp": 2 * held_amplitudes[0],
        "held_samples": len(sample_times),
    }


def main(argv):
    parser = argparse.ArgumentParser(description="Held-value figures from the adc_load bench.")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--length", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        times, columns = read_wrdata(arguments.file, VECTORS)
        figures = measure(times, columns, arguments.freq, arguments.start, arguments.length)
    except MeasureError as error:
        print(f"held.py: {error}", file=sys.stderr)
        return 1
    print(f"hd3_dbc = {figures['hd3_dbc']:.3f}")
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"cm_excursion_mv = {figures['cm_excursion_mv']:.3f}")
    print(f"input_step_mv = {figures['input_step_mv']:.3f}")
    print(f"held_vpp = {figures['held_vpp']:.5f}")
    print(f"held_samples = {figures['held_samples']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
