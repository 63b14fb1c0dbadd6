"""Datasheet tables and plots from a signoff run of the receiver."""

import argparse
import csv
import json
import math
import re
import shlex
import sys
import tomllib
from collections import namedtuple
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import numpy as np

from waveform import WaveformError, first_crossing, load

ROOT = Path(__file__).resolve().parent.parent
CARRIER_HZ = 125e3

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
TRIM_CODES = 64
SWEEP_LINE = re.compile(r"^trim sweep code (\d+): (\S+) mV\s*$")
HELD_LINE = re.compile(r"^held (\S+) mV -> (\S+) mV, (\S+) mV -> (\S+) mV, trip at (\S+) mV\s*$")

# benches whose figures are not transistor simulations
SOURCE_OF_BENCH = {"model": "model", "ber": "model", "logic": "RTL", "flow": "flow, library"}

Value = namedtuple("Value", VALUE_COLUMNS)
Entry = namedtuple("Entry", "parameter rows conditions decimals")
Printed = namedtuple("Printed", "parameter bench names decimals unit derive", defaults=(None,))


class DatasheetError(Exception):
    pass


# reading

def read_values(path):
    """Rows of a values.csv, each value a finite number."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        if not row or not where or not netlist:
            raise DatasheetError(f"{path}:{line_number}: empty row, where or netlist")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: value {text!r} is not finite")
        values.append(Value(row, where, value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def by_row(values):
    rows = {}
    for value in values:
        rows.setdefault(value.row, []).append(value)
    return rows


def read_config(path):
    """Corners and [[spec]] rows of a configuration with its includes, in signoff's order."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners, rows, benches = [], [], []
    for include in includes:
        part = read_config(ROOT / include)
        corners += part["corners"]
        rows += part["rows"]
        benches += part["benches"]
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    benches += data.get("bench", [])
    return {"corners": corners, "rows": rows, "benches": benches}


def read_table(path):
    """Lines of signoff's table.md as dictionaries by column."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_COLUMNS or not set(cells[1][0]) <= set("-: "):
        raise DatasheetError(f"{path}: not a table with the columns {', '.join(TABLE_COLUMNS)}")
    table = []
    for line_number, line in enumerate(cells[2:], start=3):
        if len(line) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{line_number}: {len(line)} columns, expected {len(TABLE_COLUMNS)}")
        table.append(dict(zip(TABLE_COLUMNS, line)))
    return table


def verdict(status):
    """signoff's status of a row in the datasheet's words."""
    for start, word in (("met", "met"), ("missed", "not met"), ("not measured", "not run"),
                        ("measured", "reported")):
        if status.startswith(start):
            return word
    raise DatasheetError(f"unknown status {status!r}")


def statuses(config_rows, table):
    """Status of each row by name; table.md lists the rows in the configuration's order."""
    if len(config_rows) != len(table):
        raise DatasheetError(f"table.md has {len(table)} rows, the configuration {len(config_rows)}")
    result = {}
    for row, line in zip(config_rows, table):
        about = row.get("about", row["name"])
        if line["Row"] != about:
            raise DatasheetError(f"table.md row {line['Row']!r} does not match {row['name']}")
        result[row["name"]] = verdict(line["Status"])
    return result


def read_figures(folder):
    """Figures printed as "name = number" in a run's log (run.log of a deck, command.log of a
    command bench) and post.log."""
    folder = Path(folder)
    main_log = folder / "run.log"
    if not main_log.is_file():
        main_log = folder / "command.log"
    logs = [main_log, folder / "post.log"]
    if not logs[0].is_file():
        raise DatasheetError(f"no run.log or command.log in {folder}")
    figures = {}
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


STOPPED_LINE = re.compile(r"simulation\(s\) aborted|Timestep too small")


def run_stopped(folder):
    """Whether ngspice stopped a run before its end: its printed figures are then not its own."""
    log = Path(folder) / "run.log"
    return log.is_file() and STOPPED_LINE.search(log.read_text(errors="replace")) is not None


def bench_figures(run, bench):
    """Figures of every run of a bench, by its folder's name (tt, slow, tt_sample_3 ...)."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        return {}
    return {where.name: read_figures(where) for where in sorted(folder.iterdir()) if where.is_dir()}


def figure(runs, where, name, bench):
    try:
        return runs[where][name]
    except KeyError:
        raise DatasheetError(f"no figure {name} in the {bench} run at {where}") from None


def extracted_cells(run):
    folder = Path(run) / "cells"
    return sorted(cell.name for cell in folder.iterdir() if cell.is_dir()) if folder.is_dir() else []


def source(row, values, cells):
    """Model, RTL, library, schematic (with its extracted cells) or extracted."""
    bench = row.get("figure", "").split(".")[0]
    if bench in SOURCE_OF_BENCH:
        return SOURCE_OF_BENCH[bench]
    netlists = {value.netlist for value in values}
    if netlists == {"layout"}:
        return "extracted"
    if netlists <= {"schematic"}:
        return "schematic, " + ", ".join(cells) + " extracted" if cells else "schematic"
    return ", ".join(sorted(netlists))


class Run:
    """A run folder with its configuration."""

    def __init__(self, folder, config):
        self.folder = Path(folder)
        self.config = read_config(config)
        spec = self.folder / "spec"
        self.values = by_row(read_values(spec / "values.csv"))
        self.rows = {row["name"]: row for row in self.config["rows"]}
        self.status = statuses(self.config["rows"], read_table(spec / "table.md"))
        self.cells = extracted_cells(self.folder)
        unknown = set(self.values) - set(self.rows)
        if unknown:
            raise DatasheetError(f"values.csv has rows that the configuration lacks: {sorted(unknown)}")

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"the configuration has no row {name}")
        return self.rows[name]

    def source(self, name):
        return source(self.row(name), self.values.get(name, []), self.cells)

    def corner_names(self):
        return [corner["name"] for corner in self.config["corners"]]

    def bench_arguments(self, bench, option, count):
        """Numbers after a command-line option of a bench's post script."""
        for entry in self.config["benches"]:
            if entry["name"] == bench:
                words = shlex.split(entry.get("post", ""))
                if option in words:
                    start = words.index(option) + 1
                    return [float(word) for word in words[start:start + count]]
        raise DatasheetError(f"the {bench} bench has no {option}")


