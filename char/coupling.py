#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# coupling.py  sweep of the coupling capacitor from VDD to the array gate
# ----------------------------------------------------------------------------
"""Each candidate is the clamp with no boost, a thick last pull-up and a
cap_cmim coupling Cc from VDD to the gate, taken from the MIM over the clamp
units (the rail capacitance falls by Cc) or added beside the driver (the rail
capacitance stays). The bench builds every candidate from the cells of the
corner, runs the sign-off decks that the coupling moves on it, and prints
their figures. Which decks run depends on the corner, since each figure is
judged at one corner only.

    signoff sim signoff/char.toml coupling --corner C --out DIR
    coupling.py gather DIR...
"""

import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "char"))

import command                                           # noqa: E402
import firing                                            # noqa: E402
import turn_on                                           # noqa: E402

BENCH = "coupling"
CSV_NAME = "coupling.csv"
WORKERS = 2

CouplingError = command.BenchError

# ============================================================================
# Candidates
# ============================================================================

# cap_cmim is about 1.5 fF/um2; parts are kept within 30 um a side, as drawn.
CMIM_F_PER_UM2 = 1.5e-15
CMIM_SIDE_MAX_UM = 30.0

THIN_PMOS = "sg13_lv_pmos"
THICK_PMOS = "sg13_hv_pmos"
CMIM = "cap_cmim"

# The built clamp as it stands, for reference, then the sweep of the plan:
# about 6, 12 and 20 pF, each taken from the units' MIM and each added beside
# the driver.
CANDIDATES = {"built": None}
for _pf in (6, 12, 20):
    CANDIDATES[f"array{_pf}"] = ("array", _pf * 1e-12)
for _pf in (6, 12, 20):
    CANDIDATES[f"driver{_pf}"] = ("driver", _pf * 1e-12)

UNIT = "clamp_unit"
UNIT_PORTS = ("vdd", "vss", "gate")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    if not match:
        raise CouplingError(f"{where}: not a number: {text!r}")
    value = command.number(match.group(1), where)
    unit = match.group(2)
    if unit.startswith("meg"):
        return value * 1e6
    return value * SUFFIX.get(unit[:1], 1.0) if unit else value


def parameter(fields, name, where):
    for field in fields:
        key, _, value = field.partition("=")
        if key.lower() == name:
            return spice_number(value, where)
    raise CouplingError(f"{where}: no {name}= in {' '.join(fields)}")


def cmim_parts(capacitance, name, plus, minus):
    """cap_cmim lines for capacitance, in equal square parts of at most
    30 um a side."""
    area_um2 = capacitance / CMIM_F_PER_UM2
    count = max(1, math.ceil(area_um2 / CMIM_SIDE_MAX_UM ** 2))
    side = math.sqrt(area_um2 / count)
    return [[f"X{name}{index} {plus} {minus} {CMIM} w={side:.2f}u l={side:.2f}u"]
            for index in range(count)]


def units_of_array():
    """Number of clamp units in the array netlist."""
    text = (command.NETLIST_DIR / "clamp_array.spice").read_text()
    count = len(re.findall(r"^\s*xunit\d+\s", text, re.IGNORECASE | re.MULTILINE))
    if count == 0:
        raise CouplingError("netlist/clamp_array.spice has no clamp units")
    return count


def coupling_caps(body, ports):
    """Indexes of the cap_cmim elements from VDD to the gate."""
    found = []
    for index, group in enumerate(body):
        parts = turn_on.instance(group)
        if parts and parts[2] == CMIM and sorted(parts[1]) == sorted(
                [ports["vdd"].lower(), ports["gate"].lower()]):
            found.append(index)
    return found


def edit_subcircuit(lines, name, names, edit, where):
    """lines with the body of subcircuit name changed by edit(body, ports)."""
    start, end = turn_on.driver_span(lines, where, name)
    ports = turn_on.driver_ports(lines[start], where, name, names)
    body = turn_on.group_lines(lines[start + 1:end], where)
    body = edit(body, ports)
    return lines[:start + 1] + [line for group in body for line in group] + lines[end:]


