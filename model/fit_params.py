#!/usr/bin/env python3
# ==============================================================================
# fit_params.py   Model parameters from the block simulations
# ==============================================================================
"""Writes model_params.txt from the logs and curve of the block decks.

  fit_params.py OUTDIR [--corner NAME]

OUTDIR holds ac.log, wake.log and cubic_curve_CODE.txt of each gain code from
model_params.sh.
"""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import tone  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

AC_FIGURES = [
    "coupling_gain", "coupling_corner_hz", "gmr_gain_30", "gmr_gain_24", "gmr_gain_18",
    "gmr_droop_4mhz", "filter_gain_1mhz", "filter_f0_hz", "filter_gain_at_f0", "core_gain_db",
    "input_noise_30", "input_noise_24", "input_noise_18",
]
WAKE_FIGURES = [
    "bias_delay", "bias_start", "output_cm_down", "output_cm_run", "output_cm_settle",
    "coupling_tau_settle", "release_step", "coupling_tau_run",
]

# full-scale differential output of the specification's distortion row, peak
FULL_SCALE = 0.5
BENCH_FREQ = 1e6
CODES = (30, 24, 18)

# The static gain of a code's curve may differ from its 1 MHz .ac gain by the
# small rise of the gm-R stage in frequency, never by a code step.
CURVE_GAIN_TOLERANCE = 0.1


class FitError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise FitError(f"{where}: {text} is not finite")
    return value


def read_figures(path, names):
    """The last value printed under each name in an ngspice log."""
    try:
        with open(path) as log:
            lines = log.readlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return found


