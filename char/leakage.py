#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# leakage.py  settled supply current of each block
# ----------------------------------------------------------------------------

import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "scripts"))

import command                                           # noqa: E402
from netlist_text import element_fields, group_lines           # noqa: E402
from datasheet import rst_table                          # noqa: E402

BENCH      = "leakage"
CSV_NAME   = "leakage.csv"
TOP        = "railclamp"
SENSE      = "railclamp_sense"
SENSE_FILE = "railclamp_sense.spice"

LeakageError = command.BenchError

# ============================================================================
# Blocks and budget
# ============================================================================

# Subcircuit of each block and its name in the standby budget, in the order
# of the budget
BLOCKS = {
    "clamp_array": "array",
    "driver":      "driver",
    "restorer":    "restorer",
    "detector":    "detector",
    "mode_switch": "mode_switch",
}

# Share of each block in the plan's standby budget of 1000 nA
PLAN_NA = {
    "array":       390,
    "driver":      200,
    "restorer":    170,
    "detector":    80,
    "mode_switch": 10,
    "reserve":     150,
}

# Top level pins whose current is measured where they enter a block. MODE is
# tied to VDD in fast mode, and its current goes to the block it enters
# (mode_switch, which holds a weak pull-down on it).
SENSED_PINS = ("vdd", "mode")

# ============================================================================
# Stress
# ============================================================================

# The stress and the time steps are those of bench/idd.sp.
RAMP_S   = 100e-6
HOLD_S   = 100e-6
WINDOW_S = 20e-6
TRAN     = "tran 100n 200u 0 200n"

MODES = {
    "std":  {"instance": "xstd",  "supply": "vsups", "nodes": "vdds 0 modes"},
    "fast": {"instance": "xfast", "supply": "vsupf", "nodes": "vddf 0 vddf"},
}
MODE_NAMES = {"std": "standard", "fast": "fast"}

# A missed current path shows as a gap between the blocks and the supply.
# A path under the tolerance is not seen, for example the 9 nA that MODE
# draws in fast mode at ff_hot_rcmax (make leakage), so MODE is sensed by name.
MISMATCH_FRACTION = 0.01
MISMATCH_NA       = 2.0

COLUMNS = ["corner", "mode", "block", "current_na"]
TOTALS  = ("sum", "supply")


# ============================================================================
# Netlist text
# ============================================================================

def subckt_span(groups, name, where):
    """First and last group index of the one subcircuit of that name."""
    spans = []
    start = None
    for index, group in enumerate(groups):
        fields = [field.lower() for field in element_fields(group)]
        if not fields:
            continue
        if fields[0] == ".subckt" and start is not None:
            raise LeakageError(f"{where}: {name} is not closed")
        if fields[0] == ".subckt" and fields[1:2] == [name]:
            start = index
        elif fields[0] == ".ends" and start is not None:
            if fields[1:2] not in ([], [name]):
                raise LeakageError(f"{where}: {name} closed by {group[0].strip()!r}")
            spans.append((start, index))
            start = None
    if start is not None:
        raise LeakageError(f"{where}: {name} is not closed")
    if len(spans) != 1:
        raise LeakageError(f"{where}: expected one subcircuit {name}, found {len(spans)}")
    return spans[0]


def subckt_ports(text, name, where):
    """Port names of a subcircuit, in the netlist's own spelling."""
    groups = group_lines(text.splitlines(), where)
    start, _ = subckt_span(groups, name, where)
    return [field for field in element_fields(groups[start])[2:] if "=" not in field]


def block_ports(folder=command.NETLIST_DIR):
    """Ports of every block from its own netlist, VDD first."""
    ports = {}
    for block in BLOCKS:
        path = Path(folder) / f"{block}.spice"
        if not path.is_file():
            raise LeakageError(f"{path} not found")
        ports[block] = subckt_ports(path.read_text(), block, path)
        if not ports[block] or ports[block][0].lower() != "vdd":
            raise LeakageError(f"{path}: the first port of {block} is not VDD")
    return ports


def split_instance(fields):
    """Name, nodes, subcircuit and parameters of an X element."""
    words = [field for field in fields[1:] if "=" not in field]
    parameters = [field for field in fields[1:] if "=" in field]
    return fields[0], words[:-1], words[-1], parameters


# ============================================================================
# Sense netlist
# ============================================================================