def driver_edit(capacitance):
    """No boost, the thick last pull-up, and capacitance from VDD to the gate
    (none when zero), whatever the driver had before."""
    def edit(body, ports):
        where = "driver"
        boost = [index for index, group in enumerate(body)
                 if _pmos_on(group, "detb")]
        body = [group for index, group in enumerate(body) if index not in boost]
        index = _pull_up(body, where)
        parts = turn_on.instance(body[index])
        if parts[2] == THIN_PMOS:
            fields = turn_on.element_fields(body[index])
            body[index] = [" ".join(fields[:5] + [turn_on.THICK_PULLUP])]
        drop = coupling_caps(body, ports)
        body = [group for index, group in enumerate(body) if index not in drop]
        if capacitance > 0:
            body += cmim_parts(capacitance, "ccdrv", ports["vdd"], ports["gate"])
        return body
    return edit


def unit_edit(capacitance):
    """The unit's MIM split as rail capacitance and capacitance from VDD to
    the gate (none when zero); the MIM area of the unit stays as it is."""
    def edit(body, ports):
        where = UNIT
        rail, coupled = [], coupling_caps(body, ports)
        for index, group in enumerate(body):
            parts = turn_on.instance(group)
            if parts and parts[2] == CMIM and sorted(parts[1]) == sorted(
                    [ports["vdd"].lower(), ports["vss"].lower()]):
                rail.append(index)
        if not rail:
            raise CouplingError(f"{where}: no cap_cmim from VDD to VSS")
        area = {index: _area(body[index], where) for index in rail + coupled}
        total = sum(area.values())
        wanted = capacitance / CMIM_F_PER_UM2
        if wanted >= total:
            raise CouplingError(f"{where}: {wanted:.0f} um2 of coupling is more "
                                f"than the unit's {total:.0f} um2 of MIM")
        scale = (total - wanted) / sum(area[index] for index in rail)
        for index in rail:
            fields = turn_on.element_fields(body[index])
            length = parameter(fields[4:], "l", where) * 1e6 * scale
            kept = [field for field in fields[4:] if field.lower().split("=")[0] != "l"]
            body[index] = [" ".join(fields[:4] + kept + [f"l={length:.3f}u"])]
        body = [group for index, group in enumerate(body) if index not in coupled]
        if capacitance > 0:
            body += cmim_parts(capacitance, "ccunit", ports["vdd"], ports["gate"])
        return body
    return edit


def _pmos_on(group, gate_node):
    parts = turn_on.instance(group)
    return (parts is not None and parts[2] in (THIN_PMOS, THICK_PMOS)
            and len(parts[1]) == 4 and parts[1][1] == gate_node
            and {parts[1][0], parts[1][2]} == {"vdd", "gate"})


def _pull_up(body, where):
    found = [index for index, group in enumerate(body) if _pmos_on(group, "d3")]
    if len(found) != 1:
        raise CouplingError(f"{where}: expected one PMOS from VDD to the gate "
                            f"driven by d3, found {len(found)}")
    return found[0]


def _area(group, where):
    fields = turn_on.element_fields(group)
    return (parameter(fields[4:], "w", where) * parameter(fields[4:], "l", where)
            * 1e12)


def variant(text, candidate, units, where="netlist"):
    """The cells netlist of one candidate."""
    if candidate not in CANDIDATES:
        raise CouplingError(f"unknown candidate {candidate!r}")
    if CANDIDATES[candidate] is None:
        return text
    place, capacitance = CANDIDATES[candidate]
    lines = text.splitlines()
    in_units = capacitance / units if place == "array" else 0.0
    beside = capacitance if place == "driver" else 0.0
    lines = edit_subcircuit(lines, turn_on.DRIVER, turn_on.PORTS,
                            driver_edit(beside), where)
    lines = edit_subcircuit(lines, UNIT, UNIT_PORTS, unit_edit(in_units), where)
    return "\n".join(lines) + "\n"


# ============================================================================
# Decks and figures
# ============================================================================

BENCH_DIR = ROOT / "bench"
RELEASE_RSRC = 24

