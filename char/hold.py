#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# hold.py  sweep of the restorer's gate pull-down
# ----------------------------------------------------------------------------
"""Each candidate is the restorer of the corner's extracted cells with its
gate pull-down (gate to VSS, driven by gpd) set to another width, with or
without an edge release that pulls gpd low while detb lags VDD. A wide
pull-down holds the gate against the coupling from VDD until the keeper has
set, which raises the peak of a powered pulse.

    signoff sim signoff/char.toml hold --corner C --out DIR
    hold.py gather DIR...
"""

import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "char"))

import command                                           # noqa: E402
import coupling                                          # noqa: E402
import turn_on                                           # noqa: E402
from netlist_text import element_fields                  # noqa: E402

BENCH = "hold"
CSV_NAME = "hold.csv"

# make hold runs two corners side by side (signoff sim -j 2), so each corner
# runs its decks one at a time to keep two ngspice runs on the machine.
WORKERS = 1

HoldError = command.BenchError

# ============================================================================
# Candidates
# ============================================================================

RESTORER = "restorer"
RESTORER_PORTS = ("vdd", "vss", "on", "on_b", "gate", "tmr", "tmrx", "dets",
                  "sets", "detb")

NMOS          = "sg13_lv_nmos"
PMOS          = "sg13_lv_pmos"
FINGER_MAX_UM = 5
JUNCTIONS     = ("ad", "as", "pd", "ps")
EDGE_NODE     = "edge"

WIDTHS_UM = (40, 10, 5, 2)

CANDIDATES = {"built": None}
for _width in WIDTHS_UM:
    CANDIDATES[f"pd{_width}"] = (_width, False)
    CANDIDATES[f"pd{_width}_edge"] = (_width, True)


def pull_down(body, ports, where):
    """Index of the one thin NMOS from the gate to VSS driven by gpd."""
    ends = {ports["gate"].lower(), ports["vss"].lower()}
    found = []
    for index, group in enumerate(body):
        parts = turn_on.instance(group)
        if parts is None:
            continue
        _, nodes, model = parts
        if (model == NMOS and len(nodes) == 4 and nodes[1] == "gpd"
                and {nodes[0], nodes[2]} == ends):
            found.append(index)
    if len(found) != 1:
        raise HoldError(f"{where}: expected one {NMOS} from the gate to VSS "
                        f"driven by gpd, found {len(found)}")
    return found[0]


def set_width(group, width_um):
    """The pull-down at width_um in fingers of at most 5 um. The junction
    areas are dropped, so the PDK's subcircuit computes them for the new
    fingers."""
    fields = element_fields(group)
    kept = [field for field in fields[6:]
            if field.split("=")[0].lower() not in ("w", "ng") + JUNCTIONS]
    fingers = math.ceil(width_um / FINGER_MAX_UM)
    return [" ".join(fields[:6] + [f"w={width_um}u", f"ng={fingers}"] + kept)]


def edge_release(body, ports, gpd, where):
    """Devices of the edge release, which pulls gpd low while detb lags VDD.

    They are added without wiring, so the candidate has none of their
    wiring capacitance.
    """
    for group in body:
        if any(field.lower() == EDGE_NODE for field in element_fields(group)[1:]):
            raise HoldError(f"{where}: the restorer already has a node {EDGE_NODE}")
    vdd, vss, detb = ports["vdd"], ports["vss"], ports["detb"]
    return [
        [f"Xedgep {EDGE_NODE} {detb} {vdd} {vdd} {PMOS} w=1u l=0.13u"],
        [f"Xedgen {EDGE_NODE} {vdd} {vss} {vss} {NMOS} w=0.15u l=8u"],
        [f"Xedgeg {gpd} {EDGE_NODE} {vss} {vss} {NMOS} w=1u l=0.13u"],
    ]


def restorer_edit(candidate, where):
    def edit(body, ports):
        # The built candidate is checked as well, so that every figure is
        # of a restorer with the pull-down where expected.
        index = pull_down(body, ports, where)
        if CANDIDATES[candidate] is None:
            return body
        width_um, edge = CANDIDATES[candidate]
        gpd = element_fields(body[index])[2]
        body[index] = set_width(body[index], width_um)
        if edge:
            body += edge_release(body, ports, gpd, where)
        return body
    return edit


def variant(text, candidate, where="netlist"):
    """The cells netlist of one candidate."""
    if candidate not in CANDIDATES:
        raise HoldError(f"unknown candidate {candidate!r}")
    lines = coupling.edit_subcircuit(text.splitlines(), RESTORER, RESTORER_PORTS,
                                     restorer_edit(candidate, where), where)
    if CANDIDATES[candidate] is None:
        return text
    return "\n".join(lines) + "\n"


# ============================================================================
# Decks and figures
# ============================================================================

BENCH_DIR = ROOT / "bench"

# deck file and the figures read from its output
DECKS = {
    "pulse_hv":  ("pulse_hv.sp", ["vdd_peak_hv_v"]),
    "idd":       ("idd.sp", ["idd_std_na", "idd_fast_na",
                             "gate_std_mv", "gate_fast_mv"]),
    "glitch":    ("glitch.sp", ["step_fast_ma", "brown_fast_ma",
                                "step_std_ma", "brown_std_ma", "mode_up_ma",
                                "mode_down_ma", "mode_release_ma"]),
    "ramp_fast": ("ramp_fast.sp", ["iclamp_peak_ma"]),
    "release":   ("release.sp", ["detb_lag_std_mv", "detb_lag_fast_mv"]),
}
REFIRES = ["refires_std", "refires_fast"]

