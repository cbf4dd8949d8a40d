#!/usr/bin/env python3
# ==============================================================================
# crossing_table.py   Crossed-corner record from signoff sim runs
# ==============================================================================

import argparse
import csv
import math
import os
import sys
import tomllib

BENCH_ORDER = ["startup", "loops", "ac", "noise", "hd3", "function", "supply", "wakeup", "leakage"]

# figures printed by the benches that have no row in the specification
EXTRA_FIGURES = {
    "startup":  [("ib_gmr_final_ua", "uA")],
    "loops":    [("ugf_gmr_cmfb_mhz", "MHz"), ("ugf_filter_mhz", "MHz"), ("ugf_ota_cmfb_mhz", "MHz")],
    "ac":       [("gain24_1mhz_db", "dB"), ("gain18_1mhz_db", "dB"), ("core_ma", "mA")],
    "noise":    [],
    "hd3":      [("output_vpp", "V")],
    "function": [("ready_us", "us")],
    "supply":   [("active_ma", "mA")],
    "wakeup":   [("ready_us", "us")],
    "leakage":  [],
}

TITLES = {
    "startup":  "Bias start-up",
    "loops":    "Loop stability",
    "ac":       "Gain and band edges",
    "noise":    "Input-referred noise",
    "hd3":      "Third harmonic",
    "function": "Whole macro from enable",
    "supply":   "Supply current",
    "wakeup":   "Wake-up",
    "leakage":  "Leakage tone",
}

INTRODUCTIONS = {
    "startup":  "The startup bench gives the time for the bias current to come within 5% of its final value, "
                "from enable or from a supply ramp, and the final gm-R bias current, as tabulated below.",
    "loops":    "The loops bench gives the phase margin and unity-gain frequency of the gm-R common-mode loop, "
                "the OTA in the low-pass loop and the OTA common-mode loop, as tabulated below.",
    "ac":       "The ac bench gives the 1 MHz gain of the 30 dB code with its band edges relative to 1 MHz, "
                "the 1 MHz gain of the 24 dB and 18 dB codes and the core supply current, as tabulated below. "
                "The specification binds the gain of the 30 dB code only.",
    "noise":    "The noise bench gives the input-referred noise density of the 30 dB code at 1 MHz, "
                "source noise excluded, as tabulated below.",
    "hd3":      "The hd3 bench gives the third harmonic of the 30 dB code at 1 MHz and the differential output "
                "swing at which it was measured, as tabulated below.",
    "function": "The function bench wakes the whole macro from enable through its sequencer, and gives the "
                "1 MHz gain in transient and the time of ready after enable, as tabulated below.",
    "supply":   "The supply bench gives the power-down current with the clock stopped and the active current "
                "with the sequencer clocked, as tabulated below. The specification gives the active current "
                "at tt only.",
    "wakeup":   "The wakeup bench gives the output offset 3 us after enable and the 1 MHz gain error from "
                "3 us to 4 us after enable, both against the settled state, and the time of ready, as tabulated below.",
    "leakage":  "The leakage bench gives the drop of the 1 MHz gain at the peak of a 40 mVpp 5 kHz leakage "
                "tone that starts at its peak with the chirp, as tabulated below.",
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as source:
            return tomllib.load(source)
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}")


def read_limits(path):
    """Binding rows of the specification, as {bench: {figure: [row, ...]}}.

    Stretch rows gate nothing and mismatch rows need samples, which the
    crossings do not draw, so both are left out.
    """
    rows = {}
    for spec in read_toml(path).get("spec", []):
        if spec.get("stretch") or spec.get("samples"):
            continue
        try:
            bench, figure = spec["figure"].split(".", 1)
        except (KeyError, ValueError):
            raise RecordError(f"{path}: row {spec.get('name', '?')} has no figure BENCH.NAME")
        rows.setdefault(bench, {}).setdefault(figure, []).append(spec)
    return rows


