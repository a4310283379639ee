#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# turn_on.py  leakage and peak VDD of each turn-on path
# ----------------------------------------------------------------------------

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import command                                           # noqa: E402
from netlist_text import element_fields, fields_of, group_lines  # noqa: E402

BENCH = "turn_on"
CSV_NAME = "turn_on.csv"
WORKERS = 2

TurnOnError = command.BenchError

# ============================================================================
# Decks and figures
# ============================================================================

# The sign-off decks are run as they are, so the built candidate repeats the
# figures of idd and pulse_vf. Only the standard-mode clamp of each is read.
DECKS = {
    "idd":      {"file": ROOT / "bench" / "idd.sp",
                 "printed": "idd_std_na", "figure": "idd_{}_na"},
    "pulse_vf": {"file": ROOT / "bench" / "pulse_vf.sp",
                 "printed": "vdd_peak_std_v", "figure": "peak_vf_{}_v"},
}

COLUMNS = ["corner", "candidate", "idd_na", "peak_vf_v"]

# ============================================================================
# Candidate devices
# ============================================================================

THIN_PMOS = "sg13_lv_pmos"

# Equal drive to the 150 um thin PMOS at L = 0.3 um at 1.08 V and ss_hot
# (0.0488 against 0.0087 mA/um), in fingers of 10 um.
THICK_PULLUP = "sg13_hv_pmos w=840u l=0.4u ng=84"

# 6 pF against the 15 pF gate lifts the gate at 0.29 times the rail's slew,
# 3.7 V/ns on the 13 V/ns edge, which matches the boost. The 100 kohm gives a
# time constant of 2.1 us, long against the 5 ns pulse, and keeps the lift on
# the 100 us power-up of idd near 8 mV.
COUPLING_CAP = "6p"
COUPLING_RES = "100k"

DRIVER = "driver"
PORTS = ("vdd", "vss", "on", "detb", "gate")


# ============================================================================
# Driver netlist
# ============================================================================

def driver_span(lines, where, name=DRIVER):
    """First and last line index of the driver subcircuit, or of another
    subcircuit by name."""
    spans = []
    start = None
    for index, line in enumerate(lines):
        fields = [field.lower() for field in fields_of(line)]
        if not fields:
            continue
        if fields[0] == ".subckt" and start is not None:
            raise TurnOnError(f"{where}: {name} is not closed")
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name:
            start = index
        elif fields[0] == ".ends" and start is not None:
            if fields[1:2] not in ([], [name]):
                raise TurnOnError(f"{where}: {name} closed by {line.strip()!r}")
            spans.append((start, index))
            start = None
    if start is not None:
        raise TurnOnError(f"{where}: {name} is not closed")
    if len(spans) != 1:
        raise TurnOnError(f"{where}: expected one subcircuit {name}, "
                          f"found {len(spans)}")
    return spans[0]


def driver_ports(line, where, name=DRIVER, names=PORTS):
    """Port names of the driver, or of another subcircuit, in the netlist's
    own spelling."""
    ports = fields_of(line)[2:]
    if [port.lower() for port in ports] != list(names):
        raise TurnOnError(f"{where}: {name} ports are {' '.join(ports)}, "
                          f"not {' '.join(names)}")
    return dict(zip(names, ports))


def instance(group):
    """Name, nodes and subcircuit of an X element, or None for others."""
    fields = element_fields(group)
    if not fields or fields[0][0].lower() != "x":
        return None
    words = [field for field in fields[1:] if "=" not in field]
    if len(words) < 2:
        return None
    return fields[0], [word.lower() for word in words[:-1]], words[-1].lower()


def pull_up(body, gate_node, where):
    """Index of the one thin PMOS from VDD to the gate driven by gate_node."""
    found = []
    for index, group in enumerate(body):
        parts = instance(group)
        if parts is None:
            continue
        _, nodes, model = parts
        if (model == THIN_PMOS and len(nodes) == 4 and nodes[1] == gate_node
                and {nodes[0], nodes[2]} == {"vdd", "gate"}
                and nodes[3] == "vdd"):
            found.append(index)
    if len(found) != 1:
        raise TurnOnError(f"{where}: expected one {THIN_PMOS} from VDD to the "
                          f"gate driven by {gate_node}, found {len(found)}")
    return found[0]


# ============================================================================
# Candidate edits
# ============================================================================

def drop_boost(body, ports, where):
    del body[pull_up(body, "detb", where)]


def add_coupling(body, ports, where):
    body.append([f"Cturnon {ports['vdd']} {ports['gate']} {COUPLING_CAP}"])
    body.append([f"Rturnon {ports['gate']} {ports['vss']} {COUPLING_RES}"])


def thick_pullup(body, ports, where):
    index = pull_up(body, "d3", where)
    fields = element_fields(body[index])
    body[index] = [" ".join(fields[:5] + [THICK_PULLUP])]


# The fourth candidate takes both leakage paths of thin oxide out, and keeps
# the coupling for the edge.
CANDIDATES = {
    "boost":          (),
    "coupling":       (drop_boost, add_coupling),
    "thick":          (thick_pullup,),
    "coupling_thick": (drop_boost, add_coupling, thick_pullup),
}


