#!/usr/bin/env python3
# ==============================================================================
# records.py   Figures of the model's long chirp records
# ==============================================================================
"""Reads the chirp and train waveforms of records_tb.sv and writes the record.

The chirp runs with the leakage, without it, and with the noise off.

Each waveform holds six vectors as time and value pairs: the differential
output, the output common mode, the beat and leakage inputs (differential),
en and ready.
"""

import argparse
import cmath
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import tone  # noqa: E402
from tone import MeasureError  # noqa: E402
from fit_params import highpass_gain, lowpass_gain  # noqa: E402

VECTORS = 6
OUTPUT, COMMON, BEAT, LEAKAGE, ENABLE, READY = range(VECTORS)
CM_BAND = 10e-3
SPECTRUM_POINTS = 16384
SPUR_LOW, SPUR_HIGH = 300e3, 20e6
MAIN_LOBE_BINS = 5
CODES = (30, 24, 18)
BENCH_FREQ = 1e6
FULL_SCALE = 0.5


def read_wave(path):
    return tone.read_wrdata(path, VECTORS)


# ------------------------------------------------------------------------------
# Chirps and wake-up
# ------------------------------------------------------------------------------

def edges(times, values, rising):
    """Times where a 0/1 column changes, rising or falling."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] > 0.5, values[index] > 0.5
        if after != before and after == rising:
            found.append(times[index])
    return found


def chirp_spans(times, enable, ready):
    """(en rise, ready rise, en fall) of every chirp."""
    rises, falls, readies = edges(times, enable, True), edges(times, enable, False), edges(times, ready, True)
    if not rises:
        raise MeasureError("en never rises")
    spans = []
    for rise in rises:
        fall = next((time for time in falls if time > rise), times[-1])
        ready = next((time for time in readies if rise < time <= fall), None)
        if ready is None:
            raise MeasureError(f"no ready after en at {rise * 1e6:.3f} us")
        spans.append((rise, ready, fall))
    return spans


def settle_time(times, values, start, stop, band):
    """Time from start to the last exit from band about the value at stop."""
    window = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(window) < 2:
        raise MeasureError("the settling window holds no samples")
    final = window[-1][1]
    last = start
    for time, value in window:
        if abs(value - final) > band:
            last = time
    return last - start


def worst_drop(reference, tested):
    """Largest fall from each reference gain to the tested gain of the same window."""
    if not reference or len(reference) != len(tested):
        raise MeasureError("the gain lists differ in length or are empty")
    return max(first - second for first, second in zip(reference, tested))


def window_gains(times, output, source, freq, start, stop, periods):
    """Tone gain over consecutive windows of whole periods from start to stop."""
    gains, width = [], periods / freq
    while start + width <= stop:
        gains.append(tone.gain(times, output, source, freq, start, periods))
        start += width
    if not gains:
        raise MeasureError("no whole window fits the chirp")
    return gains


def moving_average(values, count):
    if count < 1 or count > len(values):
        raise MeasureError("the average is longer than the record")
    total, averaged = sum(values[:count]), []
    for index in range(count, len(values) + 1):
        averaged.append(total / count)
        if index < len(values):
            total += values[index] - values[index - count]
    return averaged


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def fft(values):
    size = len(values)
    if size & (size - 1) or size == 0:
        raise MeasureError("the transform needs a power of two")
    data = [complex(value) for value in values]
    bits = size.bit_length() - 1
    for index in range(size):
        other = int(format(index, f"0{bits}b")[::-1], 2) if bits else 0
        if other > index:
            data[index], data[other] = data[other], data[index]
    span = 2
    while span <= size:
        turn = cmath.exp(-2j * math.pi / span)
        for first in range(0, size, span):
            factor = 1.0
            for offset in range(span // 2):
                upper = data[first + offset]
                lower = data[first + offset + span // 2] * factor
                data[first + offset] = upper + lower
                data[first + offset + span // 2] = upper - lower
                factor *= turn
        span *= 2
    return data


def spectrum(times, values, start, stop, count=SPECTRUM_POINTS):
    """Frequencies and amplitudes (a sine of amplitude A reads A) under a Blackman-Harris window."""
    samples = tone.resample(times, values, start, stop, count)
    mean = sum(samples) / count
    weights = [0.35875 - 0.48829 * math.cos(2 * math.pi * n / count) + 0.14128 * math.cos(4 * math.pi * n / count)
               - 0.01168 * math.cos(6 * math.pi * n / count) for n in range(count)]
    scale = 2 / sum(weights)
    bins = fft([(sample - mean) * weight for sample, weight in zip(samples, weights)])
    step = count / (stop - start)
    return [index * step / count for index in range(count // 2)], [abs(bins[index]) * scale for index in range(count // 2)]


def largest_spur(freqs, amplitudes, beat, low=SPUR_LOW, high=SPUR_HIGH, guard=MAIN_LOBE_BINS):
    """Frequency and level in dBc of the largest bin in low..high outside the beat's main lobe."""
    if len(freqs) < 2:
        raise MeasureError("the spectrum is empty")
    resolution = freqs[1] - freqs[0]
    carrier = max((amplitude for freq, amplitude in zip(freqs, amplitudes) if abs(freq - beat) <= guard * resolution),
                  default=0.0)
    if carrier <= 0:
        raise MeasureError("no beat in the spectrum")
    candidates = [(amplitude, freq) for freq, amplitude in zip(freqs, amplitudes)
                  if low <= freq <= high and abs(freq - beat) > guard * resolution]
    if not candidates:
        raise MeasureError("no bins outside the beat")
    amplitude, freq = max(candidates)
    return freq, tone.decibels(amplitude / carrier)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def chirp_figures(chirp, clean, quiet, beat, periods):
    times, columns = chirp
    quiet_times, quiet_columns = quiet
    clean_times, clean_columns = clean
    (rise, ready, fall), = chirp_spans(times, columns[ENABLE], columns[READY])
    width = periods / beat
    late = fall - width - 0.1e-6
    gain = tone.gain(times, columns[OUTPUT], columns[BEAT], beat, late, periods)
    amplitudes, _ = tone.fit(times, columns[OUTPUT], beat, late, periods)
    quiet_amplitudes, _ = tone.fit(quiet_times, quiet_columns[OUTPUT], beat, late, periods)
    with_leakage = window_gains(times, columns[OUTPUT], columns[BEAT], beat, ready + 1e-6, fall, 8)
    without = window_gains(clean_times, clean_columns[OUTPUT], clean_columns[BEAT], beat, ready + 1e-6, fall, 8)

    # leakage at the output: the output averaged over one beat period
    step = times[1] - times[0]
    span = [index for index, time in enumerate(times) if ready <= time < fall]
    count = max(1, round(1 / beat / step))
    leakage_out = moving_average([columns[OUTPUT][index] for index in span], count)
    leakage_in = max(abs(columns[LEAKAGE][index]) for index in span)
    passband = 10 ** (gain / 20)

    freqs, levels = spectrum(times, columns[OUTPUT], ready, fall)
    floor_freq, floor_dbc = largest_spur(freqs, levels, beat)
    quiet_freqs, quiet_levels = spectrum(quiet_times, quiet_columns[OUTPUT], ready, fall)
    spur_freq, spur_dbc = largest_spur(quiet_freqs, quiet_levels, beat)
    return {
        "chirp_us": (fall - ready) * 1e6,
        "ready_us": (ready - rise) * 1e6,
        "beat_gain_db": gain,
        "beat_output_vpp": 2 * amplitudes[0],
        "hd2_dbc": tone.decibels(quiet_amplitudes[1] / quiet_amplitudes[0]),
        "hd3_dbc": tone.decibels(quiet_amplitudes[2] / quiet_amplitudes[0]),
        "gain_drop_db": worst_drop(without, with_leakage),
        "windows": len(without),
        "leakage_in_vpp": 2 * leakage_in,
        "leakage_out_peak_mv": max(abs(value) for value in leakage_out) * 1e3,
        "leakage_out_end_mv": abs(leakage_out[-1]) * 1e3,
        "leakage_start_suppression_db": tone.decibels(passband * leakage_in / max(abs(value) for value in leakage_out)),
        "spur_mhz": spur_freq / 1e6,
        "spur_dbc": spur_dbc,
        "noise_bin_mhz": floor_freq / 1e6,
        "noise_bin_dbc": floor_dbc,
        "spectrum": (freqs, levels),
    }


