#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# set_trip.py  set trip point against supply
# ----------------------------------------------------------------------------

import csv
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spice_run

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "char" / "set_trip.sp"
NETLIST_DIR = ROOT / "netlist"
RUN_DIR = ROOT / "build" / "set_trip"
CSV_PATH = RUN_DIR / "set_trip.csv"
PLOT_PATH = ROOT / "doc" / "plots" / "set_trip.png"

NGSPICE = "ngspice"
TIMEOUT_S = 170
WORKERS = 4
TRIP_CHUNKS = 2

# ============================================================================
# Corners, supplies and budget
# ============================================================================

# corner name, MOS section, resistor section, capacitor section, temperature in C
CORNERS = {
    "ff_hot":       ("mos_ff", "res_bcs", "cap_bcs", 125),
    "ff_hot_rcmax": ("mos_ff", "res_wcs", "cap_wcs", 125),
}

SUPPLIES = [round(0.10 + 0.02 * step, 2) for step in range(61)] + [1.32]
REPORT_SUPPLIES = [0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.32]
BUDGET = 0.40

COLUMNS = ["corner", "vdd_v", "trip_lag_v", "ramp_lag_v", "ratio", "budget"]
RESULT_LINE = re.compile(r"^(trip|ramp)\s+(\S+)\s+(\S+)$")
FIELD = re.compile(r"@([A-Z]+)@")


SetTripError = spice_run.SpiceError


def supply_key(value):
    return f"{value:.2f}"


# ============================================================================
# Decks
# ============================================================================

def split_decks(template):
    """Return the trip deck and the ramp deck of the template."""
    decks = []
    lines = []
    for line in template.splitlines():
        lines.append(line)
        if line.strip().lower() == ".end":
            decks.append("\n".join(lines).strip("\n") + "\n")
            lines = []
    if any(line.strip() for line in lines) or len(decks) != 2:
        raise SetTripError(f"{TEMPLATE.name} must hold exactly two decks, "
                           f"each closed by .end")
    return decks


def fill_deck(deck, fields):
    names = set(FIELD.findall(deck))
    unknown = names - set(fields)
    if unknown:
        raise SetTripError("deck field without a value: "
                           + ", ".join(sorted(unknown)))
    return FIELD.sub(lambda match: str(fields[match.group(1)]), deck)


def corner_fields(corner, models_dir, supplies):
    mos, res, cap, temp_c = CORNERS[corner]
    return {
        "MODELS": models_dir,
        "MOS": mos,
        "RES": res,
        "CAP": cap,
        "TEMP": temp_c,
        "NETLIST": NETLIST_DIR,
        "SUPPLIES": " ".join(supply_key(supply) for supply in supplies),
    }


def require_node(netlist, node):
    """Fail unless some instance of the netlist connects to node."""
    path = NETLIST_DIR / netlist
    for line in path.read_text().splitlines():
        fields = line.split(";")[0].lower().split()
        if fields and fields[0].startswith("x") and node in fields[1:]:
            return
    raise SetTripError(f"{path}: no instance on node {node}")


def jobs_for(corner, decks, models_dir):
    """Corner, kind, run name and deck text of every run of one corner."""
    trip_deck, ramp_deck = decks
    jobs = []
    for chunk in range(TRIP_CHUNKS):
        supplies = SUPPLIES[chunk::TRIP_CHUNKS]
        fields = corner_fields(corner, models_dir, supplies)
        jobs.append((corner, "trip", f"{corner}_trip{chunk}",
                     fill_deck(trip_deck, fields)))
    fields = corner_fields(corner, models_dir, SUPPLIES)
    jobs.append((corner, "ramp", f"{corner}_ramp", fill_deck(ramp_deck, fields)))
    return jobs


# ============================================================================
# Running ngspice
# ============================================================================