def read_crossings(path):
    corners = read_toml(path).get("corner", [])
    if not corners:
        raise RecordError(f"{path} defines no [[corner]]")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise RecordError(f"{path}: a corner has no {key}")
    return corners


def read_drawn(path):
    """Cells that the configuration, with its includes, simulates from a layout."""
    drawn, pending, seen = [], [path], set()
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        settings = read_toml(current)
        included = settings.get("include", [])
        pending += [included] if isinstance(included, str) else list(included)
        drawn += [cell["name"] for cell in settings.get("cell", [])
                  if cell.get("name") and (cell.get("layout") or cell.get("extracted"))]
    return sorted(set(drawn))


def read_values(path, crossing):
    """Rows measured at the crossing itself, as {row: (value, netlist)}."""
    try:
        with open(path, newline="") as source:
            lines = list(csv.reader(source))
    except OSError as error:
        raise RecordError(f"{os.path.basename(path)} cannot be read: {error.strerror}")
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(f"{os.path.basename(path)} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise RecordError(f"{os.path.basename(path)} line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, text, _unit, netlist = fields
        if where != crossing:
            continue
        if text == "":
            continue
        value = to_number(text)
        if value is None:
            raise RecordError(f"{os.path.basename(path)} line {number}: '{text}' is not a finite number")
        values[row] = (value, netlist)
    return values


def to_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_log(path, bench, crossing):
    """Figures of the summary line and the reasons that signoff sim gave."""
    try:
        with open(path, errors="replace") as source:
            lines = [line.rstrip("\n") for line in source]
    except OSError:
        return {}, ["the run left no log"]
    figures, reasons = {}, []
    prefix = f"{bench} {crossing}: "
    for line in lines:
        if line.startswith(prefix):
            words = line[len(prefix):].split(", ")
            if all("=" in word for word in words):
                for word in words:
                    name, text = word.split("=", 1)
                    figures[name.strip()] = text.strip()
            else:
                reasons.append(line[len(prefix):])
        elif ", not measured: " in line and line.startswith("row "):
            reasons.append(line.split(", not measured: ", 1)[1])
        elif line.startswith("SIGNOFF ERROR") or line.startswith("Traceback"):
            reasons.append(line)
    if not figures and not reasons:
        last = [line for line in lines if line.strip()]
        reasons.append(last[-1] if last else "the log is empty")
    return figures, reasons


def read_run_file(path):
    try:
        with open(path) as source:
            lines = [line.rstrip("\n") for line in source if line.strip()]
    except OSError:
        return None
    fields = {}
    for line in lines:
        key, _, value = line.partition("=")
        fields[key.strip()] = value.strip()
    return fields


# ------------------------------------------------------------------------------
# Limits and worst case
# ------------------------------------------------------------------------------

def limit_at(rows, crossing):
    """Tightest bounds of the rows that apply at the crossing, or None."""
    low, high, found = None, None, False
    for row in rows:
        if "corners" in row and crossing not in row["corners"]:
            continue
        found = True
        if "min" in row:
            low = row["min"] if low is None else max(low, row["min"])
        if "max" in row:
            high = row["max"] if high is None else min(high, row["max"])
    return (low, high) if found else None


def margin(value, limit):
    """Distance inside the nearer bound; negative outside it."""
    low, high = limit
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances) if distances else math.inf


def is_miss(value, limit):
    return limit is not None and margin(value, limit) < 0


def worst(entries):
    """The (crossing, value, limit) entry nearest its limit, or None.

    Entries without a limit are left out, and the first of equal margins wins.
    """
    judged = [entry for entry in entries if entry[2] is not None]
    if not judged:
        return None
    return min(judged, key=lambda entry: margin(entry[1], entry[2]))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Run:
    def __init__(self, bench, crossing):
        self.bench = bench
        self.crossing = crossing
        self.figures = {}
        self.netlists = set()
        self.failures = []
        self.info = {}