# Each figure is read at its worst corners. A corner not named runs every deck.
DECKS_AT = {
    "ss_cold":      ["pulse_hv", "idd", "ramp_fast", "release"],
    "ss_hot":       ["pulse_hv"],
    "sf_hot":       ["pulse_hv", "idd"],
    "ff_hot_rcmax": ["idd", "glitch", "ramp_fast", "release"],
}


def decks_at(corner):
    return DECKS_AT.get(corner, list(DECKS))


def figures_of(kind):
    return DECKS[kind][1] + (REFIRES if kind == "release" else [])


def deck_text(kind, setting):
    if kind == "release":
        return coupling.deck_text(kind, setting)
    return command.deck_file(BENCH_DIR / DECKS[kind][0], setting)


def run_figures(kind, stdout, folder, where):
    if kind != "release":
        return command.values(stdout, DECKS[kind][1], where)
    found = coupling.run_figures(kind, stdout, folder, where)
    return {name: found[name] for name in figures_of(kind)}


def jobs_for(setting):
    return coupling.candidate_jobs(setting, CANDIDATES, variant,
                                   decks_at(setting["corner"]), deck_text)


# ============================================================================
# Tables
# ============================================================================

def write_csv(corner, found, path):
    coupling.write_csv(corner, found, path, "char/hold.py")


def read_csv(path):
    """Rows of one corner's table, which must hold every figure of every
    candidate at that corner exactly once."""
    if not Path(path).is_file():
        raise HoldError(f"{path} not found")
    lines = [line for line in Path(path).read_text().splitlines()
             if not line.startswith("#")]
    table = list(csv.reader(lines))
    if not table or table[0] != coupling.COLUMNS:
        raise HoldError(f"{path}: columns are not {', '.join(coupling.COLUMNS)}")

    rows = []
    for fields in table[1:]:
        if (len(fields) != len(coupling.COLUMNS) or fields[1] not in CANDIDATES
                or fields[2] not in DECKS or fields[3] not in figures_of(fields[2])):
            raise HoldError(f"{path}: unparsed line {','.join(fields)!r}")
        rows.append(dict(zip(coupling.COLUMNS[:4], fields[:4]),
                         value=command.number(fields[4], path)))

    # every figure once
    corners = {row["corner"] for row in rows}
    if len(corners) != 1:
        raise HoldError(f"{path}: expected one corner, found {len(corners)}")
    corner = corners.pop()
    wanted = sorted((candidate, kind, name) for candidate in CANDIDATES
                    for kind in decks_at(corner) for name in figures_of(kind))
    held = sorted((row["candidate"], row["deck"], row["figure"]) for row in rows)
    if held != wanted:
        raise HoldError(f"{path}: the figures differ from those of {corner}")
    return rows


# Columns of the sweep table: heading, corners, deck, figure, format. Where
# a column takes several corners or figures, it shows the largest.
TABLE = [
    ("powered ss_cold, V", ("ss_cold",), "pulse_hv", "vdd_peak_hv_v", "{:.3f}"),
    ("powered ss_hot, V",  ("ss_hot",), "pulse_hv", "vdd_peak_hv_v", "{:.3f}"),
    ("powered sf_hot, V",  ("sf_hot",), "pulse_hv", "vdd_peak_hv_v", "{:.3f}"),
    ("idd std, nA",        ("ff_hot_rcmax",), "idd", "idd_std_na", "{:.0f}"),
    ("startup, mV",        ("sf_hot", "ss_cold"), "idd", "gate_", "{:.1f}"),
    ("glitch, mA",         ("ff_hot_rcmax",), "glitch", None, "{:.4f}"),
    ("ramp_fast, mA",      ("ff_hot_rcmax", "ss_cold"), "ramp_fast",
     "iclamp_peak_ma", "{:.3f}"),
    ("lag, mV",            ("ff_hot_rcmax", "ss_cold"), "release", "detb_lag",
     "{:.0f}"),
    ("refires",            ("ff_hot_rcmax", "ss_cold"), "release", "refires",
     "{:.0f}"),
]


def worst(rows, candidate, corners, kind, name):
    return max(coupling.cell(rows, candidate, corner, kind, name)
               for corner in corners)


def format_table(rows):
    header = ["candidate"] + [column[0] for column in TABLE]
    lines = [header]
    for candidate in CANDIDATES:
        line = [candidate]
        for _, corners, kind, name, form in TABLE:
            line.append(form.format(worst(rows, candidate, corners, kind, name)))
        lines.append(line)

    # RST simple table, figures to the right
    widths = [max(len(line[index]) for line in lines) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def joined(line, align):
        return "  ".join(text.ljust(width) if index == 0 or not align
                         else text.rjust(width)
                         for index, (text, width) in enumerate(zip(line, widths)))

    text = [rule, joined(header, False), rule]
    text += [joined(line, True) for line in lines[1:]]
    return "\n".join(text + [rule])


def gather(out_dirs):
    return command.gather_tables(out_dirs, BENCH, CSV_NAME, read_csv)


# ============================================================================
# Main
# ============================================================================

def simulate():
    setting = command.corner()
    found = coupling.run_all(jobs_for(setting), run_figures, WORKERS)
    write_csv(setting["corner"], found, Path(setting["dir"]) / CSV_NAME)
    command.report(found)


def main(arguments):
    return command.gather_main(arguments, simulate,
                               lambda out_dirs: format_table(gather(out_dirs)),
                               "hold.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