# tables

def number(value, decimals):
    """A fixed number of decimals, half away from zero on the printed value, or a format such
    as ".2g"; a true minus sign."""
    if value is None:
        return ""
    if isinstance(decimals, str):
        text = format(value, decimals)
    else:
        step = Decimal(1).scaleb(-decimals)
        text = str(Decimal(repr(value)).quantize(step, rounding=ROUND_HALF_UP))
    if re.fullmatch(r"-0\.?0*", text):
        text = text[1:]
    return "−" + text[1:] if text.startswith("-") else text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if row.get("stretch") and low is None and high is None:
        return "none"
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = "none"
    return text + (", goal" if row.get("stretch") else "")


def summary(values, row):
    """Min, typ and max: typ is the tt run, min and max span every run; a lone value other
    than tt goes under the side that its limit bounds."""
    numbers = [value.value for value in values]
    typical = next((value.value for value in values if value.where == "tt"), None)
    if not numbers:
        return None, None, None
    if len(numbers) > 1:
        return min(numbers), typical, max(numbers)
    if typical is not None:
        return None, typical, None
    if row.get("max") is not None:
        return None, None, numbers[0]
    if row.get("min") is not None:
        return numbers[0], None, None
    return None, numbers[0], None


def expected_places(row, corners):
    if row.get("at"):
        return []
    names = row.get("corners", corners)
    samples = row.get("samples")
    if samples:
        return [f"{name} sample {k}" for name in names for k in range(1, samples + 1)]
    return list(names)


def where_text(row, values, corners):
    """The runs behind a figure, and those the configuration expects but that gave none."""
    places = [value.where for value in values]
    plain = [place for place in places if " " not in place]
    parts = list(plain)
    samples = {}
    for place in places:
        match = re.fullmatch(r"(\S+) sample \d+", place)
        if match:
            samples[match.group(1)] = samples.get(match.group(1), 0) + 1
    parts += [f"{count} mismatch samples at {name}" for name, count in samples.items()]
    parts += [place.replace(" ", " at ", 1) for place in places
              if " " in place and not re.fullmatch(r"\S+ sample \d+", place)]
    missing = [place for place in expected_places(row, corners) if place not in places]
    missing_corners = sorted({place.split(" ")[0] for place in missing}, key=corners.index)
    if missing_corners:
        parts.append("no value at " + " or ".join(missing_corners))
    return ", ".join(parts)


def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        for k, cell in enumerate(line):
            # a lone punctuation mark would read as a section underline
            if re.fullmatch(r"[^\w\s]+", cell):
                cell = "\\" + cell
            out.append((("   * -" if k == 0 else "     -") + (" " + cell if cell else "")))
    return out


def logged_values(run, row):
    """A row's figures from its testbench's logs, for a row that signoff left out of values.csv
    because a run failed at some of its corners."""
    if "figure" not in row or "." not in row["figure"]:
        return []
    bench, name = row["figure"].split(".", 1)
    runs = bench_figures(run.folder, bench)
    found = []
    for place in expected_places(row, run.corner_names()):
        where = place.replace(" ", "_")
        figures = {} if run_stopped(Path(run.folder) / "spec" / bench / where) else runs.get(where, {})
        if name in figures:
            found.append(Value(row["name"], place, figures[name], row.get("unit", ""), "log"))
    return found


def row_values(run, name):
    """A row's values in the sign-off's record or, where it kept none, its testbench's logs."""
    return run.values.get(name) or logged_values(run, run.row(name))


def characteristics(run, entries):
    """One line an entry: its rows' values pooled over corners and samples."""
    corners = run.corner_names()
    lines = []
    for entry in entries:
        rows = [run.row(name) for name in entry.rows]
        found = {name: row_values(run, name) for name in entry.rows}
        values = [value for name in entry.rows for value in found[name]]
        low, typical, high = summary(values, rows[0])
        places = []
        for row in rows:
            text = where_text(row, found[row["name"]], corners)
            logged = found[row["name"]] and row["name"] not in run.values
            if logged:
                head, _, missing = text.partition(", no value")
                text = head + " (testbench log only)" + (", no value" + missing if missing else "")
            places.append(text)
        conditions = "; ".join(filter(None, [entry.conditions] + places))
        status = ", ".join(dict.fromkeys(
            "open" if run.status[name] == "not run" and found[name] else run.status[name]
            for name in entry.rows))
        lines.append([entry.parameter, conditions, number(low, entry.decimals),
                      number(typical, entry.decimals), number(high, entry.decimals),
                      rows[0].get("unit", ""), limit_text(rows[0]), status,
                      run.source(entry.rows[0])])
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Status", "Source"]
    return list_table(header, lines, [22, 26, 6, 6, 6, 5, 9, 7, 13])


