#!/usr/bin/env python3
# ==============================================================================
# crossing_table.py   Crossed-corner record from signoff sim runs
# ==============================================================================

import argparse
import csv
import math
import os
import re
import sys
import tomllib

BENCH_ORDER = ["startup", "loops", "ac", "noise", "hd3", "adc_load", "function", "supply", "wakeup", "leakage"]

# figures printed by the benches that have no row in the specification
EXTRA_FIGURES = {
    "startup":  [("ib_gmr_final_ua", "uA")],
    "loops":    [("ugf_gmr_cmfb_mhz", "MHz"), ("ugf_filter_mhz", "MHz"), ("ugf_ota_cmfb_mhz", "MHz")],
    "ac":       [("core_ma", "mA")],
    "noise":    [],
    "hd3":      [("output_vpp", "V")],
    "adc_load": [("held_vpp", "V"), ("input_step_mv", "mV"), ("cm_excursion_mv", "mV")],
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
    "adc_load": "Values held by the sampling ADC",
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
    "ac":       "The ac bench gives the 1 MHz gain of each code with its band edges relative to that code's own "
                "1 MHz gain, and the core supply current, as tabulated below. The specification binds the 30 dB "
                "code, and the rows of the 24 dB and 18 dB codes are the project's own.",
    "noise":    "The noise bench gives the input-referred noise density of the 30 dB code at 1 MHz, "
                "source noise excluded, as tabulated below.",
    "hd3":      "The hd3 bench gives the third harmonic at 1 MHz and 1.0 Vpp differential output of the 30 dB "
                "code and, through the project's rows moved to each code, of the 24 dB and 18 dB codes, with the "
                "swing of the 30 dB run, as tabulated below.",
    "adc_load": "The adc_load bench gives HD3 and the 1 MHz gain of the values held by the sampling ADC "
                "at 1.0 Vpp, with the held swing, the OTA's input step at a track start and the output "
                "common-mode excursion, as tabulated below.",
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

# "row gain_1mhz, met on the schematic: 30.54 dB (at least 28.5, at most 31.5) at tt"
ROW_LINE = re.compile(r"^row (?P<row>[\w.-]+), (?P<verdict>met|missed|not measured)(?P<netlist>[^:]*): (?P<rest>.*)$")
JUDGED = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^()]*?))? \((?P<limit>[^)]*)\) at (?P<where>.+)$")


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


def read_crossings(path):
    corners = read_toml(path).get("corner", [])
    if not corners:
        raise RecordError(f"{path} defines no [[corner]]")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise RecordError(f"{path}: a corner has no {key}")
    return corners


def read_configuration(path):
    """Cells simulated from a layout, the names of stretch rows and the corners
    of rows bound to named corners only, over the includes."""
    drawn, stretch, bound, pending, seen = set(), set(), {}, [path], set()
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        settings = read_toml(current)
        included = settings.get("include", [])
        pending += [included] if isinstance(included, str) else list(included)
        library = settings.get("library", {})
        default = bool(library.get("layout") or library.get("extracted"))
        cells = {name: default for name in library.get("cells", [])}
        for cell in settings.get("cell", []):
            if cell.get("name"):
                cells[cell["name"]] = bool(cell.get("layout", default) or cell.get("extracted", default))
        drawn |= {name for name, laid in cells.items() if laid}
        stretch |= {spec["name"] for spec in settings.get("spec", []) if spec.get("stretch") and "name" in spec}
        bound.update({spec["name"]: list(spec["corners"]) for spec in settings.get("spec", [])
                      if spec.get("corners") and "name" in spec})
    return sorted(drawn), stretch, bound


def at_crossing(where, crossing):
    """A row run at the crossing itself, or moved there by a setting other than
    supply and temperature (such as the gain code)."""
    words = where.split()
    if not words or words[0] != crossing:
        return False
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not value or name in ("temp", "vdd"):
            return False
    return True


