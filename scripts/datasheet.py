#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py  datasheet tables and plots from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import difflib
import hashlib
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "scripts/datasheet.py"

DEFAULT_RUN    = "build/signoff/railclamp"
DEFAULT_CONFIG = "signoff/railclamp.toml"
TABLES_DIR     = "doc/generated"
PLOTS_DIR      = "doc/plots"

SIGNIFICANT   = 3
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Status")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
MODES         = ("std", "fast")
MODE_NAMES    = {"std": "standard", "fast": "fast"}

RELEASE_RSRC      = 1.0
RELEASE_PLOT_RSRC = 24.0
RAMP_FIGURES      = ("ramp_std_min_us", "ramp_fast_min_us")
RELEASE_FIGURES   = ("gate_fall_std_us", "gate_fall_fast_us", "trip_std", "trip_fast",
                     "fall_std", "fall_fast", "lock_off_std", "lock_off_fast")
SECOND_PULSE_FIGURES = ("sweep_vdd_peak_std_v", "sweep_vdd_peak_fast_v", "sweep_firings_std",
                        "sweep_firings_fast", "sweep_trip_std_us", "sweep_trip_fast_us",
                        "sweep_fall_std_us", "sweep_fall_fast_us")
MODEL_FIGURES     = ("model_vdd_peak_std_v", "vdd_peak_std_v", "model_vdd_peak_fast_v",
                     "vdd_peak_fast_v", "peak_error_pct", "model_vclamp_1a_v", "vclamp_1a_v",
                     "model_idd_std_na", "idd_std_na", "model_ontime_std_us", "model_ontime_fast_us")

# corners of each plot
LEAKAGE_CORNERS = ("tt", "ff_hot")
CLAMP_CORNERS   = ("tt", "ss_hot")
PULSE_CORNER    = "ss_hot"
RELEASE_CORNER  = "tt"

FIGURE_SIZE = (6, 4)
DPI         = 100
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class DatasheetError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: not finite: {text!r}")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    return path.read_text()

# ============================================================================
# Configuration
# ============================================================================


def load_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None


def load_config(path):
    """Corners, rows and cells of a configuration, included files first.

    Paths in a configuration are relative to the project root, as signoff
    reads them.
    """
    path = ROOT / path
    own = load_toml(path)
    includes = own.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    parts = [load_config(include) for include in includes]

    config = {"corners": [], "specs": [], "cells": []}
    for part in parts:
        for key in config:
            config[key].extend(part[key])
    config["corners"].extend(corner["name"] for corner in own.get("corner", []))
    config["specs"].extend(own.get("spec", []))
    config["cells"].extend(own.get("cell", []))

    names = [spec["name"] for spec in config["specs"]]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{shown(path)}: a row name is repeated")
    return config


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"<= {high:g}"
    if low is not None:
        return f">= {low:g}"
    raise DatasheetError(f"row {spec['name']} has neither min nor max")

# ============================================================================
# Run folder
# ============================================================================