def sense_netlist(text, ports, where="railclamp.spice"):
    """The top level renamed to SENSE, with every block pin on VDD or MODE
    moved to a node of its own and joined back by a zero-volt source.

    Returns the subcircuit text and the sources as (name, block label).
    """
    groups = group_lines(text.splitlines(), where)
    start, end = subckt_span(groups, TOP, where)
    header = element_fields(groups[start])
    top_pins = {pin.lower(): pin for pin in header[2:] if "=" not in pin}
    missing = [pin.upper() for pin in SENSED_PINS if pin not in top_pins]
    if missing:
        raise LeakageError(f"{where}: {TOP} has no pin {', '.join(missing)}")

    # block instances
    lines = [" ".join([header[0], SENSE] + header[2:])]
    sources = []
    found = {block: [] for block in ports}
    for group in groups[start + 1:end]:
        fields = element_fields(group)
        if not fields or fields[0][0].lower() != "x":
            lines += group
            continue
        name, nodes, block, parameters = split_instance(fields)
        block = block.lower()
        if block not in ports:
            lines += group
            continue
        found[block].append(name)
        if len(nodes) != len(ports[block]):
            raise LeakageError(f"{where}: {name} has {len(nodes)} nodes, "
                               f"{block} has {len(ports[block])} ports")
        if nodes[0].lower() != "vdd":
            raise LeakageError(f"{where}: VDD pin of {name} is on {nodes[0]}, not VDD")

        # own node and zero-volt source of each sensed pin
        label = BLOCKS.get(block, block)
        added = []
        for position, node in enumerate(nodes):
            if node.lower() not in SENSED_PINS:
                continue
            port = ports[block][position].lower()
            own = f"sense_{label}_{port}"
            source = f"vsense_{label}_{port}"
            nodes[position] = own
            added.append(f"{source} {top_pins[node.lower()]} {own} 0")
            sources.append((source, label))
        lines.append(" ".join([name] + nodes + [block] + parameters))
        lines += added

    for block, names in found.items():
        if len(names) != 1:
            raise LeakageError(f"{where}: expected one instance of {block}, "
                               f"found {len(names)}")
    lines.append(f".ends {SENSE}")
    return "\n".join(lines) + "\n", sources


# ============================================================================
# Deck
# ============================================================================

def printed(mode, source):
    """Name of a mean current in the deck, in nA."""
    return f"{source}_{mode}_na"


def branches_of(sources):
    """Branch and sign of every printed current, so that current drawn from
    the supply is positive."""
    branches = {}
    for mode, setting in MODES.items():
        branches[printed(mode, "supply")] = (f"{setting['supply']}#branch", "-")
        for source, _ in sources:
            branches[printed(mode, source)] = (f"v.{setting['instance']}.{source}#branch", "")
    return branches


def body(sources, sense_path):
    stop = RAMP_S + HOLD_S
    window = f"from={(stop - WINDOW_S) * 1e6:.6g}u to={stop * 1e6:.6g}u"
    ramp = f"pwl(0 0 {RAMP_S * 1e6:.6g}u {{vdd}} {stop * 1e6:.6g}u {{vdd}})"
    lines = [
        f".include {sense_path}",
        "",
        "* supplies, 1 ohm each",
        f"vsups   sups 0 {ramp}",
        "rsups   sups vdds 1",
        f"vsupf   supf 0 {ramp}",
        "rsupf   supf vddf 1",
        "",
        "* standard mode with MODE open, fast mode with MODE at VDD",
    ]
    lines += [f"{setting['instance']:<7s} {setting['nodes']} {SENSE}"
              for setting in MODES.values()]
    branches = branches_of(sources)

    lines += ["", ".control", "set num_threads=1",
              "save " + " ".join(branch for branch, _ in branches.values()), TRAN]
    means = {name: "mean_" + name.removesuffix("_na") for name in branches}
    for name, (branch, _) in branches.items():
        lines.append(f"meas tran {means[name]} avg {branch} {window}")
    for name, (_, sign) in branches.items():
        lines.append(f"let {name} = {sign}{means[name]}*1e9")
    lines += ["print " + " ".join(branches), ".endc"]
    return "\n".join(lines)


# ============================================================================
# Figures
# ============================================================================

def check_sum(mode, blocks, supply):
    """Raise when the blocks miss part of the supply current."""
    allowed = max(MISMATCH_FRACTION * abs(supply), MISMATCH_NA)
    if abs(blocks - supply) > allowed:
        raise LeakageError(f"{mode} mode: the blocks draw {blocks:.6g} nA and the "
                           f"supply {supply:.6g} nA, more than {allowed:.3g} nA apart, "
                           f"so a current path is not sensed")


