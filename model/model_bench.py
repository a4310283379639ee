#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  block runs, fit, and the model against the clamp
# ----------------------------------------------------------------------------

import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import command                                           # noqa: E402
import railclamp_model as model                          # noqa: E402
from command import BenchError                           # noqa: E402

DECKS = ("pulse_1a", "model_leak", "model_ramp", "model_timer", "model_unit", "model_array")
WORKERS = 2
TIMER_VDD = 1.32

# temperatures of model_leak.sp
FIT_TEMPS = (-40.0, 27.0, 125.0)
NOTE_SHARE = 0.01
LEVELS = np.round(np.arange(0.02, 3.401, 0.02), 3)
LEAK_BLOCKS = {"vunit": "clamp_unit", "vdrv": "driver", "vdet": "detector",
               "vres": "restorer", "vmds": "mode_switch", "vmdf": "mode_switch"}
MODE_SOURCES = {"std": ("vunit", "vdrv", "vdet", "vres", "vmds"),
                "fast": ("vunit", "vdrv", "vdet", "vres", "vmdf")}
CLAMP_SOURCES = {"std": "vstd", "fast": "vfast"}

LEAK_LINE = re.compile(r"^leak\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
PULSE_SOURCE = re.compile(r"^vtlps\s+\S+\s+\S+\s+pwl\(([^)]*)\)", re.IGNORECASE | re.MULTILINE)
PULSE_RESISTOR = re.compile(r"^rtlps\s+\S+\s+\S+\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


# ============================================================================
# Block runs
# ============================================================================

def run_decks(setting):
    def one(name):
        text = command.deck_file(ROOT / "bench" / f"{name}.sp", setting)
        return command.run(name, text, setting["dir"])

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outputs = list(pool.map(one, DECKS))
    return dict(zip(DECKS, outputs))


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.strip())
    if not match:
        raise BenchError(f"unparsed number {text!r}")
    return command.number(match.group(1), text) * SUFFIX[match.group(2)]


def unit_count(path=ROOT / "netlist" / "clamp_array.spice"):
    count = sum(1 for line in Path(path).read_text().splitlines()
                if line.split() and line.split()[0].lower().startswith("x")
                and line.split()[-1] == "clamp_unit")
    if count == 0:
        raise BenchError(f"{path}: no clamp_unit instance")
    return count


def pulse_stress(path=ROOT / "bench" / "pulse_1a.sp"):
    """The TLP source and resistance of pulse_1a, so that both share one stress."""
    text = Path(path).read_text()
    source, resistor = PULSE_SOURCE.search(text), PULSE_RESISTOR.search(text)
    if not source or not resistor:
        raise BenchError(f"{path}: TLP source vtlps or resistor rtlps not found")
    points = [spice_number(field) for field in source.group(1).split()]
    if len(points) < 4 or len(points) % 2:
        raise BenchError(f"{path}: odd PWL list")
    return {"times_s": points[0::2], "volts": points[1::2],
            "r_source_ohm": spice_number(resistor.group(1)), "end_s": points[-2]}


# ============================================================================
# Parameters from the block runs
# ============================================================================

def unit_grid(folder):
    columns = command.table(folder / "model_unit.txt")
    drain = np.asarray(columns["v(drain)"])
    gate = np.asarray(columns["v(gate)"])
    current = np.asarray(columns["idrain"])
    drains, gates = np.unique(drain.round(6)), np.unique(gate.round(6))
    if len(drains) * len(gates) != len(current):
        raise BenchError("model_unit.txt is not a whole grid")
    return {"drain_v": drains.tolist(), "gate_v": gates.tolist(),
            "current_a": current.reshape(len(gates), len(drains)).tolist()}


def array_points(folder):
    columns = command.table(folder / "model_array.txt")
    current = np.asarray(columns["i-sweep"])
    vdd = np.asarray(columns["v(vdd)"])
    inner_vdd = np.asarray(columns["v(xdut.vdd0)"])
    inner_vss = np.asarray(columns["v(xdut.vss0)"])
    loaded = current > 0.2
    if loaded.sum() < 2:
        raise BenchError("model_array.txt has too few points above 0.2 A")
    bus = {"r_vdd_ohm": float(np.median((vdd - inner_vdd)[loaded] / current[loaded])),
           "r_vss_ohm": float(np.median(inner_vss[loaded] / current[loaded]))}
    return bus, {"current_a": current.tolist(), "vdd_v": vdd.tolist()}


def leakage_points(stdout):
    points = {}
    for line in stdout.splitlines():
        match = LEAK_LINE.match(line.strip())
        if match:
            temp, source = command.number(match.group(1), line), match.group(2)
            points.setdefault(source, {})[temp] = -command.number(match.group(3), line)
    expected = set(LEAK_BLOCKS) | set(CLAMP_SOURCES.values())
    short = sorted(source for source in expected
                   if set(points.get(source, {})) != set(FIT_TEMPS))
    if short:
        raise BenchError("model_leak: missing currents of " + ", ".join(short))
    return points


def leakage_terms(points, units):
    """Gate floor and subthreshold term of each block, through its three points."""
    terms = {}
    for mode, sources in MODE_SOURCES.items():
        terms[mode] = {}
        for source in sources:
            block = LEAK_BLOCKS[source]
            try:
                fit = model.fit_leakage(FIT_TEMPS, [points[source][t] for t in FIT_TEMPS])
            except model.ModelError as error:
                raise BenchError(f"model_leak: {block} ({source}) does not fit: {error}") from None
            count = units if block == "clamp_unit" else 1
            terms[mode][block] = {"count": count, **fit}
    return terms


def leakage_notes(terms, points):
    """One line for each block that its fit meets only within more than NOTE_SHARE."""
    notes = []
    for mode, sources in MODE_SOURCES.items():
        for source in sources:
            block = LEAK_BLOCKS[source]
            for temp in FIT_TEMPS:
                if points[source][temp] < model.RESOLUTION_A:
                    notes.append(f"model_leak: {mode} {block} ({source}) reads "
                                 f"{points[source][temp]:.3g} A at {temp:g} C, under the "
                                 f"deck's resolution, and has its subthreshold term alone")
                    continue
                ratio = float(model.block_leakage(temp, terms[mode][block])) / points[source][temp]
                if abs(ratio - 1.0) > NOTE_SHARE:
                    notes.append(f"model_leak: {mode} {block} ({source}) fitted to "
                                 f"{ratio:.3g} times its current at {temp:g} C")
    return notes


def leakage_error(params, points):
    """Largest |model - transistors| / transistors of the whole clamp, in percent."""
    errors = []
    for mode, source in CLAMP_SOURCES.items():
        for temp in FIT_TEMPS:
            measured = points[source][temp]
            if measured <= 0:
                raise BenchError(f"model_leak: {source} draws {measured:g} A at {temp:g} C")
            found = float(model.leakage(temp, params["leakage"][mode]))
            errors.append(100.0 * abs(found - measured) / measured)
    return max(errors)


def timer_terms(stdout):
    found = command.values(stdout, ["tau_fast_s", "tau_std_s", "trip_fast_v", "trip_std_v"],
                           "model_timer")
    return {mode: {"tau_s": found[f"tau_{mode}_s"], "trip_ratio": found[f"trip_{mode}_v"] / TIMER_VDD}
            for mode in ("std", "fast")}


def ramp_terms(folder, unit, units, bus):
    columns = command.table(folder / "model_ramp.txt")
    time = np.asarray(columns["time"])
    delays, caps = {}, {}
    for mode, suffix in (("std", "s"), ("fast", "f")):
        vdd = np.asarray(columns[f"v(vdd{suffix})"])
        gate = np.asarray(columns[f"v(x{mode}.gate)"])
        supply = np.asarray(columns[f"isup_{mode}"])
        array_a = model.array_current(vdd, gate, unit, units, bus["r_vdd_ohm"], bus["r_vss_ohm"])
        delays[mode] = model.gate_delay(time, vdd, gate, LEVELS).tolist()
        caps[mode] = model.rail_capacitance(time, vdd, supply, array_a, LEVELS).tolist()
    return ({"levels_v": LEVELS.tolist(), **delays}, {"levels_v": LEVELS.tolist(), **caps})


def clamp_pulse(folder, stdout):
    peaks = command.values(stdout, ["vdd_peak_std_v", "vdd_peak_fast_v"], "pulse_1a")
    columns = command.table(folder / "pulse_1a.txt")
    traces = {"time_s": columns["time"],
              "std": {"vdd_v": columns["v(vdds)"], "gate_v": columns["v(xstd.gate)"]},
              "fast": {"vdd_v": columns["v(vddf)"], "gate_v": columns["v(xfast.gate)"]}}
    return peaks, traces


# ============================================================================
# Main
# ============================================================================

def bench():
    setting = command.corner()
    folder = setting["dir"]
    outputs = run_decks(setting)
    units = unit_count()

    unit = unit_grid(folder)
    bus, array_measured = array_points(folder)
    leak = leakage_points(outputs["model_leak"])
    gate_delay, rail = ramp_terms(folder, model.Unit(**unit), units, bus)
    params = {
        "corner": setting["corner"],
        "units": units,
        "bus": bus,
        "unit": unit,
        "leakage": leakage_terms(leak, units),
        "timer": timer_terms(outputs["model_timer"]),
        "rail": rail,
        "gate_delay": gate_delay,
        "pulse": pulse_stress(),
    }
    params_path = folder / "model_params.json"
    params_path.write_text(json.dumps(params))
    params = model.load_params(params_path)

    figures, model_traces = model.figures(params, setting["temp"])
    peaks, traces = clamp_pulse(folder, outputs["pulse_1a"])
    errors = {mode: 100.0 * abs(figures[f"model_vdd_peak_{mode}_v"] - peaks[f"vdd_peak_{mode}_v"])
              / peaks[f"vdd_peak_{mode}_v"] for mode in ("std", "fast")}

    figures.update(peaks)
    figures["idd_std_na"] = 1e9 * leak["vstd"][setting["temp"]]
    figures["idd_fast_na"] = 1e9 * leak["vfast"][setting["temp"]]
    figures["vclamp_1a_v"] = float(np.interp(1.0, array_measured["current_a"],
                                             array_measured["vdd_v"]))
    figures["units"] = units
    figures["peak_error_std_pct"] = errors["std"]
    figures["peak_error_fast_pct"] = errors["fast"]
    figures["peak_error_pct"] = max(errors.values())
    figures["model_leak_error_pct"] = leakage_error(params, leak)
    for note in leakage_notes(params["leakage"], leak):
        print(note, file=sys.stderr)

    write_curves(folder, params, leak, array_measured, traces, model_traces)
    (folder / "model_figures.json").write_text(json.dumps(figures, indent=1))
    command.report(figures)


def write_curves(folder, params, leak, array_measured, traces, model_traces):
    """Model curves beside the transistor points, for the datasheet plots."""
    unit = model.Unit(**params["unit"])
    bus = params["bus"]
    temps = np.linspace(-40, 125, 34)
    currents = np.linspace(0.05, 1.5, 30)
    curves = {"corner": params["corner"], "leakage": {}, "clamp": {}, "pulse": {}}
    for mode in ("std", "fast"):
        curves["leakage"][mode] = {
            "model_temp_c": temps.tolist(),
            "model_a": model.leakage(temps, params["leakage"][mode]).tolist(),
            "model_floor_a": model.gate_leakage(temps, params["leakage"][mode]).tolist(),
            "clamp_temp_c": sorted(leak[CLAMP_SOURCES[mode]]),
            "clamp_a": [leak[CLAMP_SOURCES[mode]][t] for t in sorted(leak[CLAMP_SOURCES[mode]])]}
        time, vdd, gate = model_traces[mode]
        keep = slice(None, None, 50)
        curves["pulse"][mode] = {"model_time_s": time[keep].tolist(), "model_vdd_v": vdd[keep].tolist(),
                                 "model_gate_v": gate[keep].tolist(),
                                 "clamp_time_s": traces["time_s"], **{
                                     f"clamp_{key}": value for key, value in traces[mode].items()}}
    curves["clamp"] = {"model_current_a": currents.tolist(),
                       "model_vdd_v": model.clamp_voltage(currents, unit, params["units"],
                                                          bus["r_vdd_ohm"], bus["r_vss_ohm"]).tolist(),
                       "clamp_current_a": array_measured["current_a"],
                       "clamp_vdd_v": array_measured["vdd_v"]}
    (folder / "model_curves.json").write_text(json.dumps(curves))


if __name__ == "__main__":
    sys.exit(command.main(bench))