def read_curve(path):
    """Input and output columns of a wrdata file of two vectors."""
    try:
        with open(path) as source:
            rows = [line.split() for line in source if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    points = []
    for index, words in enumerate(rows, 1):
        if len(words) != 4:
            raise FitError(f"{path} line {index}: {len(words)} fields, not 4")
        points.append((number(words[1], f"{path} line {index}"), number(words[3], f"{path} line {index}")))
    if len(points) < 5:
        raise FitError(f"{path} holds {len(points)} points")
    return points


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def highpass_gain(freq, tau):
    product = 2 * math.pi * freq * tau
    return product / math.hypot(1.0, product)


def lowpass_gain(freq, f0, q):
    ratio = freq / f0
    return 1.0 / math.hypot(1.0 - ratio * ratio, ratio / q)


def fit_filter(gain_at_freq, freq, f0, gain_at_f0):
    """DC gain and Q of a biquad with a 90 deg lag at f0, through both gains."""
    if gain_at_freq <= 0 or gain_at_f0 <= 0 or f0 <= freq:
        raise FitError("filter gains must be positive and f0 above the bench frequency")
    dc = gain_at_freq
    for _ in range(50):
        q = gain_at_f0 / dc
        dc = gain_at_freq / lowpass_gain(freq, f0, q)
    return dc, gain_at_f0 / dc


def solve(matrix, vector):
    try:
        return tone.solve(matrix, vector)
    except tone.MeasureError as error:
        raise FitError(str(error)) from None


def fit_cubic(points, full_scale=FULL_SCALE):
    """Linear gain and output cubic coefficient of a transfer curve.

    y = a0 + a1 x + a2 x^2 + a3 x^3 is fitted by least squares where the output
    stays within 1.2 times full scale. The cubic term on the output is a3 / a1^3.
    A curve that does not reach 1.2 times full scale on either side fails,
    because a shorter one would fit a weaker term.
    """
    if len(points) < 8:
        raise FitError(f"the curve holds {len(points)} points")
    inputs = [x for x, _ in points]
    scale = max(abs(min(inputs)), abs(max(inputs)))
    if scale == 0 or min(inputs) >= 0 or max(inputs) <= 0:
        raise FitError("the curve must span inputs of either sign")
    ends = sorted(points)
    slope = (ends[-1][1] - ends[0][1]) / (ends[-1][0] - ends[0][0])
    reach = min(abs(slope * ends[0][0]), abs(slope * ends[-1][0]))
    if reach < 1.2 * full_scale:
        raise FitError(f"the curve reaches {reach:.3f} V, short of 1.2 times the {full_scale:g} V full scale")
    kept = [(x / scale, y) for x, y in points if abs(slope * x) <= 1.2 * full_scale]
    if len(kept) < 8 or min(x for x, _ in kept) > -0.2 or max(x for x, _ in kept) < 0.2:
        raise FitError("too few points within full scale on either side")
    matrix = [[sum(x ** (row + column) for x, _ in kept) for column in range(4)] for row in range(4)]
    vector = [sum(y * x ** row for x, y in kept) for row in range(4)]
    coefficients = solve(matrix, vector)
    a1 = coefficients[1] / scale
    a3 = coefficients[3] / scale ** 3
    if a1 == 0:
        raise FitError("the curve has no gain")
    return a1, a3 / a1 ** 3


def fit_codes(curves, ac, filter_gain):
    """Linear gain and cubic term of each code's curve, checked against the code's .ac gain."""
    fitted = {}
    for code in CODES:
        if code not in curves:
            raise FitError(f"no transfer curve of the {code} dB code")
        try:
            linear, cubic = fit_cubic(curves[code])
        except FitError as error:
            raise FitError(f"{code} dB code: {error}") from None
        expected = ac[f"gmr_gain_{code}"] * filter_gain
        if abs(abs(linear) / expected - 1) > CURVE_GAIN_TOLERANCE:
            raise FitError(f"{code} dB code: the curve's gain {linear:.3f} is not the .ac gain {expected:.3f}")
        fitted[code] = (linear, cubic)
    return fitted


def parameters(ac, wake, curves):
    filter_gain, filter_q = fit_filter(ac["filter_gain_1mhz"], BENCH_FREQ, ac["filter_f0_hz"], ac["filter_gain_at_f0"])
    fitted = fit_codes(curves, ac, filter_gain)
    coupling = ac["coupling_gain"] / highpass_gain(BENCH_FREQ, wake["coupling_tau_run"])
    values = {
        "coupling_gain":       coupling,
        "coupling_tau_run":    wake["coupling_tau_run"],
        "coupling_tau_settle": wake["coupling_tau_settle"],
        "release_step":        wake["release_step"],
        "gmr_gain_30":         ac["gmr_gain_30"],
        "gmr_gain_24":         ac["gmr_gain_24"],
        "gmr_gain_18":         ac["gmr_gain_18"],
        "filter_gain":         filter_gain,
        "filter_f0":           ac["filter_f0_hz"],
        "filter_q":            filter_q,
        "cubic_30":            fitted[30][1],
        "cubic_24":            fitted[24][1],
        "cubic_18":            fitted[18][1],
        "input_noise_30":      ac["input_noise_30"],
        "input_noise_24":      ac["input_noise_24"],
        "input_noise_18":      ac["input_noise_18"],
        "bias_delay":          wake["bias_delay"],
        "bias_start":          wake["bias_start"],
        "output_cm_down":      wake["output_cm_down"],
        "output_cm_run":       wake["output_cm_run"],
        "output_cm_settle":    wake["output_cm_settle"],
    }
    notes = {
        "coupling corner from .ac, Hz":           ac["coupling_corner_hz"],
        "coupling tau of that corner, s":         1 / (2 * math.pi * ac["coupling_corner_hz"]),
        "gm-R gain at 4 MHz over 1 MHz":          ac["gmr_droop_4mhz"],
        "bba_core gain at 1 MHz, dB":             ac["core_gain_db"],
    }
    for code in CODES:
        notes[f"gm-R and filter DC gain of the {code} dB cubic fit"] = fitted[code][0]
    for name, value in values.items():
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
    for name in ("coupling_tau_run", "coupling_tau_settle", "gmr_gain_30", "gmr_gain_24", "gmr_gain_18",
                 "filter_gain", "filter_f0", "filter_q", "bias_start", "output_cm_settle"):
        if values[name] <= 0:
            raise FitError(f"{name} = {values[name]:g} is not positive")
    if values["bias_delay"] >= values["bias_start"]:
        raise FitError("bias start ends before its delay")
    return values, notes


def write_params(path, values, notes, corner):
    with open(path, "w") as out:
        out.write("# Model parameters of bosbeatamp, generated by model/model_params.sh\n")
        out.write(f"# corner {corner}, from block simulations in ngspice\n")
        out.write("# input noise is the .noise density at 1 MHz, an estimate: devices are silent in transient\n")
        width = max(len(name) for name in values)
        for name, value in values.items():
            out.write(f"{name:<{width}} = {value:.9g}\n")
        for label, value in notes.items():
            out.write(f"# {label}: {value:.6g}\n")


def main(argv):
    parser = argparse.ArgumentParser(description="model parameters from the block simulations")
    parser.add_argument("outdir")
    parser.add_argument("--corner", default="unnamed")
    arguments = parser.parse_args(argv)
    try:
        ac = read_figures(f"{arguments.outdir}/ac.log", AC_FIGURES)
        wake = read_figures(f"{arguments.outdir}/wake.log", WAKE_FIGURES)
        curves = {code: read_curve(f"{arguments.outdir}/cubic_curve_{code}.txt") for code in CODES}
        values, notes = parameters(ac, wake, curves)
        write_params(f"{arguments.outdir}/model_params.txt", values, notes, arguments.corner)
    except FitError as error:
        print(f"fit_params.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