def figures_of(bench, limits):
    """Ordered (figure, unit, rows) of a bench: rows of the specification first."""
    figures = []
    for figure, rows in limits.get(bench, {}).items():
        figures.append((figure, rows[0].get("unit", ""), rows))
    for figure, unit in EXTRA_FIGURES.get(bench, []):
        if figure not in limits.get(bench, {}):
            figures.append((figure, unit, []))
    return figures


def collect_run(root, bench, crossing, limits, expected):
    """One run's figures and failures, or None where it was neither run nor expected."""
    base = os.path.join(root, bench, crossing)
    info = read_run_file(base + ".run")
    if info is None and not expected and not os.path.isdir(base):
        return None

    run = Run(bench, crossing)
    if info is None:
        run.failures.append("the run left no record of its end (stopped, or never started)")
        info = {}
    run.info = info
    logged, reasons = read_log(base + ".log", bench, crossing)

    try:
        values = read_values(os.path.join(base, "spec", "values.csv"), crossing)
    except RecordError as error:
        values = {}
        run.failures.append(str(error))

    rows_by_name = {row["name"]: figure
                    for figure, rows in limits.get(bench, {}).items() for row in rows}
    for row, (value, netlist) in values.items():
        figure = rows_by_name.get(row)
        if figure is not None:
            run.figures[figure] = value
            run.netlists.add(netlist)

    missing = []
    for figure, _unit, rows in figures_of(bench, limits):
        if rows and limit_at(rows, crossing) is not None:
            if figure not in run.figures:
                missing.append(figure)
            continue
        text = logged.get(figure)
        value = None if text is None else to_number(text)
        if value is None:
            missing.append(figure if text is None else f"{figure} (reads '{text}')")
        else:
            run.figures[figure] = value
    if missing:
        run.failures.append("no figure " + ", ".join(missing))

    if run.failures:
        run.failures.extend(reason for reason in reasons if reason not in run.failures)
        status = info.get("status")
        if status not in (None, "0", "1"):
            run.failures.append(f"signoff sim exited {status}")
    return run


def collect(root, benches, crossings, limits, expected_benches, expected_crossings):
    runs = {}
    for bench in benches:
        for corner in crossings:
            name = corner["name"]
            expected = bench in expected_benches and name in expected_crossings
            run = collect_run(root, bench, name, limits, expected)
            if run is not None:
                runs[bench, name] = run
    return runs


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def limit_text(limit):
    if limit is None:
        return "none"
    low, high = limit
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def figure_limit_text(rows, crossings):
    """Limit of a figure over the crossings, as one cell."""
    if not rows:
        return "none"
    texts = {limit_text(limit_at(rows, corner["name"])) for corner in crossings
             if limit_at(rows, corner["name"]) is not None}
    if not texts:
        named = sorted({name for row in rows for name in row.get("corners", [])})
        return "none here (" + ", ".join(named) + " only)" if named else "none"
    return " or ".join(sorted(texts))


def cell(value, limit):
    text = number(value)
    return f"{text} **miss**" if is_miss(value, limit) else text


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def date_range(starts):
    if not starts:
        return "unknown"
    return starts[0] if starts[0] == starts[-1] else f"{starts[0]} to {starts[-1]}"


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return out


def passive_text(corner):
    res, cap = corner.get("res"), corner.get("cap")
    if res is None and cap is None:
        return "typical"
    if res == cap:
        return f"{res}"
    return f"resistors {res or 'typical'}, capacitors {cap or 'typical'}"


def bench_section(index, bench, crossings, runs, limits):
    figures = figures_of(bench, limits)
    header = ["Crossing"] + [f"{figure} ({unit})" if unit else figure for figure, unit, _ in figures]
    lines = [["Limit"] + [figure_limit_text(rows, crossings) for _, _, rows in figures]]

    entries = {figure: [] for figure, _, _ in figures}
    for corner in crossings:
        name = corner["name"]
        run = runs.get((bench, name))
        line = [name]
        for figure, _unit, rows in figures:
            if run is None:
                line.append("not run")
                continue
            if figure not in run.figures:
                line.append("failed")
                continue
            limit = limit_at(rows, name) if rows else None
            line.append(cell(run.figures[figure], limit))
            entries[figure].append((name, run.figures[figure], limit))
        lines.append(line)

    worst_line = ["Worst"]
    for figure, _, _ in figures:
        pick = worst(entries[figure])
        worst_line.append("" if pick is None else f"{cell(pick[1], pick[2])} ({pick[0]})")
    lines.append(worst_line)

    out = [f"## {index}. {TITLES.get(bench, bench)} ({bench})", "",
           INTRODUCTIONS.get(bench, f"The {bench} bench gives the figures below."), ""]
    return out + table(header, lines) + [""]