# deck file, figures read from its output, and a change of its text
DECKS = {
    "idd":           ("idd.sp", ["idd_std_na", "idd_fast_na",
                                 "gate_std_mv", "gate_fast_mv"]),
    "pulse_vf":      ("pulse_vf.sp", ["vdd_peak_std_v", "vdd_peak_fast_v"]),
    "pulse_1a":      ("pulse_1a.sp", ["vdd_peak_std_v", "vdd_peak_fast_v"]),
    "ramp_fast":     ("ramp_fast.sp", ["iclamp_peak_ma"]),
    "glitch":        ("glitch.sp", ["step_fast_ma", "brown_fast_ma",
                                    "step_std_ma", "brown_std_ma", "mode_up_ma",
                                    "mode_down_ma", "mode_release_ma"]),
    "release":       ("release.sp", ["gate_fall_std_us", "detb_lag_std_mv",
                                     "gate_fall_fast_us", "detb_lag_fast_mv"]),
    "pulse_powered": ("pulse_powered.sp", ["vdd_peak_v"]),
}

# Each figure is read at its worst corner; a corner not named runs every
# deck. The power-up gate peak is worst at sf_hot without coupling and at
# ss_cold with it, where no transistor holds the gate yet.
DECKS_AT = {
    "ff_hot_rcmax": ["idd", "ramp_fast", "glitch", "release"],
    "ss_hot":       ["pulse_vf", "pulse_1a", "pulse_powered"],
    "ss_cold":      ["idd", "ramp_fast", "release"],
    "sf_hot":       ["idd"],
}

RELEASE_CLAMPS = [("std", "vddstd", "xstd.gate"), ("fast", "vddfast", "xfast.gate")]


def deck_text(kind, setting):
    text = command.deck_file(BENCH_DIR / DECKS[kind][0], setting)
    if kind == "release":
        text, count = re.subn(r"^\.param rsrc=\S+", f".param rsrc={RELEASE_RSRC}",
                              text, flags=re.MULTILINE)
        if count != 1:
            raise CouplingError("release.sp: no line .param rsrc=")
    return text


def run_figures(kind, stdout, folder, where):
    found = command.values(stdout, DECKS[kind][1], where)
    if kind == "release":
        table = firing.read_table(Path(folder) / "release.txt")
        counted = firing.figures(table, RELEASE_CLAMPS, 0.0, 10e-9)
        found["refires_std"] = counted["refires_std"]
        found["refires_fast"] = counted["refires_fast"]
    return found


def decks_at(corner):
    return DECKS_AT.get(corner, list(DECKS))


def candidate_jobs(setting, candidates, edit, kinds, text_of):
    """One job (candidate, deck, deck text, folder) for every deck of kinds
    on every candidate, whose cells netlist edit(cells, candidate, where)
    writes into a folder of the candidate's own."""
    cells = setting["netlist"].read_text()
    jobs = []
    for candidate in candidates:
        own = dict(setting)
        folder = Path(setting["dir"]) / candidate
        folder.mkdir(parents=True, exist_ok=True)
        own["netlist"] = folder / "cells.spice"
        own["netlist"].write_text(edit(cells, candidate, setting["netlist"]))
        for kind in kinds:
            # each deck in a folder of its own, since two write release.txt
            jobs.append((candidate, kind, text_of(kind, own), folder / kind))
    return jobs


def jobs_for(setting, units):
    def edit(cells, candidate, where):
        return variant(cells, candidate, units, where)
    return candidate_jobs(setting, CANDIDATES, edit, decks_at(setting["corner"]),
                          deck_text)