def run_deck(name, text):
    deck_path = RUN_DIR / f"{name}.sp"
    deck_path.write_text(text)
    return spice_run.run(deck_path, NGSPICE, TIMEOUT_S)


def run_all(jobs):
    """Run every deck, at most WORKERS at a time.

    Returns {corner: {kind: [(run name, stdout)]}}.
    """
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(corner, kind, name, pool.submit(run_deck, name, text))
                   for corner, kind, name, text in jobs]
    outputs = {}
    errors = []
    for corner, kind, name, future in futures:
        try:
            text = future.result()
        except SetTripError as error:
            errors.append(str(error))
            continue
        outputs.setdefault(corner, {}).setdefault(kind, []).append((name, text))
    if errors:
        raise SetTripError("\n".join(errors))
    return outputs


# ============================================================================
# Parsing and checks
# ============================================================================

parse_number = spice_run.parse_number


def parse_output(text, kind):
    """Return {supply key: lag in V} from the trip or ramp lines of a run."""
    values = {}
    for raw in text.splitlines():
        line = raw.strip()
        if line.split(maxsplit=1)[:1] != [kind]:
            continue
        match = RESULT_LINE.match(line)
        if not match:
            raise SetTripError(f"unparsed line: {line!r}")
        supply = supply_key(parse_number(match.group(2), line))
        if match.group(3) == "unset":
            raise SetTripError(
                f"latch never set at VDD = {supply} V, "
                f"even with detb at VSS")
        lag = parse_number(match.group(3), line)
        if lag < 0:
            raise SetTripError(f"negative lag: {line!r}")
        if supply in values:
            raise SetTripError(f"value printed twice: {line!r}")
        values[supply] = lag
    return values


def corner_lags(corner, runs):
    """Trip and ramp lag of one corner over the whole sweep.

    runs is {kind: [(run name, stdout)]} with kind "trip" or "ramp".
    """
    lags = {"trip": {}, "ramp": {}}
    for kind, target in lags.items():
        for name, text in runs.get(kind, []):
            try:
                found = parse_output(text, kind)
            except SetTripError as error:
                raise SetTripError(f"{name}: {error}") from error
            for supply, lag in found.items():
                if supply in target:
                    raise SetTripError(
                        f"{corner}: {kind} lag at {supply} V printed twice")
                target[supply] = lag

    missing = [f"{kind} {supply} V"
               for supply in map(supply_key, SUPPLIES)
               for kind in lags if supply not in lags[kind]]
    if missing:
        raise SetTripError(f"{corner}: missing values: " + ", ".join(missing))
    return lags["trip"], lags["ramp"]


def within_budget(trip_lag, ramp_lag, share=BUDGET):
    """True when the ramp lag stays below share of the trip lag."""
    for value in (trip_lag, ramp_lag):
        if not math.isfinite(value) or value < 0:
            raise SetTripError(f"lag {value!r} is negative or not finite")
    return ramp_lag < share * trip_lag


def lag_ratio(trip_lag, ramp_lag):
    return ramp_lag / trip_lag if trip_lag > 0 else math.inf


def corner_rows(corner, trips, ramps):
    rows = []
    for supply in SUPPLIES:
        key = supply_key(supply)
        trip_lag, ramp_lag = trips[key], ramps[key]
        rows.append({
            "corner": corner,
            "vdd_v": supply,
            "trip_lag_v": trip_lag,
            "ramp_lag_v": ramp_lag,
            "ratio": lag_ratio(trip_lag, ramp_lag),
            "budget": within_budget(trip_lag, ramp_lag),
        })
    return rows


def build_rows(outputs):
    rows = []
    for corner in CORNERS:
        trips, ramps = corner_lags(corner, outputs.get(corner, {}))
        rows += corner_rows(corner, trips, ramps)
    return rows


# ============================================================================
# Output
# ============================================================================

def budget_word(holds):
    return "holds" if holds else "OVER"


