#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characterise.py  MOS off- and on-current per um of width
# ----------------------------------------------------------------------------

import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import command

DECK = ROOT / "char" / "devices.sp"
CSV_NAME = "devices.csv"
BENCH = "devices"

BenchError = command.BenchError

# ============================================================================
# Devices and figures
# ============================================================================

# tag in devices.sp, model, drawn length
DEVICES = [
    ("lvn013", "sg13_lv_nmos", 0.13),
    ("lvn030", "sg13_lv_nmos", 0.30),
    ("lvn050", "sg13_lv_nmos", 0.50),
    ("hvn045", "sg13_hv_nmos", 0.45),
    ("hvn060", "sg13_hv_nmos", 0.60),
    ("lvp013", "sg13_lv_pmos", 0.13),
    ("lvp030", "sg13_lv_pmos", 0.30),
    ("hvp040", "sg13_hv_pmos", 0.40),
    ("hvp060", "sg13_hv_pmos", 0.60),
]

# Every quantity is printed at every corner, with VDD at that corner's supply.
# quantity, unit, scale from SI, drain current
QUANTITIES = [
    ("ioff",   "na_per_um", 1e9,  True),
    ("ion",    "ma_per_um", 1e3,  True),
    ("ion2v2", "ma_per_um", 1e3,  True),
    ("cgg",    "ff_per_um", 1e15, False),
]

# quantity, corner it is quoted at
QUOTED = [
    ("ioff",   "ff_hot"),
    ("ion",    "ss_hot"),
    ("ion2v2", "ss_hot"),
    ("cgg",    "tt"),
]

UNITS = {quantity: unit for quantity, unit, _, _ in QUANTITIES}
COLUMNS = ["device", "l_um"] + [f"{quantity}_{unit}"
                                for quantity, unit, _, _ in QUANTITIES]
QUOTED_COLUMNS = ["device", "l_um"] + [f"{quantity}_{corner}_{UNITS[quantity]}"
                                       for quantity, corner in QUOTED]


# ============================================================================
# Deck
# ============================================================================

def split_deck(text):
    """Title line and body of devices.sp, without its .end."""
    lines = text.rstrip("\n").splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise BenchError(f"{DECK.name} must end with .end")
    for line in lines:
        first = line.split(maxsplit=1)[:1]
        if first and first[0].lower() in (".lib", ".temp", ".include"):
            raise BenchError(f"{DECK.name} sets its own corner: {line!r}")
    return lines[0], "\n".join(lines[1:-1])


def corner_deck(setting):
    title, body = split_deck(DECK.read_text())
    return command.deck(title, body, setting, upper=())


# ============================================================================
# Parsing and checks
# ============================================================================

def output_names():
    return ["width", "supply"] + [f"{quantity}_{tag}"
                                  for quantity, _, _, _ in QUANTITIES
                                  for tag, _, _ in DEVICES]


def per_um_rows(stdout, vdd, where):
    """One row per device, in the units of COLUMNS."""
    found = command.values(stdout, output_names(), where)
    width = found["width"]
    if width <= 0:
        raise BenchError(f"{where}: width {width:g} is not positive")
    if not math.isclose(found["supply"], vdd, rel_tol=1e-6):
        raise BenchError(f"{where}: the deck ran at {found['supply']:g} V, "
                         f"the corner is at {vdd:g} V")

    rows = []
    for tag, model, length in DEVICES:
        row = {"device": model, "l_um": length}

        # The bench ammeters read current into the pin, so PMOS drain
        # currents come out negative and are flipped here.
        sign = -1.0 if model.endswith("pmos") else 1.0
        for quantity, unit, scale, drain in QUANTITIES:
            value = found[f"{quantity}_{tag}"] * scale / (width * 1e6)
            if drain:
                value *= sign
            if value <= 0:
                raise BenchError(f"{where}: {quantity} of {model} l={length} "
                                 f"is {value:g}, expected a positive number")
            row[f"{quantity}_{unit}"] = value
        rows.append(row)
    return rows


