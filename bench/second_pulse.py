#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# second_pulse.py  second 1 A pulse across the release
# ----------------------------------------------------------------------------

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import command                                           # noqa: E402
import firing                                            # noqa: E402

# ============================================================================
# Stress
# ============================================================================

SOURCE_OHM  = 24
POWER_UP    = 10e-6
FIRST_PULSE = 16e-6
TLP_OHM     = 50
TLP_VOLTS   = 52.5
FALL_END_V  = 0.3
FLOOR_V     = 0.3
CLAMPS      = 3

# Steps of the release bench. Longer ones stop ngspice with a time step too
# small where the lockout latch flips.
PRINT_STEP  = 2e-9
MAX_STEP    = 20e-9

# A deck that still stops so, as at some mismatch samples, is run once more
# with first-order gear, which is about six times slower and ran those decks.
FALLBACK_OPTION = ".option maxord=1"

# Cases of the second pulse, each from the first firing's timer trip (trip),
# gate fall (fall, from the trip until the gate is below 0.3 V) and slow-path
# lockout (lock, from the trip until lock is below 0.4 V). The last case sits
# halfway through the lockout, which ends inside the fall in standard mode
# and after it in fast mode.
CASES = (
    ("before", "trip - 0.11u"),
    ("trip",   "trip"),
    ("fall10", "trip + 0.1*(fall - trip)"),
    ("fall50", "trip + 0.5*(fall - trip)"),
    ("fall90", "trip + 0.9*(fall - trip)"),
    ("lockout", "trip + 0.5*(lock - trip)"),
)

# The first pass runs past the slowest on-time, fall and lockout of the mode.
# The second pass runs 1.6 on-times past the latest second pulse, and 3 us
# more, so that a firing after the second one is seen.
MODES = {
    "std":  {"mode": "open", "first_run": 12e-6},
    "fast": {"mode": "vdd",  "first_run": 6e-6},
}
SECOND_RUN_ONTIMES = 1.6
SECOND_RUN_EXTRA   = 3e-6


# ============================================================================
# Deck
# ============================================================================

def tlp_points(start):
    """A TLP pulse as PWL points from start, an expression in braces or a
    number. Each edge begins and ends with 10 mV in 0.1 ns, because a
    full-slope corner on a powered clamp stops ngspice with a time step too
    small."""
    top = f"{{vdd+{TLP_VOLTS}}}"
    near_top = f"{{vdd+{TLP_VOLTS - 0.01:.2f}}}"
    edges = ((0, "{vdd}"), (0.1e-9, "{vdd+0.01}"), (9.9e-9, near_top), (10e-9, top),
             (110e-9, top), (110.1e-9, near_top), (119.9e-9, "{vdd+0.01}"), (120e-9, "{vdd}"))
    return " ".join(f"{{{start}+{offset:.4g}}} {level}" for offset, level in edges)


def clamp_lines(index, mode):
    """One clamp behind its own supply and TLP line. The second pulse waits
    at 1 ms until the first pass has placed it."""
    node = f"vdd{index}"
    mode_node = f"mode{index}" if MODES[mode]["mode"] == "open" else node
    first = tlp_points(f"{FIRST_PULSE:.6g}")
    second = tlp_points(f"t2_{index}")
    return [
        f"vsup{index}  sup{index} 0 pwl(0 0 {POWER_UP:.6g} {{vdd}})",
        f"rsup{index}  sup{index} {node} {SOURCE_OHM}",
        f"vtlp{index}  tlp{index} 0 pwl(0 0 {POWER_UP:.6g} {{vdd}} {first}",
        f"+               {second})",
        f"rtlp{index}  tlp{index} {node} {TLP_OHM}",
        f"x{index}     {node} 0 {mode_node} railclamp",
    ]