def stopped_or_not_run(run, row, corner):
    bench = row.get("figure", "").split(".")[0]
    folder = Path(run.folder) / "spec" / bench / corner
    return "stopped" if bench and run_stopped(folder) else "not run"


def per_corner(run, entries, printed=()):
    """One line an entry, one column a corner, for rows reported at each corner, then figures
    that benches print beside their rows."""
    corners = run.corner_names()
    lines = []
    for entry in entries:
        name = entry.rows[0]
        row = run.row(name)
        values = {value.where: value.value for value in row_values(run, name)}
        cells = [number(values[corner], entry.decimals) if corner in values
                 else stopped_or_not_run(run, row, corner) for corner in corners]
        lines.append([entry.parameter] + cells + [row.get("unit", ""), run.source(name)])
    for entry in printed:
        runs = bench_figures(run.folder, entry.bench)
        names = (entry.names,) if isinstance(entry.names, str) else entry.names
        derive = entry.derive or (lambda value: value)
        cells = [number(derive(*[figure(runs, corner, name, entry.bench) for name in names]),
                        entry.decimals) for corner in corners]
        shown = ", ".join(f"{entry.bench}.{name}" for name in names)
        where = source({}, [], run.cells)
        if entry.bench == "model":
            where += "; block runs of the model bench"
        lines.append([f"{entry.parameter} ({shown})"] + cells + [entry.unit, where])
    return list_table(["Parameter"] + corners + ["Unit", "Source"], lines,
                      [34] + [8] * len(corners) + [8, 18])


def corner_3db(low, high):
    """−3 dB frequency of two real poles, in their unit: |H|² = 1/2 at f² = x with
    x² + (p1² + p2²)x − p1²p2² = 0."""
    if not (low > 0 and high > 0):
        raise DatasheetError(f"poles {low} and {high} are not both positive")
    total = low ** 2 + high ** 2
    return math.sqrt((-total + math.sqrt(total ** 2 + 4 * low ** 2 * high ** 2)) / 2)


RECEIVER = [
    Entry("Input threshold after calibration, peak at the pins", ["threshold", "threshold_mismatch"],
          "trim frozen", 3),
    Entry("Input threshold after a 5 ms supply ramp with EN high", ["threshold_slow_ramp"], "", 3),
    Entry("Input threshold after a 5 ms supply ramp with EN high, slow and fast",
          ["threshold_slow_ramp_corners"], "", 3),
    Entry("Input threshold before calibration", ["threshold_uncalibrated"],
          "trim at mid-scale, no search", 3),
    Entry("Bit errors, 8-bit Manchester pattern", ["decode"], "4 kbit/s, 1 mV peak", 0),
    Entry("Extra DATA edges after READY", ["extra_edges"], "1 mV burst", 0),
    Entry("Missing DATA edges after READY", ["missing_edges"], "1 mV burst", 0),
    Entry("Bit errors of a host's edge-timing decode", ["edge_decode"],
          "1 mV burst, pulses of 1 or 2 half-bits within 25%", 0),
    Entry("Valid sampling window around 0.9 of a half-bit", ["decode_window"], "1 mV burst", 1),
    Entry("DATA edges with no carrier", ["quiet"], "2 ms after READY", 0),
    Entry("EN to READY, bias start-up included", ["ready"],
          "worst of 10 us and 500 us supply ramps and an EN pulse", 1),
    Entry("Bias start-up to 90% of its current", ["bias_startup"], "worst of EN step and supply ramp", 1),
    Entry("Active current, analog", ["active_current", "active_current_corners"],
          "after READY, no carrier; limit at tt", 2),
    Entry("Power-down current, analog", ["powerdown_current"],
          "EN low, worst of VDDD at VDD and 0.1 V above and below", 0),
    Entry("READY after a supply dip to 0.6 V for 100 us", ["brownout"], "EN high, from the supply's return", 1),
    Entry("Bit errors of a 4-bit burst after the dip", ["brownout_decode"], "1 mV peak", 0),
    Entry("Bit errors at 10 mV peak", ["decode_10mv"], "8-bit pattern, 4 kbit/s", 0),
]