def train_figures(train, beat):
    times, columns = train
    rows = []
    for rise, ready, fall in chirp_spans(times, columns[ENABLE], columns[READY]):
        early = tone.gain(times, columns[OUTPUT], columns[BEAT], beat, ready + 0.5 / beat, 2)
        late = tone.gain(times, columns[OUTPUT], columns[BEAT], beat, fall - 8.1 / beat, 8)
        rows.append({
            "en_us": rise * 1e6,
            "ready_us": (ready - rise) * 1e6,
            "cm_settle_us": settle_time(times, columns[COMMON], rise, ready, CM_BAND) * 1e6,
            "early_gain_db": early,
            "gain_error_db": early - late,
        })
    return rows


def predicted_hd3(cubic, amplitude=FULL_SCALE):
    """HD3 in dBc of y = u + cubic u^3 at an output amplitude, |cubic| A^2 / 4."""
    if cubic == 0:
        raise MeasureError("a cubic term of zero predicts no HD3")
    return tone.decibels(abs(cubic) * amplitude ** 2 / 4)


def chain_gain_db(params, code, freq=BENCH_FREQ):
    """Gain of the model's chain at freq for a code, from its parameters."""
    highpass = highpass_gain(freq, params["coupling_tau_run"])
    lowpass = params["filter_gain"] * lowpass_gain(freq, params["filter_f0"], params["filter_q"])
    return tone.decibels(params["coupling_gain"] * highpass * params[f"gmr_gain_{code}"] * lowpass)