def format_corner(rows, corner):
    own = [row for row in rows if row["corner"] == corner]
    chosen = {supply_key(supply) for supply in REPORT_SUPPLIES}
    header = ["VDD (V)", "trip lag (mV)", "ramp lag (mV)", "ratio (%)",
              f"budget {BUDGET:.0%}"]
    cells = [header]
    for row in own:
        if supply_key(row["vdd_v"]) not in chosen:
            continue
        cells.append([f"{row['vdd_v']:.2f}",
                      f"{row['trip_lag_v'] * 1e3:.1f}",
                      f"{row['ramp_lag_v'] * 1e3:.1f}",
                      f"{row['ratio'] * 100:.1f}",
                      budget_word(row["budget"])])
    widths = [max(len(line[index]) for line in cells)
              for index in range(len(header))]
    lines = [corner]
    for line in cells:
        lines.append("  ".join(cell.rjust(width)
                               for cell, width in zip(line, widths)))

    lowest = min(own, key=lambda row: row["trip_lag_v"])
    lines.append(f"smallest trip lag {lowest['trip_lag_v'] * 1e3:.1f} mV "
                 f"at VDD = {lowest['vdd_v']:.2f} V")
    over = [row for row in own if not row["budget"]]
    if over:
        where = ", ".join(f"{row['vdd_v']:.2f}" for row in over)
        lines.append(f"budget exceeded at {len(over)} of {len(own)} points, "
                     f"VDD = {where} V")
    else:
        lines.append(f"budget holds at all {len(own)} points from "
                     f"{SUPPLIES[0]:.2f} V to {SUPPLIES[-1]:.2f} V")
    return "\n".join(lines)


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["corner"], f"{row['vdd_v']:.2f}",
                             f"{row['trip_lag_v']:.6g}",
                             f"{row['ramp_lag_v']:.6g}",
                             f"{row['ratio']:.4f}",
                             budget_word(row["budget"]).lower()])


def write_plot(rows, path):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError as error:
        raise SetTripError(f"matplotlib not found: {error}") from error

    # The trip curves of the two corners nearly coincide, so the first is
    # drawn wider to stay visible under the second.
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    styles = zip(CORNERS, ("tab:blue", "tab:red"), (3.0, 1.2))
    for corner, colour, width in styles:
        own = [row for row in rows if row["corner"] == corner]
        supplies = [row["vdd_v"] for row in own]
        axes.plot(supplies, [row["trip_lag_v"] * 1e3 for row in own],
                  color=colour, linewidth=width, label=f"trip, {corner}")
        axes.plot(supplies, [row["ramp_lag_v"] * 1e3 for row in own],
                  color=colour, linewidth=1.2, linestyle="--",
                  label=f"ramp, {corner}")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("VDD - detb (mV)")
    axes.set_xlim(0, 1.4)
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


# ============================================================================
# Main
# ============================================================================

def main():
    start = time.monotonic()
    try:
        ngspice_dir = spice_run.prepare(RUN_DIR, NGSPICE)
        CSV_PATH.unlink(missing_ok=True)
        decks = split_decks(TEMPLATE.read_text())

        # The decks reach these nodes by their names inside the subcircuits,
        # and a renamed node would leave a source on a floating net.
        require_node("restorer.spice", "rst")
        require_node("railclamp.spice", "detb")

        models_dir = ngspice_dir / "models"
        jobs = [job for corner in CORNERS
                for job in jobs_for(corner, decks, models_dir)]
        rows = build_rows(run_all(jobs))

        write_csv(rows, CSV_PATH)
        print("\n\n".join(format_corner(rows, corner) for corner in CORNERS))
        write_plot(rows, PLOT_PATH)
    except (SetTripError, OSError) as error:
        print(f"set_trip: {error}", file=sys.stderr)
        return 1

    print(f"wrote {CSV_PATH.relative_to(ROOT)} and "
          f"{PLOT_PATH.relative_to(ROOT)} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