class Run:
    def __init__(self, folder, config_path):
        self.folder = Path(folder)
        self.config_path = config_path
        if not self.folder.is_dir():
            raise DatasheetError(f"{shown(self.folder)}: no such run folder")
        self.spec = self.folder / "spec"
        if not self.spec.is_dir():
            raise DatasheetError(f"{shown(self.folder)}: no spec folder")
        self.config = load_config(config_path)
        self.report = self.folder / "report.json"
        self.kind = "signoff run" if self.report.is_file() else "signoff sim"
        if self.report.is_file():
            check_report(self.report, config_path)
        self.values = read_values(self.spec / "values.csv")
        self.table = read_table(self.spec / "table.md")

    @property
    def name(self):
        return f"{self.kind} {shown(ROOT / self.config_path)}"

    def header(self):
        return (f".. Generated by {SCRIPT} from {shown(self.folder)} "
                f"({self.name}), do not edit.\n")

    def bench_dir(self, bench):
        path = self.spec / bench
        if not path.is_dir():
            raise DatasheetError(f"{shown(path)}: bench {bench} is not in the run")
        return path

    def corner_dir(self, bench, corner):
        path = self.bench_dir(bench) / corner
        if not path.is_dir():
            raise DatasheetError(f"{shown(path)}: bench {bench} did not run at {corner}")
        return path

    def point_dir(self, bench, corner, parameter, value):
        """The run of one corner at one `at` point, whatever way the value is written."""
        pattern = re.compile(rf"^{re.escape(corner)}_{re.escape(parameter)}_([-+0-9.eE]+)$")
        found = [path for path in sorted(self.bench_dir(bench).iterdir())
                 if (match := pattern.match(path.name)) and float(match.group(1)) == value]
        if len(found) != 1:
            raise DatasheetError(f"{shown(self.bench_dir(bench))}: {len(found)} runs at "
                                 f"{corner} with {parameter} = {value:g}, expected one")
        return found[0]

    def row_value(self, name, where):
        entries = [entry for entry in self.values
                   if entry["row"] == name and entry["where"] == where]
        if len(entries) != 1:
            raise DatasheetError(f"values.csv: {len(entries)} values of row {name} at {where}, "
                                 "expected one")
        return entries[0]["value"]

    def figure_row(self, figure):
        """The row that judges a figure at the plain corners."""
        for spec in self.config["specs"]:
            if spec.get("figure") == figure and "at" not in spec and "samples" not in spec:
                return spec
        raise DatasheetError(f"{shown(ROOT / self.config_path)}: no row judges {figure}")

    def netlist(self, bench):
        """The netlist that the rows of one bench ran on, as a plot footnote."""
        rows = {spec["name"] for spec in self.config["specs"]
                if spec.get("figure", "").split(".")[0] == bench}
        kinds = {entry["netlist"] for entry in self.values if entry["row"] in rows}
        if len(kinds) != 1:
            raise DatasheetError(f"values.csv: rows of bench {bench} ran on "
                                 f"{len(kinds)} kinds of netlist, expected one")
        return netlist_words(kinds.pop(), self.config["cells"])


def check_report(path, config_path):
    """A whole run must be of this configuration and of the project files as they are now."""
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    if report.get("name") != Path(config_path).stem:
        raise DatasheetError(f"{shown(path)}: run of {report.get('name')}, "
                             f"not of {config_path}")
    # Files under build/ are left out, because a GDS holds the time it was written.
    changed = []
    for name, digest in report.get("inputs", {}).items():
        if Path(name).parts[0] == "build":
            continue
        source = (ROOT / name).resolve()
        if not source.is_file() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            changed.append(shown(source))
    if changed:
        raise DatasheetError(f"{shown(path)}: the run is older than "
                             + ", ".join(sorted(changed)))


def block_netlist(kind, cells):
    """extracted or schematic, from the netlist column of values.csv."""
    if kind == "schematic":
        return "schematic"
    if kind != "configured":
        raise DatasheetError(f"values.csv: unknown netlist {kind!r}")
    drawn = [cell["name"] for cell in cells if cell.get("extracted") or cell.get("layout")]
    if cells and len(drawn) == len(cells):
        return "extracted"
    if not drawn:
        return "schematic"
    raise DatasheetError("blocks " + ", ".join(drawn) + " are extracted and the others are not")


def netlist_words(kind, cells):
    return f"blocks {block_netlist(kind, cells)}, bus estimated"


def read_values(path):
    if not Path(path).is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in VALUE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{shown(path)}: no column " + ", ".join(missing))
        values = []
        for line, entry in enumerate(reader, start=2):
            if None in entry or any(entry[name] is None for name in VALUE_COLUMNS):
                raise DatasheetError(f"{shown(path)}:{line}: unparsed line")
            values.append({"row": entry["row"], "where": entry["where"], "unit": entry["unit"],
                           "netlist": entry["netlist"],
                           "value": number(entry["value"], f"{shown(path)}:{line}")})
    if not values:
        raise DatasheetError(f"{shown(path)}: no values")
    return values


