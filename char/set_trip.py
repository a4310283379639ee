#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# set_trip.py  set trip point against supply
# ----------------------------------------------------------------------------

import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import command

TEMPLATE = ROOT / "char" / "set_trip.sp"
PLOT_PATH = ROOT / "doc" / "plots" / "set_trip.png"
CSV_NAME = "set_trip.csv"
BENCH = "set_trip"

WORKERS = 2
TRIP_CHUNKS = 2

SetTripError = command.BenchError

# ============================================================================
# Supplies, budget and quoted corners
# ============================================================================

SUPPLIES = [round(0.10 + 0.02 * step, 2) for step in range(61)] + [1.32]
REPORT_SUPPLIES = [0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.32]
BUDGET = 0.40

QUOTED_CORNERS = ["ff_hot", "ff_hot_rcmax"]

COLUMNS = ["corner", "vdd_v", "trip_lag_v", "ramp_lag_v", "ratio", "budget"]
RESULT_LINE = re.compile(r"^(trip|ramp)\s+(\S+)\s+(\S+)$")
FIELD = re.compile(r"@([A-Z]+)@")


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
    for deck in decks:
        for line in deck.splitlines():
            first = line.split(maxsplit=1)[:1]
            if first and first[0].lower() in (".lib", ".temp", ".include"):
                raise SetTripError(f"{TEMPLATE.name} sets its own corner "
                                   f"or cells: {line!r}")
    return decks


def fill_deck(deck, fields):
    names = set(FIELD.findall(deck))
    unknown = names - set(fields)
    if unknown:
        raise SetTripError("deck field without a value: "
                           + ", ".join(sorted(unknown)))
    return FIELD.sub(lambda match: str(fields[match.group(1)]), deck)


def corner_deck(deck, setting, supplies, upper):
    """The deck with the corner header, the cells and the upper levels."""
    text = fill_deck(deck, {"SUPPLIES": " ".join(map(supply_key, supplies))})
    lines = text.rstrip("\n").splitlines()
    return command.deck(lines[0], "\n".join(lines[1:-1]), setting, upper)


def require_node(text, subckt, node, where):
    """Fail unless some element of subckt in text connects to node."""
    inside = False
    for line in text.splitlines():
        fields = line.split(";")[0].split("$")[0].lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == subckt
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0][0] not in "*.+" and node in fields[1:]:
            return
    raise SetTripError(f"{where}: no element of {subckt} on node {node}")


def jobs_for(setting, decks):
    """Kind, run name and deck text of every run of one corner."""
    trip_deck, ramp_deck = decks
    jobs = []
    for chunk in range(TRIP_CHUNKS):
        supplies = SUPPLIES[chunk::TRIP_CHUNKS]
        jobs.append(("trip", f"trip{chunk}",
                     corner_deck(trip_deck, setting, supplies, ())))
    jobs.append(("ramp", "ramp",
                 corner_deck(ramp_deck, setting, SUPPLIES,
                             command.UPPER_LEVELS)))
    return jobs


# ============================================================================
# Running ngspice
# ============================================================================

def run_all(jobs, folder):
    """Run every deck in a folder of its own, at most WORKERS at a time.

    Returns {kind: [(run name, output)]}.
    """
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(kind, name,
                    pool.submit(command.run, name, text, Path(folder) / name))
                   for kind, name, text in jobs]
    outputs = {}
    errors = []
    for kind, name, future in futures:
        try:
            text = future.result()
        except SetTripError as error:
            errors.append(str(error))
            continue
        outputs.setdefault(kind, []).append((name, text))
    if errors:
        raise SetTripError("\n".join(errors))
    return outputs


# ============================================================================
# Parsing and checks
# ============================================================================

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
        supply = supply_key(command.number(match.group(2), line))
        if match.group(3) == "unset":
            raise SetTripError(
                f"latch never set at VDD = {supply} V, "
                f"even with detb at VSS")
        lag = command.number(match.group(3), line)
        if lag < 0:
            raise SetTripError(f"negative lag: {line!r}")
        if supply in values:
            raise SetTripError(f"value printed twice: {line!r}")
        values[supply] = lag
    return values


