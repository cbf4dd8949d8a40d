#!/usr/bin/env python3
# ==============================================================================
# leakage_sweep.py   Gain drop against leakage amplitude
# ==============================================================================

import argparse
import math
import os
import re
import sys

RUN_NAME = re.compile(r"^(?P<corner>.+?)_leakage_mvpp_(?P<amplitude>[0-9]+(\.[0-9]*)?)$")
FIGURE = re.compile(r"^(?P<name>[a-z_0-9]+) = (?P<value>\S+)$")

# tone.py drop splits the leakage bench's pairs into the two beats
BEATS = (("small", "group0_drop_db", "2 mVpp beat"), ("full", "group1_drop_db", "full-scale beat"))
LIMIT_DB = 1.0


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_post(path, names):
    """The named figures of a run's post.log, every line parsed and every value finite."""
    if not os.path.exists(path):
        raise RunError("no post.log, the run gave no figures")
    figures = {}
    with open(path) as log:
        for line in log.read().splitlines():
            line = line.strip()
            if not line:
                continue
            match = FIGURE.match(line)
            if not match:
                raise RunError(f"unparsed line '{line[:60]}'")
            try:
                value = float(match["value"])
            except ValueError:
                raise RunError(f"{match['name']} is '{match['value']}', not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{match['name']} is {value}")
            figures[match["name"]] = value
    for name in names:
        if name not in figures:
            raise RunError(f"no {name}")
    return figures


def read_drops(path):
    """Drop of each beat from a run's post.log, checked against its worst."""
    figures = read_post(path, [figure for _, figure, _ in BEATS] + ["gain_drop_db"])
    drops = {beat: figures[figure] for beat, figure, _ in BEATS}
    if abs(max(drops.values()) - figures["gain_drop_db"]) > 1e-9:
        raise RunError(f"gain_drop_db {figures['gain_drop_db']:g} is not the worse beat's drop")
    return drops


def collect_runs(root, bench, run_name, key, corners, values, read):
    """Returns {corner: {value: figures or the reason the run failed}} for every requested run.

    run_name matches a run folder of bench and names the corner and the swept
    value as the groups corner and key; read takes the run's post.log."""
    found = {}
    folder = os.path.join(root, "spec", bench)
    names = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    for name in names:
        match = run_name.match(name)
        if match and os.path.isdir(os.path.join(folder, name)):
            found[(match["corner"], float(match[key]))] = os.path.join(folder, name)
    runs = {}
    for corner in corners:
        runs[corner] = {}
        for value in values:
            path = found.get((corner, value))
            if path is None:
                runs[corner][value] = "no run folder"
                continue
            try:
                runs[corner][value] = read(os.path.join(path, "post.log"))
            except RunError as error:
                runs[corner][value] = str(error)
    return runs


def collect(root, corners, amplitudes):
    """Returns {corner: {amplitude: drops or the reason the run failed}} for every requested run."""
    return collect_runs(root, "leakage", RUN_NAME, "amplitude", corners, amplitudes, read_drops)


# ------------------------------------------------------------------------------
# Amplitude at the limit
# ------------------------------------------------------------------------------

def amplitude_at(points, limit=LIMIT_DB):
    """Leakage amplitude where the drop first rises through the limit.

    points is a list of (amplitude, drop), with drop None for a failed run.
    Returns (amplitude, relation): "=" by linear interpolation between the two
    swept points that bracket the limit, "<" at or above the limit already at
    the smallest amplitude, ">" below it up to the largest, and "?" where a
    failed run comes before the crossing, with that run's amplitude.
    """
    ordered = sorted(points)
    if len(ordered) < 2:
        raise RunError("fewer than two amplitudes")
    previous = None
    for amplitude, drop in ordered:
        if drop is None:
            return amplitude, "?"
        if drop >= limit:
            if previous is None:
                return amplitude, "<"
            low, low_drop = previous
            return low + (limit - low_drop) / (drop - low_drop) * (amplitude - low), "="
        previous = amplitude, drop
    return ordered[-1][0], ">"


def lowest(results):
    """The lowest amplitude at the limit over (corner, beat, amplitude, relation), found ones only."""
    found = [result for result in results if result[3] in ("=", "<")]
    if not found:
        return None
    return min(found, key=lambda result: (result[2], result[0], result[1]))


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def shown(amplitude, relation):
    return {"=": f"{amplitude:.1f} mVpp",
            "<": f"at or below {amplitude:g} mVpp, the smallest amplitude swept",
            ">": f"above {amplitude:g} mVpp, the largest amplitude swept",
            "?": f"not found, the run at {amplitude:g} mVpp failed"}[relation]