def read_table(path):
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{shown(path)}: no table")

    def cells(line, line_number):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{shown(path)}:{line_number}: unparsed line")
        return [cell.strip() for cell in line[1:-1].split("|")]

    header = cells(lines[0], 1)
    missing = [name for name in TABLE_COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{shown(path)}: no column " + ", ".join(missing))
    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        fields = cells(line, line_number)
        if len(fields) != len(header):
            raise DatasheetError(f"{shown(path)}:{line_number}: {len(fields)} cells, "
                                 f"expected {len(header)}")
        rows.append(dict(zip(header, fields)))
    if not rows:
        raise DatasheetError(f"{shown(path)}: no rows")
    return rows


def printed_figures(path, names):
    """Figures printed as 'name = value' in an ngspice or command log, each once."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise DatasheetError(f"{shown(path)}: {match.group(1)} printed twice")
        found[match.group(1)] = number(match.group(2), shown(path))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{shown(path)}: no " + ", ".join(missing))
    return found


def json_figures(path, names):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    missing = [name for name in names if name not in data]
    if missing:
        raise DatasheetError(f"{shown(path)}: no " + ", ".join(missing))
    return {name: number(data[name], shown(path)) for name in names}


def wrdata_columns(path, names):
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{shown(path)}: no data")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{shown(path)}: no column " + ", ".join(missing))
    columns = {name: [] for name in names}
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise DatasheetError(f"{shown(path)}:{line_number}: {len(line)} fields, "
                                 f"expected {len(header)}")
        for name in names:
            columns[name].append(number(line[header.index(name)], f"{shown(path)}:{line_number}"))
    return columns

# ============================================================================
# Numbers and tables
# ============================================================================


def significant(value, digits=SIGNIFICANT):
    """A figure rounded to a few significant digits, in plain notation where it is short."""
    if value == 0:
        return "0"
    rounded = float(f"{value:.{digits}g}")
    exponent = math.floor(math.log10(abs(rounded)))
    if -4 <= exponent < 6:
        return f"{rounded:.{max(0, digits - 1 - exponent)}f}"
    return f"{rounded:.{digits - 1}e}"


def rst_table(header, rows):
    widths = [max(len(str(line[column])) for line in [header, *rows])
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    for cells in rows:
        if not str(cells[0]).strip():
            raise DatasheetError("a table row starts with an empty cell")
    return "\n".join([rule, line(header), rule, *map(line, rows), rule]) + "\n"

# ============================================================================
# Rows table
# ============================================================================


def limits_of_table(text, where):
    """'at least 0.3, at most 3' as (0.3, 3)."""
    low = high = None
    for part in text.split(","):
        match = re.fullmatch(r"\s*at (least|most) (\S+)\s*", part)
        if not match:
            raise DatasheetError(f"{where}: unparsed limit {text!r}")
        if match.group(1) == "least":
            low = number(match.group(2), where)
        else:
            high = number(match.group(2), where)
    return low, high


def status_of_table(text, spec):
    """met, unmet or stretch unmet, and whether the row ran on the schematic."""
    name = spec["name"]
    schematic = text.endswith(" on the schematic")
    base = text.removesuffix(" on the schematic")
    stretch = base.endswith(" (stretch)")
    base = base.removesuffix(" (stretch)")
    if text == "not measured":
        raise DatasheetError(f"table.md: row {name} is not measured")
    if base not in ("met", "missed"):
        raise DatasheetError(f"table.md: row {name} has the unknown status {text!r}")
    if stretch and not spec.get("stretch"):
        raise DatasheetError(f"table.md: row {name} is a stretch row in the run only")
    words = "met" if base == "met" else "unmet"
    if spec.get("stretch"):
        words = f"stretch {words}"
    return words, schematic


def rows_table(run):
    by_about = {}
    for spec in run.config["specs"]:
        key = spec.get("about") or spec["name"]
        if key in by_about:
            raise DatasheetError(f"rows {by_about[key]['name']} and {spec['name']} "
                                 "have the same about text")
        by_about[key] = spec

    seen = set()
    lines = []
    for entry in run.table:
        spec = by_about.get(entry["Row"])
        if spec is None:
            raise DatasheetError(f"table.md: row {entry['Row']!r} is not in "
                                 f"{run.config_path}")
        name = spec["name"]
        if name in seen:
            raise DatasheetError(f"table.md: row {name} appears twice")
        seen.add(name)

        status, schematic = status_of_table(entry["Status"], spec)
        low, high = limits_of_table(entry["Limit"], f"table.md: row {name}")
        if (low, high) != (spec.get("min"), spec.get("max")):
            raise DatasheetError(f"table.md: row {name} has the limit {entry['Limit']!r}, "
                                 f"which differs from {run.config_path}")
        unit = spec.get("unit", "")
        if entry["Unit"] != unit:
            raise DatasheetError(f"table.md: row {name} is in {entry['Unit']!r}, not {unit!r}")

        entries = [value for value in run.values if value["row"] == name]
        if not entries:
            raise DatasheetError(f"values.csv: no value of row {name}")
        worst = run.row_value(name, entry["Where"])
        if not math.isclose(worst, number(entry["Worst"], f"table.md: row {name}"),
                            rel_tol=1e-4, abs_tol=1e-15):
            raise DatasheetError(f"table.md: worst of row {name} is not its value in values.csv")
        same = len(entries) > 1 and all(value["value"] == worst for value in entries)
        where = "every run" if same else entry["Where"]

        kinds = {value["netlist"] for value in entries}
        if len(kinds) != 1:
            raise DatasheetError(f"values.csv: row {name} ran on more than one netlist")
        kind = kinds.pop()
        if schematic != (kind == "schematic"):
            raise DatasheetError(f"row {name}: table.md and values.csv differ on the netlist")
        if spec["figure"].startswith("model."):
            source = "model"
        else:
            source = block_netlist(kind, run.config["cells"])

        lines.append([name, spec.get("about", ""), limit_text(spec), significant(worst),
                      unit, where, status, source])

    missing = [spec["name"] for spec in run.config["specs"] if spec["name"] not in seen]
    if missing:
        raise DatasheetError("table.md: no row " + ", ".join(missing))
    header = ["Row", "About", "Limit", "Worst", "Unit", "Corner", "Status", "Source"]
    return rst_table(header, lines)

# ============================================================================
# Corner tables
# ============================================================================


def ramps_table(run):
    lines = []
    for corner in run.config["corners"]:
        figures = printed_figures(run.corner_dir("ramp_std", corner) / "command.log",
                                  RAMP_FIGURES)
        lines.append([corner, *(significant(figures[name]) for name in RAMP_FIGURES)])
    header = ["Corner", "Standard mode, fastest ramp (us)", "Fast mode, fastest ramp (us)"]
    return rst_table(header, lines)


def release_figures(run, corner):
    folder = run.point_dir("release", corner, "rsrc", RELEASE_RSRC)
    return printed_figures(folder / "run.log", RELEASE_FIGURES)


def model_figures(run, corner):
    return json_figures(run.corner_dir("model", corner) / "model_figures.json", MODEL_FIGURES)


def ontime_values(run, corner):
    """On-time of each mode, transistors and model."""
    figures = model_figures(run, corner)
    values = {}
    for mode in MODES:
        row = run.figure_row(f"ontime.ontime_{mode}_us")
        values[mode] = run.row_value(row["name"], corner)
        values[f"model_{mode}"] = figures[f"model_ontime_{mode}_us"]
    return values


def ontime_table(run):
    lines = []
    for corner in run.config["corners"]:
        ontime = ontime_values(run, corner)
        release = release_figures(run, corner)
        lines.append([corner, *map(significant, (
            ontime["std"], ontime["model_std"], ontime["fast"], ontime["model_fast"],
            release["gate_fall_std_us"], release["gate_fall_fast_us"],
            *(1e6 * (release[f"lock_off_{mode}"] - release[f"trip_{mode}"]) for mode in MODES)))])
    header = ["Corner", "On-time, standard (us)", "Model (us)", "On-time, fast (us)",
              "Model (us)", "Gate fall, standard (us)", "Gate fall, fast (us)",
              "Lockout, standard (us)", "Lockout, fast (us)"]
    return rst_table(header, lines)


def model_table(run):
    lines = []
    for corner in run.config["corners"]:
        figures = model_figures(run, corner)
        lines.append([corner, *(significant(figures[name]) for name in (
            "model_vdd_peak_std_v", "vdd_peak_std_v", "model_vdd_peak_fast_v", "vdd_peak_fast_v",
            "peak_error_pct", "model_vclamp_1a_v", "vclamp_1a_v",
            "model_idd_std_na", "idd_std_na"))])
    header = ["Corner", "Peak, standard, model (V)", "Transistors (V)", "Peak, fast, model (V)",
              "Transistors (V)", "Peak error (%)", "Clamp at 1 A, model (V)", "Transistors (V)",
              "Leakage, standard, model (nA)", "Transistors (nA)"]
    return rst_table(header, lines)


def second_pulse_table(run):
    lines = []
    for corner in run.config["corners"]:
        figures = printed_figures(run.corner_dir("second_pulse", corner) / "command.log",
                                  SECOND_PULSE_FIGURES)
        lines.append([corner, *(f"{figures[name]:.0f}" if "firings" in name
                                else significant(figures[name])
                                for name in SECOND_PULSE_FIGURES)])
    header = ["Corner", "Peak, standard (V)", "Peak, fast (V)", "Firings, standard",
              "Firings, fast", "Trip, standard (us)", "Trip, fast (us)",
              "Gate fall, standard (us)", "Gate fall, fast (us)"]
    return rst_table(header, lines)


TABLES = {"rows.rst": rows_table, "ramps.rst": ramps_table,
          "ontime.rst": ontime_table, "model.rst": model_table,
          "second_pulse.rst": second_pulse_table}


def tables(run):
    return {name: run.header() + "\n" + build(run) for name, build in TABLES.items()}

# ============================================================================
# Plots
# ============================================================================


def pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot as plt
    except ImportError as error:
        raise DatasheetError(f"matplotlib not found: {error}") from None
    return plt


def model_curves(run, corner):
    path = run.corner_dir("model", corner) / "model_curves.json"
    try:
        curves = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    if curves.get("corner") != corner:
        raise DatasheetError(f"{shown(path)}: curves of corner {curves.get('corner')!r}")
    return curves, path


def curve(curves, path, *keys):
    value = curves
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise DatasheetError(f"{shown(path)}: no " + ".".join(keys))
        value = value[key]
    if not isinstance(value, list) or not value:
        raise DatasheetError(f"{shown(path)}: {'.'.join(keys)} is empty")
    return [number(item, shown(path)) for item in value]


def footnote(figure, run, benches, corners):
    words = f"bench {benches[0]}" if len(benches) == 1 else "benches " + " and ".join(benches)
    netlists = sorted({run.netlist(bench) for bench in benches})
    figure.text(0.01, 0.01, f"{run.name}, {words}, {corners}; " + "; ".join(netlists),
                fontsize=7, color="0.3")


def save(plt, figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": SCRIPT})
    plt.close(figure)
    return path


def leakage_curves(curves, source, mode):
    """Model, gate floor and transistor points of one mode, the model spanning the points."""
    found = {key: curve(curves, source, "leakage", mode, key)
             for key in ("model_temp_c", "model_a", "model_floor_a", "clamp_temp_c", "clamp_a")}
    for model_key in ("model_a", "model_floor_a"):
        if len(found[model_key]) != len(found["model_temp_c"]):
            raise DatasheetError(f"{shown(source)}: leakage.{mode}.{model_key} is not "
                                 "one value a temperature")
    if len(found["clamp_a"]) != len(found["clamp_temp_c"]):
        raise DatasheetError(f"{shown(source)}: leakage.{mode}.clamp_a is not one value a "
                             "temperature")
    if (min(found["model_temp_c"]) > min(found["clamp_temp_c"])
            or max(found["model_temp_c"]) < max(found["clamp_temp_c"])):
        raise DatasheetError(f"{shown(source)}: leakage.{mode}.model_temp_c does not span "
                             "the transistor points")
    return found


def plot_leakage(plt, run, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    colours = dict(zip(LEAKAGE_CORNERS, ("tab:blue", "tab:red")))
    for corner in LEAKAGE_CORNERS:
        curves, source = model_curves(run, corner)
        found = {mode: leakage_curves(curves, source, mode) for mode in MODES}
        for mode, style, marker in (("std", "-", "o"), ("fast", "--", "s")):
            data = found[mode]
            axes.plot(data["model_temp_c"], [1e9 * value for value in data["model_a"]], style,
                      color=colours[corner], linewidth=1.2,
                      label=f"model, {MODE_NAMES[mode]}, {corner}")
            axes.plot(data["clamp_temp_c"], [1e9 * value for value in data["clamp_a"]], marker,
                      color=colours[corner], fillstyle="none",
                      label=f"transistors, {MODE_NAMES[mode]}, {corner}")

        # The floors of the two modes differ by the mode switch alone, so only the
        # standard one is drawn.
        floor = found["std"]
        axes.plot(floor["model_temp_c"], [1e9 * value for value in floor["model_floor_a"]], ":",
                  color=colours[corner], linewidth=1.0, label=f"gate floor, standard, {corner}")
    axes.set_yscale("log")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Supply leakage (nA)")
    axes.set_title("Supply leakage against temperature", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    footnote(figure, run, ["model"], " and ".join(LEAKAGE_CORNERS))
    return save(plt, figure, path)


def plot_clamp_iv(plt, run, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for corner, colour in zip(CLAMP_CORNERS, ("tab:blue", "tab:red")):
        curves, source = model_curves(run, corner)
        axes.plot(curve(curves, source, "clamp", "model_current_a"),
                  curve(curves, source, "clamp", "model_vdd_v"), "-", color=colour,
                  linewidth=1.2, label=f"model, {corner}")
        axes.plot(curve(curves, source, "clamp", "clamp_current_a"),
                  curve(curves, source, "clamp", "clamp_vdd_v"), "o", color=colour,
                  fillstyle="none", markersize=4, label=f"transistors, {corner}")
    axes.set_xlabel("Clamp current (A)")
    axes.set_ylabel("VDD (V)")
    axes.set_title("Clamp voltage against current, gate on VDD", fontsize=10)
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    footnote(figure, run, ["model"], " and ".join(CLAMP_CORNERS))
    return save(plt, figure, path)


def plot_pulse(plt, run, path):
    curves, source = model_curves(run, PULSE_CORNER)
    traces = {key: curve(curves, source, "pulse", "std", key)
              for key in ("clamp_time_s", "clamp_vdd_v", "clamp_gate_v",
                          "model_time_s", "model_vdd_v", "model_gate_v")}
    for key in ("clamp_time_s", "model_time_s"):
        traces[key] = [1e9 * value for value in traces[key]]

    figure, panels = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI, sharey=True)
    for axes, end in zip(panels, (20, 140)):
        axes.plot(traces["clamp_time_s"], traces["clamp_vdd_v"], color="tab:blue",
                  linewidth=1.2, label="VDD")
        axes.plot(traces["clamp_time_s"], traces["clamp_gate_v"], color="tab:orange",
                  linewidth=1.2, label="gate")
        axes.plot(traces["model_time_s"], traces["model_vdd_v"], "--", color="tab:blue",
                  linewidth=1.0, label="VDD, model")
        axes.plot(traces["model_time_s"], traces["model_gate_v"], "--", color="tab:orange",
                  linewidth=1.0, label="gate, model")
        axes.set_xlim(0, end)
        axes.set_xlabel("Time (ns)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("Voltage (V)")
    panels[0].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"1 A pulse, 10 ns rise, standard mode, {PULSE_CORNER}", fontsize=10)
    footnote(figure, run, ["model"], PULSE_CORNER)
    return save(plt, figure, path)


def plot_ontime(plt, run, path):
    corners = run.config["corners"]
    values = {corner: ontime_values(run, corner) for corner in corners}
    figure, panels = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    places = range(len(corners))
    for axes, mode in zip(panels, MODES):
        axes.bar([place - 0.2 for place in places], [values[corner][mode] for corner in corners],
                 width=0.4, color="tab:blue", label="transistors")
        axes.bar([place + 0.2 for place in places],
                 [values[corner][f"model_{mode}"] for corner in corners],
                 width=0.4, color="tab:gray", label="model")
        row = run.figure_row(f"ontime.ontime_{mode}_us")
        for bound in (row.get("min"), row.get("max")):
            if bound is not None:
                axes.axhline(bound, color="tab:red", linestyle="--", linewidth=1.0)
        axes.set_xticks(list(places), corners, rotation=45, ha="right", fontsize=8)
        axes.set_title(f"{MODE_NAMES[mode].capitalize()} mode", fontsize=10)
        axes.set_ylabel("On-time (us)")
        axes.grid(True, axis="y", alpha=0.3)
    panels[0].legend(fontsize=7)
    footnote(figure, run, ["ontime", "model"], "every corner")
    return save(plt, figure, path)


def plot_release(plt, run, path):
    folder = run.point_dir("release", RELEASE_CORNER, "rsrc", RELEASE_PLOT_RSRC)
    signals = (("vdd", "VDD"), ("detb", "detb"), ("gate", "gate"), ("tmr", "tmr"),
               ("xrestorer.rst", "rst"))
    supply = {mode: f"vdd{mode}" for mode in MODES}
    names = ["time"] + [supply[mode] if signal == "vdd" else f"x{mode}.{signal}"
                        for mode in MODES for signal, _ in signals]
    columns = wrdata_columns(folder / "release.txt", names)
    figures = printed_figures(folder / "run.log", RELEASE_FIGURES)
    time = [1e6 * value for value in columns["time"]]

    figure, panels = plt.subplots(2, 1, figsize=FIGURE_SIZE, dpi=DPI)
    for axes, mode in zip(panels, MODES):
        styles = zip(signals, ("0.2", "tab:red", "tab:blue", "tab:green", "tab:orange"),
                     (1.1, 1.1, 2.4, 1.1, 1.1))
        for (signal, label), colour, width in styles:
            name = supply[mode] if signal == "vdd" else f"x{mode}.{signal}"
            axes.plot(time, columns[name], color=colour, linewidth=width, label=label)
        axes.axvspan(1e6 * figures[f"trip_{mode}"], 1e6 * figures[f"fall_{mode}"],
                     color="tab:blue", alpha=0.12, label="slow fall")
        axes.axvline(1e6 * figures[f"lock_off_{mode}"], color="0.3", linestyle="--",
                     linewidth=1.0, label="lockout ends")
        end = max(figures[f"lock_off_{mode}"], figures[f"fall_{mode}"])
        axes.set_xlim(0, 1.2e6 * end)
        axes.set_ylim(-0.1, 1.6)
        axes.set_ylabel(f"{MODE_NAMES[mode].capitalize()} mode (V)", fontsize=9)
        axes.grid(True, alpha=0.3)
    panels[1].set_xlabel("Time from the step (us)")
    panels[0].legend(fontsize=7, ncol=7, loc="lower center", bbox_to_anchor=(0.5, 1.0),
                     frameon=False, columnspacing=1.0, handlelength=1.5)
    footnote(figure, run, ["release"], f"{RELEASE_CORNER}, rsrc = {RELEASE_PLOT_RSRC:g} ohm")
    return save(plt, figure, path)


PLOTS = {"ds_leakage.png": plot_leakage, "ds_clamp_iv.png": plot_clamp_iv,
         "ds_pulse_1a.png": plot_pulse, "ds_ontime.png": plot_ontime,
         "ds_release.png": plot_release}

# ============================================================================
# Main
# ============================================================================


def check(generated, folder):
    differences = []
    for name, text in generated.items():
        path = Path(folder) / name
        if not path.is_file():
            differences.append(f"{shown(path)}: no such file")
            continue
        committed = path.read_text()
        if committed != text:
            diff = list(difflib.unified_diff(committed.splitlines(), text.splitlines(),
                                             f"{shown(path)} (committed)",
                                             f"{shown(path)} (this run)", lineterm="", n=0))
            differences.append("\n".join(diff[:14] + (["..."] if len(diff) > 14 else [])))
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet tables and plots "
                                                 "from a sign-off run, or check the tables.")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN,
                        help=f"run folder holding spec/ (default {DEFAULT_RUN})")
    parser.add_argument("--config", default=DEFAULT_CONFIG,
                        help=f"configuration of the run, from the project root "
                             f"(default {DEFAULT_CONFIG})")
    parser.add_argument("--tables", default=ROOT / TABLES_DIR, type=Path,
                        help=f"folder of the tables (default {TABLES_DIR})")
    parser.add_argument("--plots", default=ROOT / PLOTS_DIR, type=Path,
                        help=f"folder of the plots (default {PLOTS_DIR})")
    parser.add_argument("--check", action="store_true",
                        help="compare the tables with those in --tables and write nothing")
    args = parser.parse_args(argv)

    try:
        run = Run(args.run, args.config)
        generated = tables(run)
        if args.check:
            differences = check(generated, args.tables)
            if differences:
                print("\n".join(differences), file=sys.stderr)
                print(f"datasheet: {len(differences)} of {len(generated)} tables differ "
                      f"from {run.name}; run make datasheet", file=sys.stderr)
                return 1
            print(f"datasheet: {len(generated)} tables agree with {shown(run.folder)}")
            return 0

        plt = pyplot()
        args.tables.mkdir(parents=True, exist_ok=True)
        for name, text in generated.items():
            (args.tables / name).write_text(text)
            print(f"datasheet: wrote {shown(args.tables / name)}")
        for name, plot in PLOTS.items():
            path = plot(plt, run, args.plots / name)
            print(f"datasheet: wrote {shown(path)} ({path.stat().st_size // 1024} kB)")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