def run_all(jobs, read=run_figures, workers=WORKERS):
    """Figures of every job, keyed candidate__deck__figure; read takes a
    deck's output to its figures."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(candidate, kind, folder,
                    pool.submit(command.run, kind, text, folder))
                   for candidate, kind, text, folder in jobs]
    found, errors = {}, []
    for candidate, kind, folder, future in futures:
        try:
            figures = read(kind, future.result(), folder, f"{candidate} {kind}")
        except (CouplingError, firing.MeasureError) as error:
            errors.append(f"{candidate}: {error}")
            continue
        for name, value in figures.items():
            found[f"{candidate}__{kind}__{name}"] = value
    if errors:
        raise CouplingError("\n".join(errors))
    return found


# ============================================================================
# Tables
# ============================================================================

COLUMNS = ["corner", "candidate", "deck", "figure", "value"]


def write_csv(corner, found, path, script="char/coupling.py"):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by {script} at {corner}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for key, value in found.items():
            candidate, kind, name = key.split("__")
            writer.writerow([corner, candidate, kind, name, f"{value:.6g}"])


def read_csv(path):
    lines = [line for line in Path(path).read_text().splitlines()
             if not line.startswith("#")]
    table = list(csv.reader(lines))
    if not table or table[0] != COLUMNS:
        raise CouplingError(f"{path}: columns are not {', '.join(COLUMNS)}")
    rows = []
    for fields in table[1:]:
        if len(fields) != len(COLUMNS) or fields[1] not in CANDIDATES:
            raise CouplingError(f"{path}: unparsed line {','.join(fields)!r}")
        rows.append(dict(zip(COLUMNS[:4], fields[:4]),
                         value=command.number(fields[4], path)))
    return rows


# Columns of the sweep table: heading, corner, deck, figure, scale, format
TABLE = [
    ("idd std, nA",        "ff_hot_rcmax", "idd", "idd_std_na", 1, "{:.0f}"),
    ("idd fast, nA",       "ff_hot_rcmax", "idd", "idd_fast_na", 1, "{:.0f}"),
    ("peak_vf, V",         "ss_hot", "pulse_vf", "vdd_peak_std_v", 1, "{:.3f}"),
    ("peak_1a, V",         "ss_hot", "pulse_1a", "vdd_peak_std_v", 1, "{:.3f}"),
    ("ramp ss_cold, mA",   "ss_cold", "ramp_fast", "iclamp_peak_ma", 1, "{:.3f}"),
    ("ramp ff_rcmax, mA",  "ff_hot_rcmax", "ramp_fast", "iclamp_peak_ma", 1, "{:.3f}"),
    ("glitch max, mA",     "ff_hot_rcmax", "glitch", None, 1, "{:.4f}"),
    ("startup sf_hot, mV", "sf_hot", "idd", "gate_", 1, "{:.1f}"),
    ("startup ss_cold, mV", "ss_cold", "idd", "gate_", 1, "{:.1f}"),
    ("lag ff_rcmax, mV",   "ff_hot_rcmax", "release", "detb_lag", 1, "{:.0f}"),
    ("lag ss_cold, mV",    "ss_cold", "release", "detb_lag", 1, "{:.0f}"),
    ("fall ff_rcmax, us",  "ff_hot_rcmax", "release", "gate_fall", 1, "{:.2f}"),
    ("refires",            None, "release", "refires", 1, "{:.0f}"),
    ("powered, V",         "ss_hot", "pulse_powered", "vdd_peak_v", 1, "{:.3f}"),
]


def cell(rows, candidate, corner, kind, name):
    """The worst (largest) figure of the column: a glitch column takes every
    glitch case, a release column both modes, and a column with no corner
    every corner."""
    values = [row["value"] for row in rows
              if row["candidate"] == candidate and row["deck"] == kind
              and (corner is None or row["corner"] == corner)
              and (name is None or row["figure"].startswith(name))]
    if not values:
        raise CouplingError(f"{candidate}: no {kind} {name or ''} at {corner}")
    return max(values)


def format_table(rows):
    header = ["candidate"] + [column[0] for column in TABLE]
    lines = [header]
    for candidate in CANDIDATES:
        line = [candidate]
        for _, corner, kind, name, scale, form in TABLE:
            line.append(form.format(cell(rows, candidate, corner, kind, name) * scale))
        lines.append(line)
    widths = [max(len(line[index]) for line in lines) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell_.ljust(width) for cell_, width in zip(header, widths)), rule]
    text += ["  ".join(cell_.ljust(width) for cell_, width in zip(line, widths))
             for line in lines[1:]]
    return "\n".join(text + [rule])


def gather(out_dirs):
    return command.gather_tables(out_dirs, BENCH, CSV_NAME, read_csv)


# ============================================================================
# Main
# ============================================================================

def simulate():
    setting = command.corner()
    found = run_all(jobs_for(setting, units_of_array()))
    write_csv(setting["corner"], found, Path(setting["dir"]) / CSV_NAME)
    command.report(found)


def main(arguments):
    return command.gather_main(arguments, simulate,
                               lambda out_dirs: format_table(gather(out_dirs)),
                               "coupling.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