def misses_of(runs, limits, order):
    found = []
    for bench, name in order:
        run = runs[bench, name]
        for figure, unit, rows in figures_of(bench, limits):
            if figure in run.figures and rows:
                limit = limit_at(rows, name)
                if is_miss(run.figures[figure], limit):
                    found.append([bench, figure, name, f"{number(run.figures[figure])} {unit}".strip(),
                                  f"{limit_text(limit)} {unit}".strip()])
    return found


def netlist_sentence(runs, drawn):
    netlists = sorted({netlist for run in runs.values() for netlist in run.netlists})
    if drawn and netlists and set(netlists) <= {"schematic", "configured"}:
        return (f"The configuration simulates {words(drawn)} from {'its' if len(drawn) == 1 else 'their'} "
                "extracted layout, and every other leaf from the netlist written by xschem, with the levels above "
                "them in SPICE. A values file reads schematic wherever its bench also holds a leaf that is not "
                "drawn, which every bench here does.")
    if netlists == ["schematic"]:
        return ("Every figure comes from the schematic: the leaf netlists written by xschem, with the levels "
                "above them in SPICE, as each run's values file states. No run simulated an extracted layout.")
    if not netlists:
        return "No run gave a values file naming its netlist, so the source of the figures is not known."
    return ("The figures come from the netlists " + ", ".join(netlists) +
            " as each run's values file states. Section 2 gives the netlist of each bench.")