def write_record(runs, corners, amplitudes, output, command, notes):
    rule = "<!-- " + "=" * 71 + " -->"
    title = f"{os.path.basename(output)}   Gain drop against leakage amplitude, generated"
    lines = [rule, f"<!-- {title:<71} -->", rule, "",
             "# Gain drop against leakage amplitude", "",
             f"Generated by scripts/leakage_sweep.py from the runs of `{command}`. Do not edit.", ""]
    lines += [note + "\n" for note in notes]
    lines += [f"The leakage amplitude for a {LIMIT_DB:g} dB drop is found by linear interpolation between the two swept "
              "amplitudes whose drops bracket it, taking the first rise through it from the smallest amplitude. "
              "Where no swept amplitude reaches it, the table says so and gives the largest amplitude swept.", ""]

    results, failures = [], []
    for corner in corners:
        for beat, _, _ in BEATS:
            points = []
            for amplitude in amplitudes:
                run = runs[corner][amplitude]
                points.append((amplitude, run[beat] if isinstance(run, dict) else None))
            results.append((corner, beat, *amplitude_at(points)))
        for amplitude in amplitudes:
            if not isinstance(runs[corner][amplitude], dict):
                failures.append((corner, amplitude, runs[corner][amplitude]))

    lines += ["## 1. Amplitude for a 1 dB drop", "",
              f"The table below gives, for each corner and beat, the differential leakage amplitude at which the "
              f"1 MHz gain drops by {LIMIT_DB:g} dB.", "",
              "| Corner | " + " | ".join(label[0].upper() + label[1:] for _, _, label in BEATS) + " |",
              "|---|" + "---|" * len(BEATS)]
    for corner in corners:
        cells = [shown(amplitude, relation) for where, _, amplitude, relation in results if where == corner]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    worst = lowest(results)
    label = dict((beat, text) for beat, _, text in BEATS)
    if worst:
        lines += ["", f"The lowest amplitude found is {shown(worst[2], worst[3])}, for the {label[worst[1]]} "
                      f"at {worst[0]}."]
    elif any(relation == "?" for *_, relation in results):
        lines += ["", f"No amplitude for a {LIMIT_DB:g} dB drop was found, because runs failed below it."]
    else:
        lines += ["", f"No swept amplitude reaches a {LIMIT_DB:g} dB drop."]
    lines.append("")

    lines += ["## 2. Drop at each amplitude", "",
              "The table below gives the 1 MHz gain drop in dB at each swept leakage amplitude (mVpp differential).", "",
              "| Corner | Beat | " + " | ".join(f"{amplitude:g}" for amplitude in amplitudes) + " |",
              "|---|---|" + "---:|" * len(amplitudes)]
    for corner in corners:
        for beat, _, text in BEATS:
            cells = []
            for amplitude in amplitudes:
                run = runs[corner][amplitude]
                cells.append(f"{run[beat]:.3f}" if isinstance(run, dict) else "failed")
            lines.append(f"| {corner} | {text} | " + " | ".join(cells) + " |")
    lines.append("")

    if failures:
        lines += ["## 3. Failed runs", "", "The runs below gave no figures, so their points are missing above.", "",
                  "| Corner | Amplitude, mVpp | Reason |", "|---|---:|---|"]
        lines += [f"| {corner} | {amplitude:g} | {reason} |" for corner, amplitude, reason in failures]
        lines.append("")

    with open(output, "w") as record:
        record.write("\n".join(lines))
    return results, failures


def main(argv):
    parser = argparse.ArgumentParser(description="gain drop against leakage amplitude from signoff sim runs")
    parser.add_argument("root", help="the --out folder of signoff sim")
    parser.add_argument("--corners", required=True, help="corners, with commas")
    parser.add_argument("--amplitudes", required=True, help="leakage amplitudes in mVpp differential, with commas")
    parser.add_argument("--output", required=True)
    parser.add_argument("--command", default="make leakage-sweep")
    parser.add_argument("--note", action="append", default=[])
    arguments = parser.parse_args(argv)
    try:
        corners = [corner for corner in arguments.corners.split(",") if corner]
        try:
            amplitudes = sorted(float(amplitude) for amplitude in arguments.amplitudes.split(","))
        except ValueError:
            raise RunError(f"amplitudes '{arguments.amplitudes}' are not numbers") from None
        if not corners or len(set(amplitudes)) != len(amplitudes):
            raise RunError("no corner, or an amplitude given twice")
        runs = collect(arguments.root, corners, amplitudes)
        results, failures = write_record(runs, corners, amplitudes, arguments.output, arguments.command, arguments.note)
    except RunError as error:
        print(f"leakage_sweep.py: {error}", file=sys.stderr)
        return 1
    for corner, beat, amplitude, relation in results:
        print(f"{corner} {beat}: {shown(amplitude, relation)}")
    for corner, amplitude, reason in failures:
        print(f"leakage_sweep.py: {corner} at {amplitude:g} mVpp failed: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