CROSSINGS = [
    Entry("Bit errors at ff, 1.08 V, 105 C, passives bcs", ["decode_fast_hot_low_supply"], "1 mV burst", 0),
    Entry("Extra DATA edges at ff, 1.08 V, 105 C", ["extra_edges_fast_hot_low_supply"], "1 mV burst", 0),
    Entry("Bit errors at ss, 1.08 V, 105 C, passives wcs", ["decode_slow_hot"], "1 mV burst", 0),
    Entry("Extra DATA edges at ss, 1.08 V, 105 C", ["extra_edges_slow_hot"], "1 mV burst", 0),
    Entry("Extra DATA edges at ff, 1.32 V, −40 C, passives bcs", ["extra_edges_fast_cold"], "1 mV burst", 0),
    Entry("Missing DATA edges at ff, 1.08 V, 105 C", ["missing_edges_fast_hot_low_supply"], "1 mV burst", 0),
    Entry("Missing DATA edges at ss, 1.08 V, 105 C", ["missing_edges_slow_hot"], "1 mV burst", 0),
    Entry("Missing DATA edges at ff, 1.32 V, −40 C", ["missing_edges_fast_cold"], "1 mV burst", 0),
    Entry("Host's edge-timing decode at ff, 1.08 V, 105 C: bit errors", ["edge_decode_fast_hot_low_supply"],
          "1 mV burst", 0),
    Entry("Host's edge-timing decode at ss, 1.08 V, 105 C: bit errors", ["edge_decode_slow_hot"],
          "1 mV burst", 0),
]

# rows of DATA's edge delays and pulse widths, which the edges table shows with every decode run
EDGE_ROWS = ["rise_delay_max", "rise_delay_min", "fall_delay_max", "fall_delay_min", "delay_spread",
             "single_high_min", "single_high_max", "single_low_min", "single_low_max",
             "double_high_min", "double_high_max", "double_low_min", "double_low_max"]

DESIGN = [
    Entry("Gain from the pins to the multiplier gates, 125 kHz", ["gain_at_gates"], "", 1),
    Entry("I_B·R_B/(U_T·ln 8) of the bias core", ["bias_ratio"], "", 2),
    Entry("Comparator hysteresis at its input", ["comparator_hysteresis"], "", 2),
    Entry("Inversion coefficient, stage-1 pair", ["pair_inversion"], "", 4),
    Entry("Inversion coefficient, bias core diode", ["core_inversion"], "", 4),
    Entry("Inversion coefficient, multiplier core", ["squarer_inversion"], "", 4),
]

# the receiver's own bias: the model bench's block runs sit in the whole chain; the squarer
# bench's fixture has a bias of its own
PRINTED = [
    Printed("Trim code found by the search", "decode", "trim_code", 0, ""),
    Printed("Multiplier tail current I_T", "model", "tail_ua", 3, "uA"),
    Printed("Squarer conversion at the comparator input, R_L·I_T/(32(n·U_T)²)", "model",
            "conversion_uv_per_mv2", 2, "uV/mV2"),
    Printed("Trim code step at the comparator input, two units", "model", "unit_mv", 3, "mV",
            lambda unit: 2 * unit),
    Printed("Threshold step", "model", "threshold_units", 2, "trim units"),
    Printed("Low-pass −3 dB frequency", "model", ("pole_low_khz", "pole_high_khz"), 1, "kHz",
            corner_3db),
]

MULTIPLIER = [
    Entry("Conversion, mean output per square of gate amplitude", ["multiplier_conversion"], "", 2),
    Entry("Offset without mismatch, in trim units", ["multiplier_offset"], "", ".1e"),
]

MODEL_AND_LOGIC = [
    Entry("Model threshold against the transistors' at the same corner", ["model_agreement"], "", 1),
    Entry("Bit error rate at 0.6 mV peak with noise", ["ber_stretch"], "tt, 105 C", 5),
    Entry("Failures of the self-checking logic bench", ["logic_bench"], "", 0),
    Entry("Unknown outputs after reset", ["logic_reset"], "", 0),
    Entry("Routing violations, stock flow", ["logic_routing"], "", 0),
    Entry("Worst setup slack, slow and fast, 5% derate", ["logic_setup_slack"], "", 2),
    Entry("Worst hold slack, slow and fast, 5% derate", ["logic_hold_slack"], "", 2),
]


def overview(run, entries):
    """Value, limit, status and source of rows that have one value or none."""
    lines = []
    for entry in entries:
        name = entry.rows[0]
        row = run.row(name)
        values = run.values.get(name, [])
        if values:
            low, typical, high = summary(values, row)
            shown = [number(v, entry.decimals) for v in (low, typical, high) if v is not None]
            value = " to ".join(dict.fromkeys(shown))
        else:
            value = "not run"
        lines.append([entry.parameter, entry.conditions, value, row.get("unit", ""), limit_text(row),
                      run.status[name], run.source(name)])
    header = ["Parameter", "Conditions", "Value", "Unit", "Limit", "Status", "Source"]
    return list_table(header, lines, [34, 14, 10, 5, 10, 8, 14])


def further_rows(run, listed):
    """Rows of the configuration that no table above names, so that none is left out."""
    names = {name for entries in listed for entry in entries for name in entry.rows}
    entries = [Entry(row.get("about", row["name"]), [row["name"]], "", ".4g")
               for row in run.config["rows"] if row["name"] not in names]
    if not entries:
        return ["Every row of the configuration is listed above."]
    return overview(run, entries)


def ready_table(run):
    runs = bench_figures(run.folder, "ready")
    lines = []
    for corner in run.corner_names():
        if corner not in runs:
            raise DatasheetError(f"no ready run at {corner}")
        cells = [number(figure(runs, corner, name, "ready"), 1)
                 for name in ("ramp10_us", "ramp500_us", "enable_us", "ready_us")]
        lines.append([corner] + cells)
    header = ["Corner", "10 us supply ramp (us)", "500 us supply ramp (us)",
              "EN low for one cycle in mid-search (us)", "Worst (us)"]
    return list_table(header, lines, [10, 18, 18, 22, 12])