def control_lines(cases, mode):
    """First pass, placement of each clamp's second pulse, second pass."""
    first_stop = FIRST_PULSE + MODES[mode]["first_run"]
    # Twelve digits keep the time points of a fast edge apart in the table.
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "set numdgt=12"]
    saves = []
    for index in range(1, len(cases) + 1):
        saves += [f"vdd{index}", f"x{index}.gate", f"x{index}.xrestorer.rst",
                  f"x{index}.xrestorer.lock"]
    lines += ["save " + " ".join(saves), f"tran {PRINT_STEP:.6g} {first_stop:.6g} 0 {MAX_STEP:.6g}", ""]

    lines.append("* first pass, trip, fall and lockout of each clamp")
    for index, (case, place) in enumerate(cases, start=1):
        lines += [
            f"meas tran vend{index} find v(vdd{index}) at={FIRST_PULSE - 0.1e-6:.6g}",
            f"let half{index} = vend{index}/2",
            f"meas tran trip{index} when v(x{index}.xrestorer.rst)=$&half{index} rise=1 "
            f"from={FIRST_PULSE:.6g}",
            f"meas tran fall{index} when v(x{index}.gate)={FALL_END_V} fall=last",
            f"meas tran lock{index} when v(x{index}.xrestorer.lock)=0.4 fall=last",
            f"let trip = trip{index}",
            f"let fall = fall{index}",
            f"let lock = lock{index}",
            f"let t2_{index} = {place}",
            f"let trip_{index}_us = (trip{index} - {FIRST_PULSE:.6g})*1e6",
            f"let fall_{index}_us = (fall{index} - trip{index})*1e6",
            f"let lockout_{index}_us = (lock{index} - trip{index})*1e6",
            f"let place_{index}_us = (t2_{index} - trip{index})*1e6",
            f"print trip_{index}_us fall_{index}_us lockout_{index}_us place_{index}_us",
            f"alterparam t2_{index} = $&t2_{index}",
        ]
    lines += ["", "* second pass, run past the latest second pulse", "let latest = t2_1"]
    for index in range(2, len(cases) + 1):
        lines += [f"if t2_{index} > latest", f"  let latest = t2_{index}", "end"]
    lines += [
        f"let ontime = trip1 - {FIRST_PULSE:.6g}",
        f"let stop = latest + {SECOND_RUN_ONTIMES}*ontime + {SECOND_RUN_EXTRA:.6g}",
        "reset",
        f"tran {PRINT_STEP:.6g} $&stop 0 {MAX_STEP:.6g}",
        "",
    ]
    for index in range(1, len(cases) + 1):
        lines.append(f"meas tran vdd_peak_{index}_v max v(vdd{index}) "
                     f"from={FIRST_PULSE + 0.2e-6:.6g}")
    columns = " ".join(f"vdd{index} x{index}.gate" for index in range(1, len(cases) + 1))
    lines += [f"wrdata second_pulse.txt {columns}", ".endc"]
    return lines


def body(cases, mode, option=None):
    params = " ".join(f"t2_{index}=1m" for index in range(1, len(cases) + 1))
    lines = ([option] if option else []) + [f".param {params}", ""]
    for index in range(1, len(cases) + 1):
        lines += clamp_lines(index, mode) + [""]
    return "\n".join(lines + control_lines(cases, mode))


# ============================================================================
# Runs
# ============================================================================

def decks(cases=CASES, size=CLAMPS):
    """The cases in groups of at most size clamps a deck."""
    return [cases[start:start + size] for start in range(0, len(cases), size)]


def simulate(mode, group, number, setting):
    """Figures of one deck of up to three clamps, by case."""
    name = f"{mode}_{number}"
    title = f"* second_pulse: {mode} mode, cases {', '.join(case for case, _ in group)}"
    folder = Path(setting["dir"]) / name
    try:
        stdout = command.run(name, command.deck(title, body(group, mode), setting), folder)
    except command.BenchError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{name}: {error}; run again with first-order gear", file=sys.stderr)
        text = command.deck(title, body(group, mode, FALLBACK_OPTION), setting)
        stdout = command.run(name, text, folder)

    per_clamp = ("trip", "fall", "lockout", "place")
    names = [f"{figure}_{index}_us" for index in range(1, len(group) + 1) for figure in per_clamp]
    names += [f"vdd_peak_{index}_v" for index in range(1, len(group) + 1)]
    printed = command.values(stdout, names, name)

    table = firing.read_table(folder / "second_pulse.txt")
    result = {}
    for index, (case, _) in enumerate(group, start=1):
        clamp = [("", f"vdd{index}", f"x{index}.gate")]
        counted = firing.figures(table, clamp, FIRST_PULSE, FIRST_PULSE, FLOOR_V)
        result[case] = {figure: printed[f"{figure}_{index}_us"] for figure in per_clamp}
        result[case]["vdd_peak_v"] = printed[f"vdd_peak_{index}_v"]
        result[case]["firings"] = counted["refires"] + 1
    return result


def gathered(mode, cases):
    """Figures of one mode, named for signoff."""
    figures = {}
    for case, values in cases.items():
        figures[f"sweep_vdd_{mode}_{case}_v"] = values["vdd_peak_v"]
        figures[f"sweep_firings_{mode}_{case}"] = values["firings"]
        figures[f"sweep_place_{mode}_{case}_us"] = values["place"]
    figures[f"sweep_vdd_peak_{mode}_v"] = max(values["vdd_peak_v"] for values in cases.values())
    figures[f"sweep_firings_{mode}"] = max(values["firings"] for values in cases.values())
    first = cases["trip"]
    figures[f"sweep_trip_{mode}_us"] = first["trip"]
    figures[f"sweep_fall_{mode}_us"] = first["fall"]
    figures[f"sweep_lockout_{mode}_us"] = first["lockout"]
    return figures


def second_pulse():
    setting = command.corner()
    figures = {}
    for mode in MODES:
        cases = {}
        for number, group in enumerate(decks(), start=1):
            cases.update(simulate(mode, group, number, setting))
        figures.update(gathered(mode, cases))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["sweep_cpu_s"] = used.ru_utime + used.ru_stime
    command.report(figures)


if __name__ == "__main__":
    sys.exit(command.main(second_pulse))