def figures(rows):
    result = {}
    for (tag, _, _), row in zip(DEVICES, rows):
        for quantity, unit, _, _ in QUANTITIES:
            result[f"{quantity}_{tag}_{unit}"] = row[f"{quantity}_{unit}"]
    return result


# ============================================================================
# Tables
# ============================================================================

def format_row(row, columns, digits):
    return ([row["device"], f"{row['l_um']:.2f}"] +
            [f"{row[column]:.{digits}g}" for column in columns[2:]])


def format_table(rows, columns):
    cells = [columns] + [format_row(row, columns, 4) for row in rows]
    widths = [max(len(line[index]) for line in cells)
              for index in range(len(columns))]
    lines = []
    for line in cells:
        text = [line[0].ljust(widths[0])]
        text += [cell.rjust(width) for cell, width in zip(line[1:], widths[1:])]
        lines.append("  ".join(text))
    return "\n".join(lines)


def write_csv(rows, columns, path, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by char/characterise.py from {source}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow(format_row(row, columns, 6))


def read_csv(path, columns):
    if not path.is_file():
        raise BenchError(f"{path} not found")
    lines = [line for line in path.read_text().splitlines()
             if not line.startswith("#")]
    table = list(csv.reader(lines))
    if not table or table[0] != columns:
        raise BenchError(f"{path}: columns are not {', '.join(columns)}")
    rows = []
    for fields in table[1:]:
        if len(fields) != len(columns):
            raise BenchError(f"{path}: unparsed line {','.join(fields)!r}")
        row = {"device": fields[0]}
        for column, text in zip(columns[1:], fields[1:]):
            row[column] = command.number(text, path)
        rows.append(row)
    expected = [(model, length) for _, model, length in DEVICES]
    if [(row["device"], row["l_um"]) for row in rows] != expected:
        raise BenchError(f"{path}: devices differ from the device list")
    return rows


# ============================================================================
# Gathering the quoted corners
# ============================================================================

def corner_csv(out_dir, corner):
    return command.sim_table(out_dir, BENCH, corner, CSV_NAME)


def gather(out_dir):
    """Quoted rows from the corner tables that signoff sim left in out_dir."""
    command.check_runs(out_dir, BENCH, CSV_NAME)
    tables = {corner: read_csv(corner_csv(out_dir, corner), COLUMNS)
              for corner in dict.fromkeys(corner for _, corner in QUOTED)}
    rows = []
    for index, (_, model, length) in enumerate(DEVICES):
        row = {"device": model, "l_um": length}
        for quantity, corner in QUOTED:
            unit = UNITS[quantity]
            row[f"{quantity}_{corner}_{unit}"] = \
                tables[corner][index][f"{quantity}_{unit}"]
        rows.append(row)
    return rows


# ============================================================================
# Main
# ============================================================================

def simulate():
    setting = command.corner()
    where = f"{BENCH} at {setting['corner']}"
    stdout = command.run(BENCH, corner_deck(setting), setting["dir"])
    rows = per_um_rows(stdout, setting["vdd"], where)
    write_csv(rows, COLUMNS, setting["dir"] / CSV_NAME,
              f"char/devices.sp at {setting['corner']}")
    command.report(figures(rows))


def gather_main(out_dir):
    rows = gather(out_dir)
    path = Path(out_dir) / CSV_NAME
    corners = ", ".join(dict.fromkeys(corner for _, corner in QUOTED))
    write_csv(rows, QUOTED_COLUMNS, path,
              f"signoff/char.toml bench {BENCH} at {corners}")
    print(format_table(rows, QUOTED_COLUMNS))
    print(f"wrote {path}", file=sys.stderr)


def main(arguments):
    if not arguments:
        return command.main(simulate)
    if arguments[0] == "gather" and len(arguments) == 2:
        return command.main(lambda: gather_main(arguments[1]))
    print("usage: characterise.py [gather OUT_DIR]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