def read_figures(stdout, sources, where):
    """Current of each block, their sum and the supply current, in nA."""
    found = command.values(stdout, list(branches_of(sources)), where)

    figures = {}
    for mode in MODES:
        supply = found[printed(mode, "supply")]
        if supply <= 0:
            raise LeakageError(f"{where}: supply current of {mode} mode is {supply:.6g} nA")
        blocks = {label: 0.0 for label in BLOCKS.values()}
        for source, label in sources:
            blocks[label] += found[printed(mode, source)]
        total = sum(blocks.values())
        check_sum(mode, total, supply)
        for label, current in blocks.items():
            figures[f"leak_{mode}_{label}_na"] = current
        figures[f"leak_{mode}_sum_na"] = total
        figures[f"leak_{mode}_supply_na"] = supply
    return figures


def rows_of(corner, figures):
    return [{"corner": corner, "mode": mode, "block": block,
             "current_na": figures[f"leak_{mode}_{block}_na"]}
            for mode in MODES for block in list(BLOCKS.values()) + list(TOTALS)]


# ============================================================================
# Tables
# ============================================================================

def write_csv(rows, path, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by char/leakage.py from {source}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["corner"], row["mode"], row["block"],
                             f"{row['current_na']:.6g}"])


def read_csv(path):
    if not Path(path).is_file():
        raise LeakageError(f"{path} not found")
    lines = [line for line in Path(path).read_text().splitlines()
             if not line.startswith("#")]
    table = list(csv.reader(lines))
    if not table or table[0] != COLUMNS:
        raise LeakageError(f"{path}: columns are not {', '.join(COLUMNS)}")
    known = set(BLOCKS.values()) | set(TOTALS)
    rows = []
    for fields in table[1:]:
        line = ",".join(fields)
        if len(fields) != len(COLUMNS) or fields[1] not in MODES or fields[2] not in known:
            raise LeakageError(f"{path}: unparsed line {line!r}")
        rows.append({"corner": fields[0], "mode": fields[1], "block": fields[2],
                     "current_na": command.number(fields[3], line)})
    if len(rows) != len(MODES) * len(known):
        raise LeakageError(f"{path}: {len(rows)} rows, expected {len(MODES) * len(known)}")
    return rows


def shown(value):
    """Three significant digits without an exponent."""
    if value == 0:
        return "0"
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}"


def format_table(rows):
    """RST table of the blocks against corner and mode, beside their budget."""
    columns = list(dict.fromkeys((row["corner"], row["mode"]) for row in rows))
    header = ["Block", "Budget (nA)"] + [f"{corner} {MODE_NAMES[mode]} (nA)"
                                        for corner, mode in columns]
    plan_blocks = sum(PLAN_NA[label] for label in BLOCKS.values())
    labels = {"sum": ("sum of blocks", plan_blocks),
              "supply": ("supply", sum(PLAN_NA.values()))}

    lines = []
    for block in list(BLOCKS.values()) + ["reserve"] + list(TOTALS):
        name, plan = labels.get(block, (block, PLAN_NA.get(block)))
        line = [name, f"{plan}"]
        for corner, mode in columns:
            if block == "reserve":
                line.append("")
                continue
            own = [row for row in rows if (row["corner"], row["mode"], row["block"])
                   == (corner, mode, block)]
            if len(own) != 1:
                raise LeakageError(f"{block} at {corner} {mode}: {len(own)} rows, "
                                   f"expected one")
            line.append(shown(own[0]["current_na"]))
        lines.append(line)
    return rst_table(header, lines)


def gather(out_dirs):
    return command.gather_tables(out_dirs, BENCH, CSV_NAME, read_csv)


# ============================================================================
# Main
# ============================================================================

def simulate():
    setting = command.corner()
    corner = setting["corner"]
    folder = Path(setting["dir"])

    # sense copy of the top level
    top = command.NETLIST_DIR / f"{TOP}.spice"
    if not top.is_file():
        raise LeakageError(f"{top} not found")
    text, sources = sense_netlist(top.read_text(), block_ports(), top)
    sense_path = folder / SENSE_FILE
    sense_path.write_text(f"* {SENSE_FILE} written by char/leakage.py from "
                          f"netlist/{TOP}.spice\n" + text)

    title = f"* leakage: settled supply current of each block at {corner}, both modes"
    deck = command.deck(title, body(sources, sense_path), setting,
                        upper=("clamp_array.spice",))
    stdout = command.run(BENCH, deck, folder)
    figures = read_figures(stdout, sources, BENCH)

    rows = rows_of(corner, figures)
    write_csv(rows, folder / CSV_NAME, f"netlist/{TOP}.spice at {corner}")
    command.report(figures)


def main(arguments):
    return command.gather_main(arguments, simulate,
                               lambda out_dirs: format_table(gather(out_dirs)),
                               "leakage.py", end="")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