def to_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_values(path, crossing):
    """Rows that signoff measured at the crossing itself, as {row: (value, unit, netlist)}."""
    name = os.path.basename(path)
    try:
        with open(path, newline="") as source:
            lines = list(csv.reader(source))
    except OSError as error:
        raise RecordError(f"{name} cannot be read: {error.strerror}")
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(f"{name} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise RecordError(f"{name} line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        if not at_crossing(where, crossing) or text == "":
            continue
        value = to_number(text)
        if value is None:
            raise RecordError(f"{name} line {number}: '{text}' is not a finite number")
        values[row] = (value, unit, netlist)
    return values


class Verdict:
    def __init__(self, row, verdict, limit="", reason=""):
        self.row = row
        self.verdict = verdict
        self.limit = limit
        self.reason = reason


def read_log(path, bench, crossing):
    """Summary figures, signoff's verdict on each row at the crossing, the reasons
    given and signoff's closing words."""
    try:
        with open(path, errors="replace") as source:
            lines = [line.rstrip("\n") for line in source]
    except OSError:
        return {}, {}, ["the run left no log"], ""
    figures, verdicts, reasons, closing = {}, {}, [], ""
    prefix = f"{bench} {crossing}: "
    for line in lines:
        if line.startswith("Not a sign-off. "):
            closing = line[len("Not a sign-off. "):].split("; runs in")[0]
            continue
        if line.startswith(prefix):
            words = line[len(prefix):].split(", ")
            if all("=" in word for word in words):
                for word in words:
                    name, text = word.split("=", 1)
                    figures[name.strip()] = text.strip()
            else:
                reasons.append(line[len(prefix):])
            continue
        if not line.startswith("row "):
            if line.startswith("SIGNOFF ERROR") or line.startswith("Traceback"):
                reasons.append(line)
            continue
        match = ROW_LINE.match(line)
        if not match:
            reasons.append(f"unread line: {line}")
            continue
        row, verdict, rest = match.group("row"), match.group("verdict"), match.group("rest")
        if verdict == "not measured":
            if f" at {crossing}," in rest or rest.endswith(f" at {crossing}") or " at " not in rest:
                verdicts[row] = Verdict(row, verdict, reason=rest)
                reasons.append(rest)
            continue
        judged = JUDGED.match(rest)
        if not judged:
            reasons.append(f"unread line: {line}")
            continue
        if at_crossing(judged.group("where"), crossing):
            verdicts[row] = Verdict(row, verdict, limit=judged.group("limit"))
    if not figures and not verdicts and not reasons:
        last = [line for line in lines if line.strip()]
        reasons.append(last[-1] if last else "the log is empty")
    return figures, verdicts, reasons, closing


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
# Runs
# ------------------------------------------------------------------------------

class Run:
    def __init__(self, bench, crossing):
        self.bench = bench
        self.crossing = crossing
        self.rows = {}         # row: (value, unit, verdict, limit)
        self.figures = {}      # figure printed beside the rows: value
        self.netlists = set()
        self.closing = ""
        self.failures = []
        self.info = {}


def collect_run(root, bench, crossing, expected):
    """One run's rows, figures and failures, or None where it was neither run nor expected."""
    base = os.path.join(root, bench, crossing)
    info = read_run_file(base + ".run")
    if info is None and not expected and not os.path.isdir(base):
        return None

    run = Run(bench, crossing)
    if info is None:
        run.failures.append("the run left no record of its end (stopped, or never started)")
        info = {}
    run.info = info
    logged, verdicts, reasons, run.closing = read_log(base + ".log", bench, crossing)

    try:
        values = read_values(os.path.join(base, "spec", "values.csv"), crossing)
    except RecordError as error:
        values = {}
        run.failures.append(str(error))

    for row, verdict in verdicts.items():
        if verdict.verdict == "not measured":
            continue
        if row not in values:
            run.failures.append(f"row {row} has a verdict and no value")
            continue
        value, unit, netlist = values[row]
        run.rows[row] = (value, unit, verdict.verdict, verdict.limit)
        run.netlists.add(netlist)
    for row in values:
        if row not in verdicts:
            run.failures.append(f"row {row} has a value and no verdict")

    missing = []
    for figure, _unit in EXTRA_FIGURES.get(bench, []):
        text = logged.get(figure)
        value = None if text is None else to_number(text)
        if value is None:
            missing.append(figure if text is None else f"{figure} (reads '{text}')")
        else:
            run.figures[figure] = value
    if missing:
        run.failures.append("no figure " + ", ".join(missing))
    if not verdicts and not run.failures:
        run.failures.append("signoff judged no row at this crossing")

    if run.failures or any(verdict.verdict == "not measured" for verdict in verdicts.values()):
        run.failures.extend(reason for reason in reasons if reason not in run.failures)
        status = info.get("status")
        if status not in (None, "0", "1"):
            run.failures.append(f"signoff sim exited {status}")
    return run


def collect(root, benches, crossings, expected_benches, expected_crossings):
    runs = {}
    for bench in benches:
        for corner in crossings:
            name = corner["name"]
            expected = bench in expected_benches and name in expected_crossings
            run = collect_run(root, bench, name, expected)
            if run is not None:
                runs[bench, name] = run
    return runs


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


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


def columns_of(bench, runs, crossings):
    """Rows in the order signoff printed them, then the other figures of the bench."""
    rows, units = [], {}
    for corner in crossings:
        run = runs.get((bench, corner["name"]))
        for row, (_value, unit, _verdict, _limit) in (run.rows.items() if run else []):
            if row not in rows:
                rows.append(row)
                units[row] = unit
    figures = [(figure, unit) for figure, unit in EXTRA_FIGURES.get(bench, [])]
    return [(row, units[row], True) for row in rows] + [(figure, unit, False) for figure, unit in figures]


def row_cell(entry):
    value, _unit, verdict, _limit = entry
    return f"{number(value)} **miss**" if verdict == "missed" else number(value)


def bench_section(index, bench, crossings, runs, stretch, bound):
    columns = columns_of(bench, runs, crossings)
    header = ["Crossing"]
    for name, unit, is_row in columns:
        label = f"{name} ({unit})" if unit else name
        if name in stretch:
            label += ", stretch"
        if name in bound:
            label += f", {words(bound[name])} only"
        header.append(label)

    limits = []
    for name, _unit, is_row in columns:
        texts = sorted({runs[bench, corner["name"]].rows[name][3] for corner in crossings
                        if is_row and (bench, corner["name"]) in runs and name in runs[bench, corner["name"]].rows})
        limits.append(" or ".join(texts) if texts else "none")
    lines = [["Limit"] + limits]

    for corner in crossings:
        run = runs.get((bench, corner["name"]))
        line = [corner["name"]]
        for name, _unit, is_row in columns:
            if run is None:
                line.append("not run")
            elif is_row:
                line.append(row_cell(run.rows[name]) if name in run.rows else "failed")
            else:
                line.append(number(run.figures[name]) if name in run.figures else "failed")
        lines.append(line)

    out = [f"## {index}. {TITLES.get(bench, bench)} ({bench})", "",
           INTRODUCTIONS.get(bench, f"The {bench} bench gives the figures below."), ""]
    return out + table(header, lines) + [""]


def misses_of(runs, order, stretch, bound):
    """Missed rows that bind at the crossing, then those bound to other corners."""
    found, elsewhere = [], []
    for bench, name in order:
        for row, (value, unit, verdict, limit) in runs[bench, name].rows.items():
            if verdict == "missed":
                line = [bench, row + (" (stretch)" if row in stretch else ""), name,
                        f"{number(value)} {unit}".strip(), limit]
                (elsewhere if row in bound and name not in bound[row] else found).append(line)
    return found, elsewhere


def netlist_sentence(runs, drawn):
    netlists = sorted({netlist for run in runs.values() for netlist in run.netlists})
    if not netlists:
        return "No run gave a values file naming its netlist, so the source of the figures is not known."
    if drawn:
        source = (f"The configuration simulates {words(drawn)} from {'its' if len(drawn) == 1 else 'their'} "
                  f"extracted {'layout' if len(drawn) == 1 else 'layouts'}, with the levels above in SPICE.")
    else:
        source = "The configuration simulates every leaf from the netlist written by xschem, with the levels above them in SPICE."
    closings = sorted({run.closing for run in runs.values() if run.closing})
    said = (" signoff closed the runs with the words below, which name the cells that it simulated from a schematic."
            if closings else "")
    return source + " The values files name the netlists " + ", ".join(netlists) + "." + said, closings


def render(config, folder, crossings, runs, benches, drawn=(), stretch=(), bound=None):
    bound = bound or {}
    sentence, closings = netlist_sentence(runs, list(drawn))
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
           "The crossings are not part of CI, so this record is not a sign-off. Each row's figure comes from the "
           "values file of its run and its verdict from the line that signoff printed for it, with the limit that "
           "line gives. A row that signoff reports as missed is marked **miss**. Mismatch rows are not run here.",
           "",
           sentence,
           ""] + [f"    {closing}" for closing in closings] + ["",
           "## 1. Crossings",
           "",
           "The crossings are the corners below. Resistors and capacitors are typical where no corner is given for them.",
           ""]
    out += table(["Crossing", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                 [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passive_text(corner)]
                  for corner in crossings])

    out += ["", "## 2. Runs", "",
            f"Each run is `signoff sim {config} BENCH --corner CROSSING --samples 0 --out {folder}/BENCH/CROSSING`. "
            "The table below gives the runs of each bench, with the date of the first and the last start.",
            ""]
    lines = []
    for bench in run_benches:
        keys = [key for key in order if key[0] == bench]
        starts = sorted(runs[key].info.get("started", "") for key in keys if runs[key].info.get("started"))
        seconds = [to_number(runs[key].info.get("seconds", "")) for key in keys]
        seconds = [value for value in seconds if value is not None]
        netlists = sorted({netlist for key in keys for netlist in runs[key].netlists})
        lines.append([bench, str(len(keys)), str(sum(1 for key in keys if runs[key].failures)),
                      ", ".join(netlists) or "unknown", date_range(starts),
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

    misses, elsewhere = misses_of(runs, order, set(stretch), bound)
    out += ["", "## 4. Misses", ""]
    if misses:
        out += ["signoff reported the rows below as missed.", ""]
        out += table(["Bench", "Row", "Crossing", "Value", "Limit"], misses)
    else:
        out += ["signoff reported no row as missed."]
    if elsewhere:
        out += ["", "The rows below are bound to other corners only, which the table header of their bench names. "
                "A run at a crossing still prints them against their limit, and signoff reported them as missed there.", ""]
        out += table(["Bench", "Row", "Crossing", "Value", "Limit"], elsewhere)
    out += [""]

    for index, bench in enumerate(run_benches, 5):
        out += bench_section(index, bench, crossings, runs, set(stretch), bound)
    return "\n".join(out).rstrip("\n") + "\n", failed


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Write the crossed-corner record from signoff sim runs.")
    parser.add_argument("runs", help="folder holding BENCH/CROSSING run folders")
    parser.add_argument("--config", required=True, help="configuration defining the crossings")
    parser.add_argument("--benches", default="", help="benches started by this invocation")
    parser.add_argument("--crossings", default="", help="crossings started by this invocation")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        crossings = read_crossings(arguments.config)
        if not os.path.isdir(arguments.runs):
            raise RecordError(f"{arguments.runs} is not a folder")
        known = [corner["name"] for corner in crossings]
        started = arguments.crossings.split()
        for name in started:
            if name not in known:
                raise RecordError(f"{name} is not a crossing of {arguments.config}")
        benches = BENCH_ORDER + sorted(set(arguments.benches.split()) - set(BENCH_ORDER))
        runs = collect(arguments.runs, benches, crossings, set(arguments.benches.split()), set(started))
        if not runs:
            raise RecordError(f"{arguments.runs} holds no runs")
        drawn, stretch, bound = read_configuration(arguments.config)
        text, failed = render(arguments.config, arguments.runs.rstrip("/"), crossings, runs, benches, drawn, stretch, bound)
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