def corner_lags(corner, runs):
    """Trip and ramp lag of one corner over the whole sweep.

    runs is {kind: [(run name, output)]} with kind "trip" or "ramp".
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


def figures(rows):
    """Figures of one corner. The top supply over budget is printed only
    when some point is over."""
    worst = max(rows, key=lambda row: row["ratio"])
    lowest = min(rows, key=lambda row: row["trip_lag_v"])
    over = [row["vdd_v"] for row in rows if not row["budget"]]
    result = {
        "ratio_max_pct":      worst["ratio"] * 100,
        "ratio_max_vdd_v":    worst["vdd_v"],
        "trip_lag_min_mv":    lowest["trip_lag_v"] * 1e3,
        "trip_lag_min_vdd_v": lowest["vdd_v"],
        "ramp_lag_max_mv":    max(row["ramp_lag_v"] for row in rows) * 1e3,
        "over_budget_points": len(over),
    }
    if over:
        result["over_budget_top_vdd_v"] = max(over)
    return result


# ============================================================================
# Tables and plot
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
                 f"at VDD {lowest['vdd_v']:.2f} V")
    over = [row for row in own if not row["budget"]]
    if over:
        where = ", ".join(f"{row['vdd_v']:.2f}" for row in over)
        lines.append(f"budget exceeded at {len(over)} of {len(own)} points, "
                     f"VDD {where} V")
    else:
        lines.append(f"budget holds at all {len(own)} points from "
                     f"{SUPPLIES[0]:.2f} V to {SUPPLIES[-1]:.2f} V")
    return "\n".join(lines)


def write_csv(rows, path, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by char/set_trip.py from {source}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["corner"], f"{row['vdd_v']:.2f}",
                             f"{row['trip_lag_v']:.6g}",
                             f"{row['ramp_lag_v']:.6g}",
                             f"{row['ratio']:.4f}",
                             budget_word(row["budget"]).lower()])


def read_csv(path, corner):
    """Rows of one corner's table, with ratio and budget worked out again."""
    if not path.is_file():
        raise SetTripError(f"{path} not found")
    lines = [line for line in path.read_text().splitlines()
             if not line.startswith("#")]
    table = list(csv.reader(lines))
    if not table or table[0] != COLUMNS:
        raise SetTripError(f"{path}: columns are not {', '.join(COLUMNS)}")
    trips, ramps = {}, {}
    for fields in table[1:]:
        line = ",".join(fields)
        if len(fields) != len(COLUMNS) or fields[0] != corner:
            raise SetTripError(f"{path}: unparsed line {line!r}")
        key = supply_key(command.number(fields[1], line))
        if key in trips:
            raise SetTripError(f"{path}: value printed twice: {line!r}")
        trips[key] = command.number(fields[2], line)
        ramps[key] = command.number(fields[3], line)
    missing = [key for key in map(supply_key, SUPPLIES) if key not in trips]
    if missing or len(trips) != len(SUPPLIES):
        raise SetTripError(f"{path}: supplies differ from the sweep")
    return corner_rows(corner, trips, ramps)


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
    styles = zip(QUOTED_CORNERS, ("tab:blue", "tab:red"), (3.0, 1.2))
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
    figure.savefig(path, dpi=100, metadata={"Software": "char/set_trip.py"})
    pyplot.close(figure)


# ============================================================================
# Gathering the quoted corners
# ============================================================================

def corner_csv(out_dir, corner):
    return command.sim_table(out_dir, BENCH, corner, CSV_NAME)


def gather(out_dir):
    command.check_runs(out_dir, BENCH, CSV_NAME)
    rows = []
    for corner in QUOTED_CORNERS:
        rows += read_csv(corner_csv(out_dir, corner), corner)
    return rows


# ============================================================================
# Main
# ============================================================================

def simulate():
    setting = command.corner()
    corner = setting["corner"]
    decks = split_decks(TEMPLATE.read_text())

    # The decks reach these nodes by their names inside the subcircuits,
    # and a renamed node would leave a source on a floating net.
    require_node(setting["netlist"].read_text(), "restorer", "rst",
                 setting["netlist"])
    railclamp = command.NETLIST_DIR / "railclamp.spice"
    require_node(railclamp.read_text(), "railclamp", "detb", railclamp)

    outputs = run_all(jobs_for(setting, decks), setting["dir"])
    trips, ramps = corner_lags(corner, outputs)
    rows = corner_rows(corner, trips, ramps)
    write_csv(rows, setting["dir"] / CSV_NAME,
              f"char/set_trip.sp at {corner}")
    command.report(figures(rows))


def gather_main(out_dir):
    rows = gather(out_dir)
    path = Path(out_dir) / CSV_NAME
    write_csv(rows, path, f"signoff/char.toml bench {BENCH} at "
              + ", ".join(QUOTED_CORNERS))
    write_plot(rows, PLOT_PATH)
    print("\n\n".join(format_corner(rows, corner)
                      for corner in QUOTED_CORNERS))
    print(f"wrote {path} and {PLOT_PATH.relative_to(ROOT)}", file=sys.stderr)


def main(arguments):
    if not arguments:
        return command.main(simulate)
    if arguments[0] == "gather" and len(arguments) == 2:
        return command.main(lambda: gather_main(arguments[1]))
    print("usage: set_trip.py [gather OUT_DIR]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