def powerdown_table(run):
    runs = bench_figures(run.folder, "powerdown")
    corner = next(iter(run.row("powerdown_current").get("corners", ["fast"])))
    figures = [("Analog blocks, VDDD at VDD", "off_equal_na"),
               ("Analog blocks, VDDD 0.1 V above VDD", "off_vddd_above_na"),
               ("Analog blocks, VDDD 0.1 V below VDD", "off_vddd_below_na"),
               ("Logic buffers on VDDD, VDDD at VDD", "digital_off_na"),
               ("Logic buffers on VDDD, VDDD 0.1 V above VDD", "digital_vddd_above_na"),
               ("Logic buffers on VDDD, VDDD 0.1 V below VDD", "digital_vddd_below_na")]
    source = run.source("powerdown_current")
    lines = [[text, number(figure(runs, corner, name, "powerdown"), 0), source] for text, name in figures]
    leakage = run.values.get("logic_leakage", [])
    lines.append(["Logic leakage from the library (flow.leakage_nw)",
                  number(leakage[0].value, 1) + " nW" if leakage else "not run", run.source("logic_leakage")])
    return list_table([f"Current at {corner}, EN low", "nA", "Source"], lines, [50, 12, 20])


def noise_table(run):
    """Figures named with "noise" printed by the model's benches."""
    lines = []
    for bench in ("model", "ber"):
        for where, figures in bench_figures(run.folder, bench).items():
            for name, value in figures.items():
                if "noise" in name:
                    lines.append([f"{bench}.{name}", where, f"{value:.4g}", "model (.noise estimate)"])
    if not lines:
        lines = [["input-referred noise", "", "not run", "model (.noise estimate)"]]
    return list_table(["Figure", "Where", "Value", "Source"], lines, [34, 14, 12, 22])


# DATA's edges from the decode bench's runs, against corner, crossing and amplitude

EDGE_RANGES = [("Rise delay", "rise_delay"), ("Fall delay", "fall_delay")]
EDGE_WIDTHS = [("1 on", "single_high"), ("1 off", "single_low"), ("2 on", "double_high"),
               ("2 off", "double_low")]


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
               "g": 1e9}


def spice_number(text):
    """A number as a run folder spells it: 0.01, 10m or 1e-2."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if match is None:
        raise ValueError(text)
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def place_text(where, corners):
    """A run folder's name in words: tt_amp_0.01_vdd_1.08 is "tt, 10 mV, 1.08 V"."""
    corner = max((name for name in corners if where == name or where.startswith(name + "_")),
                 key=len, default=None)
    if corner is None:
        raise DatasheetError(f"decode run {where!r} is at no corner of the configuration")
    words = where[len(corner) + 1:].split("_") if where != corner else []
    if len(words) % 2:
        raise DatasheetError(f"decode run {where!r}: cannot read its parameters")
    settings = dict(zip(words[0::2], words[1::2]))
    try:
        amplitude = spice_number(settings.pop("amp", "1e-3"))
        parts = [corner, f"{amplitude * 1e3:g} mV"]
        if "vdd" in settings:
            parts.append(f"{spice_number(settings.pop('vdd')):g} V")
        if "temp" in settings:
            parts.append(f"{spice_number(settings.pop('temp')):g} C".replace("-", "−"))
    except ValueError:
        raise DatasheetError(f"decode run {where!r}: a parameter is not a number") from None
    parts += [f"{key} = {value}" for key, value in settings.items()]
    return ", ".join(parts)


def span(figures, name, decimals=1):
    """"least to worst" of a figure printed as NAME_min_us and NAME_max_us; "none" where the
    run had no such edge or pulse."""
    low, high = figures.get(f"{name}_min_us"), figures.get(f"{name}_max_us")
    if low is None and high is None:
        return "none"
    if low is None or high is None:
        raise DatasheetError(f"only one end of {name} was printed")
    return f"{number(low, decimals)} to {number(high, decimals)}"


def edge_line(figures, where, corners, label):
    if "edge_bit_errors" not in figures:
        raise DatasheetError(f"the decode run at {where} ({label}) printed no edge figures")
    line = [place_text(where, corners)]
    line += [span(figures, name) for _, name in EDGE_RANGES]
    spread = figures.get("delay_spread_us")
    line.append("none" if spread is None else number(spread, 1))
    line += [span(figures, name) for _, name in EDGE_WIDTHS]
    for name in ("edge_bit_errors", "bit_errors", "missing_edges", "extra_edges"):
        line.append(number(figures[name], 0) if name in figures else "none")
    return line + [label]


def natural_key(where):
    """A folder's name as words and numbers, so that 2m sorts before 10m and 100m."""
    key = []
    for word in where.split("_"):
        try:
            key.append((0, spice_number(word), ""))
        except ValueError:
            key.append((1, 0.0, word))
    return key


def decode_places(folder, corners):
    """A run's decode folders: the corners in their order, then the rest by name, numbers by
    value."""
    runs = bench_figures(folder, "decode")
    order = [c for c in corners if c in runs] + sorted((w for w in runs if w not in corners),
                                                       key=natural_key)
    return [(where, runs[where]) for where in order]