def render(config, folder, crossings, runs, limits, benches, drawn=()):
    order = [(bench, corner["name"]) for bench in benches for corner in crossings if (bench, corner["name"]) in runs]
    failed = [runs[key] for key in order if runs[key].failures]
    run_benches = [bench for bench in benches if any(key[0] == bench for key in order)]
    idle_benches = [bench for bench in benches if bench not in run_benches]

    out = ["<!-- ======================================================================= -->",
           "<!-- crossings.md   Macro figures at crossed corners, generated              -->",
           "<!-- ======================================================================= -->",
           "",
           "# bosbeatamp at crossed corners",
           "",
           "This file is generated by `make crossings` with `scripts/crossing_table.py`, and is not edited by hand.",
           "",
           "The specification holds bosbeatamp to its limits over a supply of 1.62 to 1.98 V and a temperature of "
           "-40 to 85 C, while its locked limits judge three corners (tt, ss_cold and ff_hot). This record gives the "
           "figures at the crossings of those ranges with the process corners and the passives. Each bench runs once "
           f"at each crossing through `signoff sim` with the configuration `{config}`, without mismatch samples. "
           "The crossings are not part of CI, so this record is not a sign-off, and neither stretch nor mismatch "
           "rows are judged here. A figure outside the specification's limit is marked **miss**, and the worst "
           "figure of each column is the one nearest its limit.",
           "",
           netlist_sentence(runs, list(drawn)),
           "",
           "## 1. Crossings",
           "",
           "The crossings are the corners below. Resistors and capacitors are typical where no corner is given for them.",
           ""]
    out += table(["Crossing", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                 [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passive_text(corner)]
                  for corner in crossings])

    out += ["", "## 2. Runs", "",
            f"Each run is `signoff sim {config} BENCH --corner CROSSING --samples 0 --out {folder}/BENCH/CROSSING`, "
            "and its figures are read from the values file and the log that it leaves. The table below gives the runs "
            "of each bench, with the date of the first and the last start.",
            ""]
    lines = []
    for bench in run_benches:
        keys = [key for key in order if key[0] == bench]
        starts = sorted(runs[key].info.get("started", "") for key in keys if runs[key].info.get("started"))
        seconds = [to_number(runs[key].info.get("seconds", "")) for key in keys]
        seconds = [value for value in seconds if value is not None]
        netlists = sorted({netlist for key in keys for netlist in runs[key].netlists})
        lines.append([bench, str(len(keys)), str(sum(1 for key in keys if runs[key].failures)),
                      ", ".join(netlists) or "unknown",
                      date_range(starts),
                      f"{max(seconds):.0f}" if seconds else "unknown"])
    out += table(["Bench", "Runs", "Failed", "Netlist", "Started", "Longest run (s)"], lines)

    commands = {}
    for key in order:
        command = runs[key].info.get("make")
        if command:
            commands.setdefault(command, []).append(runs[key].info.get("started", ""))
    out += ["", "The runs were started by the commands below.", ""]
    if commands:
        out += [f"    {command}    # {min(dates)}" for command, dates in commands.items()]
    else:
        out += ["    (no run recorded its command)"]
    if idle_benches:
        out += ["", f"The {words(idle_benches)} {'benches were' if len(idle_benches) > 1 else 'bench was'} not run "
                "at any crossing. Where a bench was run at some crossings only, the others read not run."]

    out += ["", "## 3. Failed runs", ""]
    if failed:
        out += [f"{len(failed)} of {len(order)} runs failed to give all their figures. Their missing figures read "
                "failed in the tables, and the reasons are given below.", ""]
        out += table(["Bench", "Crossing", "Reason"],
                     [[run.bench, run.crossing, "; ".join(run.failures).replace("|", "/")] for run in failed])
    else:
        out += [f"Every one of the {len(order)} runs gave all its figures."]

    misses = misses_of(runs, limits, order)
    out += ["", "## 4. Misses", ""]
    if misses:
        out += ["The figures below lie outside the specification's limits.", ""]
        out += table(["Bench", "Figure", "Crossing", "Value", "Limit"], misses)
    else:
        out += ["No figure lies outside the specification's limits."]
    out += [""]

    for index, bench in enumerate(run_benches, 5):
        out += bench_section(index, bench, crossings, runs, limits)
    return "\n".join(out).rstrip("\n") + "\n", failed


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Write the crossed-corner record from signoff sim runs.")
    parser.add_argument("runs", help="folder holding BENCH/CROSSING run folders")
    parser.add_argument("--config", required=True, help="configuration defining the crossings")
    parser.add_argument("--limits", required=True, help="locked limits of the specification")
    parser.add_argument("--benches", default="", help="benches started by this invocation")
    parser.add_argument("--crossings", default="", help="crossings started by this invocation")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        limits = read_limits(arguments.limits)
        crossings = read_crossings(arguments.config)
        if not os.path.isdir(arguments.runs):
            raise RecordError(f"{arguments.runs} is not a folder")
        known = [corner["name"] for corner in crossings]
        started = arguments.crossings.split()
        for name in started:
            if name not in known:
                raise RecordError(f"{name} is not a crossing of {arguments.config}")
        benches = BENCH_ORDER + sorted(set(arguments.benches.split()) - set(BENCH_ORDER))
        runs = collect(arguments.runs, benches, crossings, limits, set(arguments.benches.split()), set(started))
        if not runs:
            raise RecordError(f"{arguments.runs} holds no runs")
        drawn = read_drawn(arguments.config)
        text, failed = render(arguments.config, arguments.runs.rstrip("/"), crossings, runs, limits, benches, drawn)
    except RecordError as error:
        print(f"crossing_table.py: {error}", file=sys.stderr)
        return 2

    with open(arguments.output, "w") as out:
        out.write(text)
    print(f"crossing_table.py: wrote {arguments.output}")
    for run in failed:
        print(f"crossing_table.py: {run.bench} at {run.crossing} failed: {'; '.join(run.failures)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
