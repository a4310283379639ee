#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characterise.py  MOS off- and on-current per um of width
# ----------------------------------------------------------------------------

import csv
import math
import re
import sys
from pathlib import Path

import spice_run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "char" / "devices.sp"
RUN_DIR = ROOT / "build" / "char"
CSV_PATH = RUN_DIR / "devices.csv"

NGSPICE = "ngspice"
TIMEOUT_S = 300

# ============================================================================
# Devices, corners and figures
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

# corner name, MOS library section, temperature in C
CORNERS = {
    "ff_hot": ("mos_ff", 125),
    "ss_hot": ("mos_ss", 125),
    "tt":     ("mos_tt", 27),
}

# column, corner, printed quantity, scale from SI, drain current
FIGURES = [
    ("ioff_ff_hot_na_per_um",     "ff_hot", "ioff",    1e9,  True),
    ("ion_ss_hot_1v08_ma_per_um", "ss_hot", "ion1v08", 1e3,  True),
    ("ion_ss_hot_2v2_ma_per_um",  "ss_hot", "ion2v2",  1e3,  True),
    ("cgg_tt_ff_per_um",          "tt",     "cgg",     1e15, False),
]

COLUMNS = ["device", "l_um"] + [figure[0] for figure in FIGURES]
QUANTITIES = {figure[2] for figure in FIGURES}
TAGS = {device[0] for device in DEVICES}

RESULT_LINE = re.compile(r"^([a-z0-9]+)_([a-z0-9]+) = (\S+)$")
WIDTH_LINE = re.compile(r"^width = (\S+)$")


CharacterisationError = spice_run.SpiceError


# ============================================================================
# Deck per corner
# ============================================================================

def corner_deck(template, process, temp_c):
    deck, lib_count = re.subn(
        r"^(\.lib\s+cornerMOS(?:lv|hv)\.lib\s+)mos_\w+[ \t]*$",
        lambda match: match.group(1) + process,
        template, flags=re.MULTILINE)
    deck, temp_count = re.subn(
        r"^\.temp\s+\S+[ \t]*$", f".temp {temp_c}", deck, flags=re.MULTILINE)
    if lib_count != 2 or temp_count != 1:
        raise CharacterisationError(
            f"deck template needs two MOS corner .lib lines and one .temp line, "
            f"found {lib_count} and {temp_count}")
    return deck


# ============================================================================
# Running ngspice
# ============================================================================

def run_corner(corner, template):
    process, temp_c = CORNERS[corner]
    deck_path = RUN_DIR / f"{corner}.sp"
    deck_path.write_text(corner_deck(template, process, temp_c))
    return spice_run.run(deck_path, NGSPICE, TIMEOUT_S)


# ============================================================================
# Parsing and checks
# ============================================================================

parse_number = spice_run.parse_number


def parse_output(text):
    """Return the printed width in m and {(quantity, tag): value in SI}."""
    width = None
    values = {}
    for raw in text.splitlines():
        line = raw.strip()
        first = re.split(r"[\s_=]", line, maxsplit=1)[0]
        if first == "width":
            match = WIDTH_LINE.match(line)
            if not match or width is not None:
                raise CharacterisationError(f"unparsed line: {line!r}")
            width = parse_number(match.group(1), line)
            continue
        if first not in QUANTITIES:
            continue

        match = RESULT_LINE.match(line)
        if not match or match.group(2) not in TAGS:
            raise CharacterisationError(f"unparsed line: {line!r}")
        key = (match.group(1), match.group(2))
        if key in values:
            raise CharacterisationError(f"value printed twice: {line!r}")
        values[key] = parse_number(match.group(3), line)

    if width is None or width <= 0:
        raise CharacterisationError("device width missing or not positive")
    return width, values


def per_um_table(outputs):
    """Turn the printed output of each corner into one row per device."""
    parsed = {}
    for corner in CORNERS:
        if corner not in outputs:
            raise CharacterisationError(f"{corner}: no output")
        try:
            parsed[corner] = parse_output(outputs[corner])
        except CharacterisationError as error:
            raise CharacterisationError(f"{corner}: {error}") from error

    rows = []
    missing = []
    for tag, model, length in DEVICES:
        row = {"device": model, "l_um": length}

        # The bench ammeters read current into the pin, so PMOS drain
        # currents come out negative and are flipped here.
        sign = -1.0 if model.endswith("pmos") else 1.0
        for column, corner, quantity, scale, drain in FIGURES:
            width, values = parsed[corner]
            if (quantity, tag) not in values:
                missing.append(f"{corner} {quantity}_{tag}")
                continue
            value = values[(quantity, tag)] * scale / (width * 1e6)
            if drain:
                value *= sign
            if not math.isfinite(value) or value <= 0:
                raise CharacterisationError(
                    f"{column} of {model} l={length} is {value:g}, "
                    f"expected a positive number")
            row[column] = value
        rows.append(row)
    if missing:
        raise CharacterisationError("missing values: " + ", ".join(missing))
    return rows


# ============================================================================
# Output
# ============================================================================

def format_row(row, digits):
    return ([row["device"], f"{row['l_um']:.2f}"] +
            [f"{row[column]:.{digits}g}" for column in COLUMNS[2:]])


def format_table(rows):
    cells = [COLUMNS] + [format_row(row, 4) for row in rows]
    widths = [max(len(line[index]) for line in cells)
              for index in range(len(COLUMNS))]
    lines = []
    for line in cells:
        text = [line[0].ljust(widths[0])]
        text += [cell.rjust(width) for cell, width in zip(line[1:], widths[1:])]
        lines.append("  ".join(text))
    return "\n".join(lines)


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(format_row(row, 6))


# ============================================================================
# Main
# ============================================================================

def main():
    try:
        spice_run.prepare(RUN_DIR, NGSPICE)
        CSV_PATH.unlink(missing_ok=True)
        template = DECK.read_text()

        outputs = {corner: run_corner(corner, template)
                   for corner in CORNERS}
        rows = per_um_table(outputs)
    except (CharacterisationError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    write_csv(rows, CSV_PATH)
    print(format_table(rows))
    print(f"wrote {CSV_PATH.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
