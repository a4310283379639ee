#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ramp_search.py  fastest power-up ramp of each mode
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import command                                           # noqa: E402
import model_bench                                       # noqa: E402
import railclamp_model as model                          # noqa: E402

# ============================================================================
# Stress and search
# ============================================================================

RAMP_VOLTS      = 1.32
SOURCE_OHM      = 1
LIMIT_MA        = 1.0
STEPS           = 10
POINTS_PER_RAMP = 50
POINTS_PER_RUN  = 1000
STEPS_PER_RAMP  = 20

# The step limit is a twentieth of the ramp, on which the clamp fires or not,
# but at least a thousandth of the run, so that a fast ramp does not carry
# its short step through the whole hold.

# A ramp passes while the channel current of the array stays under LIMIT_MA.
# It is read from the unit's DC drain characteristic at the run's VDD and
# gate, because the array branches also charge the units' own rail
# capacitors (about 50 pF at tt), which alone draw 1 mA on a 66 ns ramp.

# Standard mode leaves MODE open, fast mode ties it to the clamp's own VDD.
# The hold after the top of the ramp lets the slow edge node decay for about
# nine time constants in standard mode, and covers the 1 us on-time timer in
# fast mode, so that a late firing is still seen.
MODES = {
    "std":  {"instance": "xstd",  "mode": "modes",
             "slow": 200e-6, "fast": 0.2e-6,  "hold": 10e-6},
    "fast": {"instance": "xfast", "mode": "vdd",
             "slow": 20e-6,  "fast": 0.01e-6, "hold": 3e-6},
}

FIGURES = ("isup_peak_ma",)


# ============================================================================
# Deck
# ============================================================================

def timing(ramp, hold):
    """Stop time, print step and step limit of one run."""
    stop = ramp + hold
    step = min(ramp / POINTS_PER_RAMP, stop / POINTS_PER_RUN)
    limit = max(ramp / STEPS_PER_RAMP, stop / POINTS_PER_RUN)
    return stop, step, limit


def body(mode, ramp, name):
    setting = MODES[mode]
    instance = setting["instance"]
    stop, step, limit = timing(ramp, setting["hold"])

    lines = [
        "* supply ramp, fixed at 1.32 V rather than the corner supply",
        f"vsup    sup 0 pwl(0 0 {ramp:.6g} {RAMP_VOLTS} {stop:.6g} {RAMP_VOLTS})",
        f"rsup    sup vdd {SOURCE_OHM}",
        f"{instance:<7s} vdd 0 {setting['mode']} railclamp",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save vsup#branch vdd {instance}.gate",
        f"tran {step:.6g} {stop:.6g} 0 {limit:.6g}",
        "let isup_peak_ma = vecmax(-vsup#branch)*1e3",
        "print isup_peak_ma",
        f"wrdata {name}.txt v(vdd) v({instance}.gate)",
        ".endc",
    ]
    return "\n".join(lines)


def simulate(mode, ramp, label, array, setting):
    """Peak array channel and supply currents of one ramp, in mA."""
    title = f"* ramp_search: {mode} mode, {ramp * 1e6:.6g} us ramp to {RAMP_VOLTS} V"
    name = f"{mode}_{label}"
    stdout = command.run(name, command.deck(title, body(mode, ramp, name), setting),
                         setting["dir"])
    figures = command.values(stdout, FIGURES, name)

    columns = command.table(Path(setting["dir"]) / f"{name}.txt")
    gate = columns[f"v({MODES[mode]['instance']}.gate)"]
    figures["iarray_peak_ma"] = 1e3 * max(array(columns["v(vdd)"], gate))
    return figures


def channel_current(setting):
    """Array channel current against VDD and gate, from the unit's DC grid."""
    command.run("model_unit", command.deck_file(ROOT / "bench" / "model_unit.sp", setting),
                setting["dir"])
    unit = model.Unit(**model_bench.unit_grid(Path(setting["dir"])))
    units = model_bench.unit_count()
    print(f"{units} array units", file=sys.stderr)
    return lambda vdd, gate: units * unit(vdd, gate)


# ============================================================================
# Search
# ============================================================================

class Search:
    """Bisection on the logarithm of the ramp time between two bounds.

    The slow bound must pass and the fast bound must fail. When the slow bound
    fails the result is the slow bound, so that a row on it fails, and when
    the fast bound passes the result is the fast bound.
    """

    def __init__(self, slow, fast, steps=STEPS):
        if not 0 < fast < slow:
            raise ValueError(f"bounds must satisfy 0 < fast < slow, got {fast} and {slow}")
        if steps < 1:
            raise ValueError(f"at least one step is needed, got {steps}")
        self.passing = slow
        self.failing = fast
        self.steps = steps
        self.made = 0
        self.outcome = None

    @property
    def done(self):
        return self.outcome is not None

    def bounds(self, slow_passed, fast_passed):
        if not slow_passed:
            self.failing = self.passing
            self.outcome = "slow bound fails"
        elif fast_passed:
            self.passing = self.failing
            self.outcome = "fast bound passes"

    def next_ramp(self):
        if self.done:
            raise RuntimeError("the search is over")
        return math.sqrt(self.passing * self.failing)

    def record(self, ramp, passed):
        if passed:
            self.passing = ramp
        else:
            self.failing = ramp
        self.made += 1
        if self.made == self.steps:
            self.outcome = "searched"


def search(passes, slow, fast, steps=STEPS):
    """A whole Search on passes(ramp), which judges one ramp time."""
    found = Search(slow, fast, steps)
    found.bounds(passes(slow), passes(fast))
    while not found.done:
        ramp = found.next_ramp()
        found.record(ramp, passes(ramp))
    return found


# ============================================================================
# Command
# ============================================================================

def judged(mode, setting, array):
    """passes(ramp) for one mode, and the peak array current of each ramp.

    The runs are made one at a time, because signoff starts every corner of
    a command bench at once.
    """
    peaks = {}
    count = [0]

    def passes(ramp):
        count[0] += 1
        figures = simulate(mode, ramp, f"{count[0]:02d}", array, setting)
        peaks[ramp] = figures["iarray_peak_ma"]
        verdict = "pass" if peaks[ramp] < LIMIT_MA else "fail"
        print(f"{setting['corner']} {mode:<4s} {ramp * 1e6:10.5g} us  "
              f"array {peaks[ramp]:10.4g} mA  supply {figures['isup_peak_ma']:10.4g} mA  "
              f"{verdict}", file=sys.stderr)
        return verdict == "pass"

    return passes, peaks


def ramp_search():
    setting = command.corner()
    array = channel_current(setting)

    figures = {}
    peaks_of = {}
    for mode, bounds in MODES.items():
        passes, peaks = judged(mode, setting, array)
        found = search(passes, bounds["slow"], bounds["fast"])
        if found.outcome != "searched":
            print(f"{mode} mode: {found.outcome}, printed as the figure", file=sys.stderr)
        figures[f"ramp_{mode}_min_us"] = found.passing * 1e6
        peaks_of[mode] = peaks[found.passing]

    for mode, peak in peaks_of.items():
        figures[f"ramp_{mode}_peak_ma"] = peak
    figures["ramp_search_steps"] = STEPS
    command.report(figures)


if __name__ == "__main__":
    sys.exit(command.main(ramp_search))