def variant(text, candidate, where="netlist"):
    """The cell netlist with the driver changed for one candidate."""
    if candidate not in CANDIDATES:
        raise TurnOnError(f"unknown candidate {candidate!r}")
    # driver and its ports
    lines = text.splitlines()
    start, end = driver_span(lines, where)
    ports = driver_ports(lines[start], where)
    body = group_lines(lines[start + 1:end], where)

    # Every candidate, the built one too, needs both devices where expected,
    # so that a figure is never of a driver other than the one named.
    for gate_node in ("detb", "d3"):
        pull_up(body, gate_node, where)

    # edits of the candidate
    for edit in CANDIDATES[candidate]:
        edit(body, ports, where)

    changed = (lines[:start + 1] + [line for group in body for line in group]
               + lines[end:])
    return "\n".join(changed) + "\n"


# ============================================================================
# Runs
# ============================================================================

def jobs_for(setting):
    """Run name, deck text and folder of every run of one corner."""
    cells = setting["netlist"].read_text()
    jobs = []
    for candidate in CANDIDATES:
        folder = Path(setting["dir"]) / candidate
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "cells.spice"
        netlist.write_text(variant(cells, candidate, setting["netlist"]))

        # decks on the candidate's own cells
        own = dict(setting, netlist=netlist)
        for kind, deck in DECKS.items():
            jobs.append((candidate, kind, command.deck_file(deck["file"], own),
                         folder))
    return jobs


def run_all(jobs):
    """Standard output of every run, by candidate and deck."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(candidate, kind,
                    pool.submit(command.run, kind, text, folder))
                   for candidate, kind, text, folder in jobs]
    outputs = {}
    errors = []
    for candidate, kind, future in futures:
        try:
            outputs[(candidate, kind)] = future.result()
        except TurnOnError as error:
            errors.append(f"{candidate}: {error}")
    if errors:
        raise TurnOnError("\n".join(errors))
    return outputs


# ============================================================================
# Figures
# ============================================================================

def read_figure(stdout, kind, where):
    """The one standard-mode figure of an idd or pulse_vf run."""
    name = DECKS[kind]["printed"]
    value = command.values(stdout, [name], where)[name]
    if value <= 0:
        raise TurnOnError(f"{where}: {name} = {value} is not positive")
    return value


def figures(outputs):
    found = {}
    for candidate in CANDIDATES:
        for kind, deck in DECKS.items():
            if (candidate, kind) not in outputs:
                raise TurnOnError(f"{candidate}: no {kind} run")
            found[deck["figure"].format(candidate)] = read_figure(
                outputs[(candidate, kind)], kind, f"{candidate} {kind}")
    return found


def rows_of(corner, found):
    return [{"corner": corner, "candidate": candidate,
             "idd_na": found[DECKS["idd"]["figure"].format(candidate)],
             "peak_vf_v": found[DECKS["pulse_vf"]["figure"].format(candidate)]}
            for candidate in CANDIDATES]


# ============================================================================
# Tables
# ============================================================================

def write_csv(rows, path, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by char/turn_on.py from {source}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["corner"], row["candidate"],
                             f"{row['idd_na']:.6g}", f"{row['peak_vf_v']:.6g}"])


def read_csv(path):
    if not Path(path).is_file():
        raise TurnOnError(f"{path} not found")
    lines = [line for line in Path(path).read_text().splitlines()
             if not line.startswith("#")]
    table = list(csv.reader(lines))
    if not table or table[0] != COLUMNS:
        raise TurnOnError(f"{path}: columns are not {', '.join(COLUMNS)}")
    rows = []
    for fields in table[1:]:
        line = ",".join(fields)
        if len(fields) != len(COLUMNS) or fields[1] not in CANDIDATES:
            raise TurnOnError(f"{path}: unparsed line {line!r}")
        rows.append({"corner": fields[0], "candidate": fields[1],
                     "idd_na": command.number(fields[2], line),
                     "peak_vf_v": command.number(fields[3], line)})
    if sorted(row["candidate"] for row in rows) != sorted(CANDIDATES):
        raise TurnOnError(f"{path}: candidates differ from "
                          f"{', '.join(CANDIDATES)}")
    return rows


def format_table(rows):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    header = ["candidate"]
    for corner in corners:
        header += [f"idd {corner} (uA)", f"peak_vf {corner} (V)"]
    cells = [header]
    for candidate in CANDIDATES:
        line = [candidate]
        for corner in corners:
            own = [row for row in rows
                   if row["corner"] == corner and row["candidate"] == candidate]
            if len(own) != 1:
                raise TurnOnError(f"{candidate} at {corner}: "
                                  f"{len(own)} rows, expected one")
            line += [f"{own[0]['idd_na'] / 1e3:.3f}",
                     f"{own[0]['peak_vf_v']:.3f}"]
        cells.append(line)
    widths = [max(len(line[index]) for line in cells)
              for index in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) if index == 0
                               else cell.rjust(width)
                               for index, (cell, width)
                               in enumerate(zip(line, widths)))
                     for line in cells)


def gather(out_dirs):
    return command.gather_tables(out_dirs, BENCH, CSV_NAME, read_csv)


# ============================================================================
# Main
# ============================================================================

def simulate():
    setting = command.corner()
    corner = setting["corner"]
    outputs = run_all(jobs_for(setting))
    found = figures(outputs)
    rows = rows_of(corner, found)
    write_csv(rows, Path(setting["dir"]) / CSV_NAME,
              f"bench/idd.sp and bench/pulse_vf.sp at {corner}")
    print(format_table(rows), file=sys.stderr)
    command.report(found)


def main(arguments):
    return command.gather_main(arguments, simulate,
                               lambda out_dirs: format_table(gather(out_dirs)),
                               "turn_on.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