def code_terms(params):
    """Gain, cubic term, input noise and predicted HD3 of each code."""
    rows = []
    for code in CODES:
        names = [f"gmr_gain_{code}", f"cubic_{code}", f"input_noise_{code}"]
        missing = [name for name in names if name not in params]
        if missing:
            raise MeasureError(f"the parameters hold no {', '.join(missing)}")
        rows.append({
            "code": code,
            "gmr_gain": params[f"gmr_gain_{code}"],
            "gain_db": chain_gain_db(params, code),
            "cubic": params[f"cubic_{code}"],
            "noise_nv": params[f"input_noise_{code}"] * 1e9,
            "hd3_dbc": predicted_hd3(params[f"cubic_{code}"]),
        })
    return rows


def read_params(path):
    values = {}
    try:
        with open(path) as source:
            for line in source:
                text = line.split("#")[0].strip()
                if text:
                    name, value = text.split("=")
                    values[name.strip()] = float(value)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    return values


def write_record(path, figures, train, params, notes, terms):
    chirp_table = [
        ("Beat gain, last 20 periods", f"{figures['beat_gain_db']:.3f} dB"),
        ("Beat at the output", f"{figures['beat_output_vpp'] * 1e3:.1f} mVpp"),
        ("HD2 and HD3 of the beat, noise off", f"{figures['hd2_dbc']:.1f} and {figures['hd3_dbc']:.1f} dBc"),
        ("Largest spur, 0.3 to 20 MHz, noise off", f"{figures['spur_dbc']:.1f} dBc at {figures['spur_mhz']:.3f} MHz"),
        ("Largest bin, 0.3 to 20 MHz, with noise", f"{figures['noise_bin_dbc']:.1f} dBc at {figures['noise_bin_mhz']:.3f} MHz"),
        ("Gain drop under the leakage, worst of "
         f"{figures['windows']} 8-period windows", f"{figures['gain_drop_db']:.3f} dB"),
        ("Leakage at the output, peak", f"{figures['leakage_out_peak_mv']:.1f} mV"),
        ("Leakage at the output, end of the chirp", f"{figures['leakage_out_end_mv']:.1f} mV"),
        ("Leakage peak below the passband gain", f"{figures['leakage_start_suppression_db']:.2f} dB"),
    ]
    lines = [
        "<!-- Generated by model/records.py from `make records`. Do not edit. -->",
        "",
        "# Chirp records of the model",
        "",
        "These records come from the real-number model (model/bosbeatamp_model.sv) in Icarus, woken by the sequencer RTL,",
        f"with its parameters from the block simulations at the {notes['corner']} corner. They are model figures, not transistor",
        "figures. The model's noise is white input noise at the .noise density of bba_core at 1 MHz (seed 1), an estimate,",
        "because ngspice devices are silent in transient.",
        "",
        "## 1. Runs",
        "",
        f"The record was made by `{notes['command']}`. The parameters came from `{notes['params_command']}`.",
        f"The gain code is 30 dB. A {notes['beat_vpp'] * 1e3:g} mVpp differential beat at {notes['beat_hz'] / 1e6:.4f} MHz "
        "(a 10 m target under a 1 GHz chirp of 50 us, f = 2BR/(cT))",
        f"and a {figures['leakage_in_vpp'] * 1e3:.0f} mVpp differential leakage tone at {notes['leakage_hz'] / 1e3:g} kHz, "
        "started at its peak, are applied from ready for 50 us.",
        "A second run without the leakage gives the reference for the gain drop, and a third with every input noise",
        "density set to zero gives the harmonics and spurs.",
        "The spectra are taken over the 50 us from ready with a Blackman-Harris window (20 kHz bins). A spur lies",
        f"outside {MAIN_LOBE_BINS} bins either side of the beat and above 0.3 MHz, where the skirt of the decaying leakage",
        "step has fallen below -95 dBc.",
        f"The train holds {len(train)} chirps of {notes['train_chirp_us']:g} us with {notes['gap_us']:g} us of power-down "
        "(en low, clock running) between them, each with the beat and the leakage from ready.",
        "",
        "## 2. Single chirp",
        "",
        "The table below gives the figures of the 50 us chirp.",
        "",
        "| Figure | Value |",
        "|---|---|",
    ]
    lines += [f"| {name} | {value} |" for name, value in chirp_table]
    lines += [
        "",
        "The leakage starts at its peak, so the coupling network sees a step and passes it at nearly the passband gain.",
        f"The step then decays with the coupling time constant ({params['coupling_tau_run'] * 1e6:.2f} us in this parameter set).",
        "The model holds no even-order term of its own. Its second harmonic comes from the cubic term acting on the",
        "leakage that stands at the output, so it follows the leakage and changes sign with it over the chirp.",
        "",
        "![Chirp output](plots/records_chirp.png)",
        "",
        "![Output spectrum of the chirp](plots/records_spectrum.png)",
        "",
        "## 3. Chirp train",
        "",
        "The table below gives the wake-up of each chirp of the train. The early gain is the beat gain over 2 periods from",
        "half a period after ready, and its error is taken against the last 8 periods of the same chirp.",
        "",
        "| Chirp | en at, us | ready after en, us | Output common mode within 10 mV, us after en | Early gain, dB | Early gain error, dB |",
        "|---|---|---|---|---|---|",
    ]
    for number, row in enumerate(train, 1):
        lines.append(f"| {number} | {row['en_us']:.3f} | {row['ready_us']:.3f} | {row['cm_settle_us']:.3f} | "
                     f"{row['early_gain_db']:.3f} | {row['gain_error_db']:+.3f} |")
    lines += [
        "",
        "![Chirp train](plots/records_train.png)",
        "",
        "## 4. Model terms of each gain code",
        "",
        "The model takes a gain, a cubic term and an input noise for each gain code from the block simulations of",
        f"model/model_params.sh, here those of `{notes['params_command']}` at the {notes['corner']} corner. The cubic term",
        "of each code is fitted to the static transfer of bba_gmr loaded by the filter at that code."
        + (f" The block simulations held {notes['netlists']}." if notes.get("netlists") else ""),
        "The table below gives the terms, the 1 MHz gain of the chain that the parameters give, and the HD3 that the",
        f"cubic term predicts at 1 MHz and {2 * FULL_SCALE:.1f} Vpp differential output (|cubic| A^2/4 with A = {FULL_SCALE:g} V).",
        "",
        "| Code | gm-R gain | Gain at 1 MHz, dB | Cubic term, 1/V^2 | Input noise, nV/rtHz | Predicted HD3, dBc |",
        "|---|---:|---:|---:|---:|---:|",
    ]
    for row in terms:
        lines.append(f"| {row['code']} dB | {row['gmr_gain']:.3f} | {row['gain_db']:.2f} | {row['cubic']:.5f} | "
                     f"{row['noise_nv']:.2f} | {row['hd3_dbc']:.1f} |")
    lines.append("")
    with open(path, "w") as out:
        out.write("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(description="figures of the model's chirp records")
    parser.add_argument("--chirp", required=True)
    parser.add_argument("--clean", required=True)
    parser.add_argument("--quiet", required=True)
    parser.add_argument("--train", required=True)
    parser.add_argument("--params", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--spectrum", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--params-command", required=True)
    parser.add_argument("--beat-hz", type=float, required=True)
    parser.add_argument("--beat-vpp", type=float, required=True)
    parser.add_argument("--leakage-hz", type=float, required=True)
    parser.add_argument("--train-chirp-us", type=float, required=True)
    parser.add_argument("--gap-us", type=float, required=True)
    parser.add_argument("--netlists", help="the netlists that the block simulations held, for the record")
    arguments = parser.parse_args(argv)
    try:
        params = read_params(arguments.params)
        terms = code_terms(params)
        figures = chirp_figures(read_wave(arguments.chirp), read_wave(arguments.clean),
                                read_wave(arguments.quiet), arguments.beat_hz, 20)
        train = train_figures(read_wave(arguments.train), arguments.beat_hz)
        notes = {"corner": arguments.corner, "command": arguments.command, "params_command": arguments.params_command,
                 "beat_hz": arguments.beat_hz, "beat_vpp": arguments.beat_vpp, "leakage_hz": arguments.leakage_hz,
                 "train_chirp_us": arguments.train_chirp_us, "gap_us": arguments.gap_us,
                 "netlists": arguments.netlists}
        write_record(arguments.output, figures, train, params, notes, terms)
        with open(arguments.spectrum, "w") as out:
            for freq, level in zip(*figures["spectrum"]):
                out.write(f"{freq:.6e} {level:.6e}\n")
    except (MeasureError, KeyError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name != "spectrum":
            print(f"{name} = {value:.6g}")
    for number, row in enumerate(train, 1):
        print(f"chirp{number}: " + ", ".join(f"{name} = {value:.4f}" for name, value in row.items()))
    for row in terms:
        print(f"code{row['code']}: gain_db = {row['gain_db']:.4f}, cubic = {row['cubic']:.6g}, "
              f"hd3_dbc = {row['hd3_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