def edges_table(run, label, overloads=(), overload_label=None):
    """Edge delays, pulse widths and the host's decode of every decode run in the receiver's run
    and in the given make overload folders, each line naming its run."""
    corners = run.corner_names()
    lines = [edge_line(figures, where, corners, label)
             for where, figures in decode_places(run.folder, corners)]
    if not lines:
        raise DatasheetError("the run holds no decode run")
    if overloads and not overload_label:
        raise DatasheetError("name the make overload record with its label")
    for folder in overloads:
        places = decode_places(folder, corners)
        if not places:
            raise DatasheetError(f"{folder} holds no decode run")
        lines += [edge_line(figures, where, corners, overload_label) for where, figures in places]
    header = (["Where"] + [f"{text} (us)" for text, _ in EDGE_RANGES] + ["Spread (us)"]
              + [f"{text} (us)" for text, _ in EDGE_WIDTHS]
              + ["Host's bit errors", "Sampled bit errors", "Missing edges", "Extra edges", "Run"])
    return list_table(header, lines, [14, 8, 8, 6, 8, 8, 8, 8, 6, 6, 6, 6, 8])


def trim_codes(run):
    """Trim codes found by the search: decode runs at the corners, threshold runs of the samples."""
    decode = bench_figures(run.folder, "decode")
    threshold = bench_figures(run.folder, "threshold")
    corners = {corner: int(figure(decode, corner, "trim_code", "decode")) for corner in run.corner_names()}
    samples = [int(figures["trim_code"]) for where, figures in threshold.items()
               if "sample" in where and "trim_code" in figures]
    if not samples:
        raise DatasheetError("no trim code in the threshold runs of the mismatch samples")
    return corners, samples


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        report["verdict"], report["figures"], report["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    return report


def layout_table(multiplier):
    """The drawn multiplier's size and checks, from its configuration's report."""
    report = read_report(multiplier.folder)
    figures = report["figures"]

    def check(name):
        items = report["checks"].get(name, {}).get("items", [])
        if not items:
            raise DatasheetError(f"the multiplier's report has no {name} check")
        return "; ".join(f"{item['text']} ({item['status']})" for item in items)

    try:
        lines = [["Area", number(figures["multiplier.area_um2"], 0), "um²"],
                 ["Extracted wiring capacitance", number(figures["multiplier.wiring_fF"], 0), "fF"]]
    except KeyError as error:
        raise DatasheetError(f"the multiplier's report has no figure {error}") from None
    faults = report["checks"].get("faults", {}).get("items", [])
    if not faults:
        raise DatasheetError("the multiplier's report has no planted fault")
    caught = "; ".join(f"{item['name']}, {item['text'].split(':')[0]} ({item['status']})" for item in faults)
    lines += [["DRC, the kit's deck", check("drc"), ""],
              ["LVS against the schematic", check("lvs"), ""],
              ["Planted layout fault", caught, ""],
              ["Verdict of its configuration", f"SIGNOFF {report['verdict']}", ""]]
    return list_table(["Drawn multiplier", "Value", "Unit"], lines, [30, 60, 10])


def substitutions(run, label):
    corners, samples = trim_codes(run)
    pairs = [("run", label),
             ("codes_corners", ", ".join(f"{code} at {corner}" for corner, code in corners.items())),
             ("codes_samples", f"{min(samples)} to {max(samples)}"),
             ("samples", str(len(samples))),
             ("verdict", f"SIGNOFF {read_report(run.folder)['verdict']}")]
    return [f".. |{name}| replace:: {text}" for name, text in pairs]


def section(name, lines):
    return [f".. begin {name}", ""] + lines + ["", f".. end {name}", ""]


def tables(run, multiplier, label, overloads=(), overload_label=None):
    out = [f".. Generated by tools/datasheet.py from the {label}; edit the script, not this file.", ""]
    out += section("substitutions", substitutions(run, label))
    out += section("receiver", characteristics(run, RECEIVER))
    out += section("crossings", overview(run, CROSSINGS))
    out += section("design", per_corner(run, DESIGN, PRINTED))
    if multiplier is not None:
        out += section("multiplier", per_corner(multiplier, MULTIPLIER))
        out += section("layout", layout_table(multiplier))
    out += section("model", overview(run, MODEL_AND_LOGIC))
    # decode_typical is the decode row's tt run again, the leakage stands in the power-down table
    # and the edge rows in the edges table
    shown_elsewhere = [Entry("", ["decode_typical", "logic_leakage"] + EDGE_ROWS, "", 0)]
    out += section("further", further_rows(run, [RECEIVER, CROSSINGS, DESIGN, MODEL_AND_LOGIC,
                                                 shown_elsewhere]))
    out += section("edges", edges_table(run, label, overloads, overload_label))
    out += section("ready", ready_table(run))
    out += section("powerdown", powerdown_table(run))
    out += section("noise", noise_table(run))
    return "\n".join(out)


# plots

def corner_label(corner):
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)"


def new_figure(rows=1, sharex=True, ratios=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure_, axes = plt.subplots(rows, 1, figsize=(8, 5), dpi=100, sharex=sharex,
                                 gridspec_kw={"height_ratios": ratios} if ratios else None)
    return plt, figure_, axes


def save(plt, figure_, path, label):
    figure_.text(0.99, 0.005, label, ha="right", va="bottom", fontsize=7, color="0.4")
    figure_.tight_layout(rect=(0, 0.02, 1, 1))
    figure_.savefig(path)
    plt.close(figure_)
    print(f"{path}: {Path(path).stat().st_size // 1024} kB")


def plot_threshold(run, path, label):
    """Threshold against each corner's temperature: corners, samples, uncalibrated, model."""
    plt, figure_, axes = new_figure()
    corners = run.config["corners"]
    temperature = {corner["name"]: corner["temp"] for corner in corners}
    row = run.row("threshold")
    axes.axhspan(row["min"], row["max"], color="0.93", label="specification window")

    def points(name):
        return [(temperature[v.where], v.value) for v in run.values.get(name, []) if v.where in temperature]

    calibrated = sorted(points("threshold"))
    if len(calibrated) != len(corners):
        raise DatasheetError("the threshold row lacks a corner")
    axes.plot(*zip(*calibrated), "o-", color="C0", label="after calibration")
    logged = "threshold_mismatch" not in run.values
    samples = [v.value for v in row_values(run, "threshold_mismatch")]
    if samples:
        axes.plot([temperature["tt"]] * len(samples), samples, "_", color="C0", markersize=14,
                  label=f"after calibration, {len(samples)} mismatch samples at tt"
                  + (" (testbench logs)" if logged else ""))
    uncalibrated = sorted(points("threshold_uncalibrated"))
    if uncalibrated:
        axes.plot(*zip(*uncalibrated), "s--", color="C1", mfc="none", label="before calibration")
    model = bench_figures(run.folder, "model")
    modelled = sorted((temperature[where], figures["threshold_mv"]) for where, figures in model.items()
                      if where in temperature and "threshold_mv" in figures)
    if modelled:
        axes.plot(*zip(*modelled), "x:", color="C2", markersize=9, label="model")
    for corner in corners:
        axes.annotate(corner_label(corner), (corner["temp"], 0.25), textcoords="offset points",
                      xytext=(0, 4), ha="center", fontsize=8, color="0.3")
    axes.set_xlabel("temperature of the corner (C)")
    axes.set_ylabel("input threshold, peak (mV)")
    axes.set_ylim(0.25, 0.85)
    axes.set_title("Input threshold at the corners (schematic, multiplier extracted"
                   + ("; model)" if modelled else ")"), fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    save(plt, figure_, path, label)


def periods(time, pins, output, start, end):
    """Pin amplitude (peak) and mean output over each whole carrier period in (start, end)."""
    steps = 64
    count = int((end - start) * CARRIER_HZ)
    amplitude, mean = [], []
    for k in range(count):
        grid = start + (k + np.arange(steps) / steps) / CARRIER_HZ
        carrier = np.interp(grid, time, pins)
        carrier = carrier - carrier.mean()
        amplitude.append(math.sqrt(2.0 * float(np.mean(carrier ** 2))))
        mean.append(float(np.mean(np.interp(grid, time, output))))
    return np.array(amplitude), np.array(mean)


def held_points(folder):
    post = Path(folder) / "post.log"
    if not post.is_file():
        raise DatasheetError(f"no post.log in {folder}")
    for line in post.read_text().splitlines():
        match = HELD_LINE.match(line)
        if match:
            return [float(group) for group in match.groups()]
    raise DatasheetError(f"no held points in {post}")


def plot_squarer(run, path, label):
    """Filtered output against the square of the pin amplitude, threshold deck at each corner."""
    plt, figure_, axes = new_figure()
    ramp_start, ramp_end = run.bench_arguments("threshold", "--ramp-us", 2)
    for k, corner in enumerate(run.config["corners"]):
        folder = run.folder / "spec" / "threshold" / corner["name"]
        try:
            wave = load(folder / "threshold.dat",
                        ["v(inp)", "v(inn)", "v(xdut.filtp)", "v(xdut.filtn)"])
        except WaveformError as error:
            raise DatasheetError(str(error)) from None
        amplitude, output = periods(wave["time"], wave["v(inp)"] - wave["v(inn)"],
                                    wave["v(xdut.filtp)"] - wave["v(xdut.filtn)"],
                                    ramp_start * 1e-6, ramp_end * 1e-6)
        a1, v1, a2, v2, trip = held_points(folder)
        colour = f"C{k}"
        axes.plot((amplitude * 1e3) ** 2, output * 1e3, ".", color=colour, markersize=3,
                  label=f"{corner_label(corner)}, ramp")
        axes.plot([a1 ** 2, a2 ** 2], [v1, v2], "o", color=colour, mfc="none", markersize=8)
        squares = np.linspace(0, 0.85, 50)
        slope = (v2 - v1) / (a2 ** 2 - a1 ** 2)
        axes.plot(squares, v1 + slope * (squares - a1 ** 2), "-", color=colour, linewidth=0.8)
        axes.axhline(trip, color=colour, linestyle=":", linewidth=0.8)
    axes.plot([], [], "ko", mfc="none", label="held points and their line")
    axes.plot([], [], "k:", label="trip level")
    axes.set_xlabel("square of the pin amplitude (mV²)")
    axes.set_ylabel("filtered squarer output (mV)")
    axes.set_xlim(0, 0.85)
    axes.set_title("Squarer law, threshold deck with the trim frozen (schematic, multiplier extracted)",
                   fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    save(plt, figure_, path, label)


def plot_burst(run, path, label):
    """Calibration and the 1 mV burst at tt: pins, filtered output, DATA and READY."""
    dat = run.folder / "spec" / "decode" / "tt" / "decode.dat"
    try:
        wave = load(dat, ["v(data)", "v(ready)", "v(envelope)"])
    except WaveformError as error:
        raise DatasheetError(str(error)) from None
    extra = ["v(inp)", "v(inn)", "v(xdut.filtp)", "v(xdut.filtn)"]
    try:
        wave.update(load(dat, extra))
        analog = True
    except WaveformError:
        analog = False
    time = wave["time"] * 1e3
    plt, figure_, axes = new_figure(3 if analog else 1, ratios=[1, 1, 1] if analog else None)
    axes = list(axes) if analog else [axes]
    if analog:
        axes[0].plot(time, (wave["v(inp)"] - wave["v(inn)"]) * 1e3, color="C0", linewidth=0.3)
        axes[0].set_ylabel("pins (mV)")
        axes[1].plot(time, (wave["v(xdut.filtp)"] - wave["v(xdut.filtn)"]) * 1e3, color="C1",
                     linewidth=0.8)
        axes[1].set_ylabel("filtered (mV)")
    vdd = max(float(np.max(wave["v(ready)"])), 1e-3)
    last = axes[-1]
    last.fill_between(time, 0, wave["v(envelope)"] * vdd, color="0.88", label="carrier on")
    last.plot(time, wave["v(data)"], color="C3", linewidth=1, label="DATA")
    last.plot(time, wave["v(ready)"], color="C2", linewidth=1, linestyle="--", label="READY")
    last.set_ylabel("V")
    last.set_xlabel("time (ms)")
    last.legend(fontsize=8, loc="center left", ncol=3)
    for ax in axes:
        ax.grid(alpha=0.3)
    ready = first_crossing(wave["time"], wave["v(ready)"], vdd / 2)
    if ready is not None:
        for ax in axes:
            ax.axvline(ready * 1e3, color="C2", linewidth=0.6, linestyle=":")
    axes[0].set_title("Calibration and the 8-bit burst, 1 mV peak, tt (schematic, multiplier extracted)",
                      fontsize=10)
    save(plt, figure_, path, label)


def sweep(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise DatasheetError(f"no run.log in {folder}")
    points = {}
    for line in log.read_text(errors="replace").splitlines():
        match = SWEEP_LINE.match(line)
        if match:
            points[int(match.group(1))] = float(match.group(2))
    if sorted(points) != list(range(TRIM_CODES)):
        raise DatasheetError(f"{log}: the trim sweep does not hold codes 0 to {TRIM_CODES - 1}")
    return [points[code] for code in range(TRIM_CODES)]


def plot_trim(run, path, label):
    """Filtered output against trim code with the threshold off, squarer bench."""
    plt, figure_, axes = new_figure()
    runs = bench_figures(run.folder, "squarer")
    for k, corner in enumerate(run.config["corners"]):
        outputs = sweep(run.folder / "spec" / "squarer" / corner["name"])
        step = figure(runs, corner["name"], "thr_step_mv", "squarer")
        axes.plot(range(TRIM_CODES), outputs, "o-", color=f"C{k}", markersize=3,
                  label=f"{corner_label(corner)}, threshold step {step:.2f} mV")
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("filtered output at the comparator (mV)")
    axes.set_xlim(-0.5, TRIM_CODES - 0.5)
    axes.set_title("Trim transfer with the threshold off, squarer bench (schematic, multiplier extracted)",
                   fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(plt, figure_, path, label)


PLOTS = [("threshold_temperature.png", plot_threshold), ("squarer_law.png", plot_squarer),
         ("burst.png", plot_burst), ("trim_transfer.png", plot_trim)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="the receiver's run folder (build/signoff/lfwake)")
    parser.add_argument("--label", required=True, help='the run named in every table and plot')
    parser.add_argument("--config", default=str(ROOT / "signoff" / "lfwake.toml"))
    parser.add_argument("--multiplier", help="the drawn multiplier's run folder")
    parser.add_argument("--multiplier-config", default=str(ROOT / "signoff" / "multiplier.toml"))
    parser.add_argument("--tables", help="the include file to write")
    parser.add_argument("--overload", nargs="*", default=[],
                        help="make overload's run folders (build/overload/tt ...)")
    parser.add_argument("--overload-label", help="the run that made the overload folders")
    parser.add_argument("--plots", help="the folder for the PNGs")
    args = parser.parse_args(argv)
    try:
        run = Run(args.run, args.config)
        multiplier = Run(args.multiplier, args.multiplier_config) if args.multiplier else None
        if args.tables:
            text = tables(run, multiplier, args.label, args.overload, args.overload_label)
            Path(args.tables).write_text(text)
            print(f"{args.tables}: written")
        if args.plots:
            Path(args.plots).mkdir(parents=True, exist_ok=True)
            for name, plot in PLOTS:
                plot(run, Path(args.plots) / name, args.label)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
