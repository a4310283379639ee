# ----------------------------------------------------------------------------
# railclamp_model.py  behavioural model of the rail clamp
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np

KELVIN = 273.15
T_REF  = 27.0 + KELVIN

# Thin-oxide tunnelling rises about 2.6 times from -40 to 125 C at ff. The
# coefficient is held, not fitted, because three temperatures cannot fix
# four parameters.
GATE_ALPHA = math.log(2.6) / 165.0

# Leakage fit. theta is the threshold over n kT/q, so the grid reaches past
# every real threshold, and a block pressed against its end is still judged
# by FIT_TOLERANCE, the factor by which the fit may miss a point.
THETA_GRID    = np.arange(2.0, 40.0001, 0.25)
THETA_STEPS   = 80
FIT_TOLERANCE = 2.0

# The leakage deck resolves about 10 fA a block beside the whole clamp.
RESOLUTION_A = 1e-14


class ModelError(Exception):
    pass


# ============================================================================
# Leakage against temperature
# ============================================================================

def subthreshold(temp_c, i_ref, theta):
    """Subthreshold term of one block: I = Iref (T/Tref)^2 exp(theta (1 - Tref/T)).

    theta is the threshold over n kT/q at the reference temperature, so a
    larger theta means a steeper rise with temperature.
    """
    ratio = (np.asarray(temp_c, dtype=float) + KELVIN) / T_REF
    return i_ref * ratio ** 2 * np.exp(theta * (1.0 - 1.0 / ratio))


def gate_floor(temp_c, i_gate, alpha):
    """One block's gate tunnelling: Ig = Ig0 exp(alpha (T - Tref))."""
    return i_gate * np.exp(alpha * (np.asarray(temp_c, dtype=float) + KELVIN - T_REF))


def block_leakage(temp_c, block):
    """Off-current of one block: subthreshold term plus gate floor."""
    return (subthreshold(temp_c, block["i_ref_a"], block["theta"])
            + gate_floor(temp_c, block["i_gate_a"], block["gate_alpha"]))


def leakage_amplitudes(temps_c, currents, theta, alpha):
    """Ig0 and Iref of least squared relative error at one theta, neither negative.

    The optimum is the free solution when both come out positive, and
    otherwise the better of the two one-term fits.
    """
    columns = np.column_stack([gate_floor(temps_c, 1.0, alpha),
                               subthreshold(temps_c, 1.0, theta)]) / currents[:, None]
    target = np.ones(len(currents))
    choices = []
    both = np.linalg.lstsq(columns, target, rcond=None)[0]
    if np.all(both > 0):
        choices.append(both)
    for index in range(2):
        single = np.zeros(2)
        single[index] = columns[:, index] @ target / (columns[:, index] @ columns[:, index])
        choices.append(single)
    residuals = [float(np.sum((columns @ choice - target) ** 2)) for choice in choices]
    best = int(np.argmin(residuals))
    return choices[best], residuals[best]


def fit_leakage(temps_c, currents, alpha=GATE_ALPHA):
    """Gate floor and subthreshold term of one block from its currents at
    three temperatures.

    For each theta the two amplitudes are a least-squares fit in relative
    error, and theta is taken where that error is least, first on a grid
    and then by golden section. Three points fix the three unknowns, so a
    block that follows the law is met exactly.
    """
    try:
        temps_c = np.asarray(temps_c, dtype=float)
        currents = np.asarray(currents, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"off-currents are not all numbers: {currents!r}") from error
    if temps_c.shape != (3,) or currents.shape != (3,):
        raise ModelError("a leakage fit needs exactly three temperatures and three currents")
    if not np.all(np.isfinite(temps_c)) or len(set(temps_c.tolist())) != 3:
        raise ModelError(f"three distinct temperatures expected, got {temps_c.tolist()}")
    if not np.all(np.isfinite(currents)):
        raise ModelError(f"off-currents are not all finite, got {currents.tolist()}")
    cold = int(np.argmin(temps_c))
    if currents[cold] < RESOLUTION_A and np.all(np.delete(currents, cold) >= RESOLUTION_A):
        return fit_subthreshold(np.delete(temps_c, cold), np.delete(currents, cold),
                                temps_c[cold], alpha)
    if np.any(currents <= 0):
        raise ModelError(f"off-currents must be positive, got {currents.tolist()}")

    def residual(theta):
        return leakage_amplitudes(temps_c, currents, theta, alpha)[1]

    # grid, then golden section
    index = int(np.argmin([residual(theta) for theta in THETA_GRID]))
    low = THETA_GRID[max(index - 1, 0)]
    high = THETA_GRID[min(index + 1, len(THETA_GRID) - 1)]
    golden = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(THETA_STEPS):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if residual(left) < residual(right):
            high = right
        else:
            low = left
    theta = float(0.5 * (low + high))
    (i_gate, i_ref), _ = leakage_amplitudes(temps_c, currents, theta, alpha)

    # checks
    shown = ", ".join(f"{current:.4g} A at {temp:g} C" for temp, current in zip(temps_c, currents))
    # Both amplitudes come out non-negative. A block of thick oxide alone (the
    # clamp unit) has no tunnelling floor, so a zero floor stands when the
    # subthreshold term meets every point within the tolerance below.
    if i_ref <= 0:
        raise ModelError(f"no subthreshold term fits, the current rises no faster than "
                         f"the gate floor ({shown})")
    fit = {"i_ref_a": float(i_ref), "theta": theta, "i_gate_a": float(i_gate), "gate_alpha": alpha}
    ratios = block_leakage(temps_c, fit) / currents
    worst = int(np.argmax(np.abs(np.log(ratios))))
    if max(ratios[worst], 1.0 / ratios[worst]) > FIT_TOLERANCE:
        raise ModelError(f"fit gives {ratios[worst]:.3g} times the current at "
                         f"{temps_c[worst]:g} C, outside a factor {FIT_TOLERANCE:g} ({shown})")
    return fit


def fit_subthreshold(temps_c, currents, cold_c, alpha=GATE_ALPHA):
    """Subthreshold term alone through two points, for a block whose cold
    current is below what the leakage deck resolves.

    The clamp unit has thick oxide alone, so it has no tunnelling floor, and
    at -40 C on the slow corner it leaks under 1 fA, which the deck reads as
    noise of either sign. The fit must then stay under the resolution there.
    """
    ratios = (np.asarray(temps_c, dtype=float) + KELVIN) / T_REF
    theta = ((math.log(currents[1] / currents[0]) - 2.0 * math.log(ratios[1] / ratios[0]))
             / (1.0 / ratios[0] - 1.0 / ratios[1]))
    i_ref = currents[1] / (ratios[1] ** 2 * math.exp(theta * (1.0 - 1.0 / ratios[1])))
    fit = {"i_ref_a": float(i_ref), "theta": float(theta), "i_gate_a": 0.0,
           "gate_alpha": alpha}
    if not (theta > 0 and i_ref > 0):
        raise ModelError(f"no subthreshold term fits {currents} A at {temps_c} C")
    cold_a = float(block_leakage(cold_c, fit))
    if cold_a >= RESOLUTION_A:
        raise ModelError(f"the fit gives {cold_a:.3g} A at {cold_c:g} C, "
                         f"where the deck read under {RESOLUTION_A:g} A")
    return fit


def leakage(temp_c, blocks):
    """Sum of the blocks' off-currents, each times its count."""
    return sum(block["count"] * block_leakage(temp_c, block) for block in blocks.values())


def gate_leakage(temp_c, blocks):
    """Sum of the blocks' gate floors alone, each times its count."""
    return sum(block["count"] * gate_floor(temp_c, block["i_gate_a"], block["gate_alpha"])
               for block in blocks.values())


# ============================================================================
# Clamp voltage against current
# ============================================================================

class Unit:
    """Drain current of one clamp unit on a grid of drain and gate voltage."""

    def __init__(self, drain_v, gate_v, current_a):
        self.drain_v = np.asarray(drain_v, dtype=float)
        self.gate_v = np.asarray(gate_v, dtype=float)
        self.current_a = np.asarray(current_a, dtype=float)

    def __call__(self, drain, gate):
        """Bilinear in the grid; below zero volts the unit is off."""
        drain = np.clip(np.asarray(drain, dtype=float), 0.0, self.drain_v[-1])
        gate = np.clip(np.asarray(gate, dtype=float), 0.0, self.gate_v[-1])

        column = np.clip(np.searchsorted(self.drain_v, drain) - 1, 0, len(self.drain_v) - 2)
        row = np.clip(np.searchsorted(self.gate_v, gate) - 1, 0, len(self.gate_v) - 2)
        x = (drain - self.drain_v[column]) / (self.drain_v[column + 1] - self.drain_v[column])
        y = (gate - self.gate_v[row]) / (self.gate_v[row + 1] - self.gate_v[row])

        grid = self.current_a
        return ((1 - x) * (1 - y) * grid[row, column] + x * (1 - y) * grid[row, column + 1]
                + (1 - x) * y * grid[row + 1, column] + x * y * grid[row + 1, column + 1])


def array_current(vdd, gate, unit, units, r_vdd, r_vss, steps=48):
    """Current of N units behind the bus: I = N Iu(V - I (Rvdd + Rvss), G - I Rvss).

    The right side falls as I rises, so the root is bracketed by zero and
    the current without the bus, and found by bisection a fixed number of
    steps.
    """
    vdd = np.asarray(vdd, dtype=float)
    gate = np.asarray(gate, dtype=float)
    low = np.zeros(np.broadcast(vdd, gate).shape)
    high = units * np.maximum(unit(vdd, gate), 0.0) + 0.0 * low
    for _ in range(steps):
        middle = 0.5 * (low + high)
        drawn = units * unit(vdd - middle * (r_vdd + r_vss), gate - middle * r_vss)
        above = drawn < middle
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


def clamp_voltage(current, unit, units, r_vdd, r_vss, v_max=5.0, steps=48):
    """VDD at which the array, gate at VDD, sinks the given current."""
    current = np.asarray(current, dtype=float)
    low = np.zeros(current.shape)
    high = np.full(current.shape, v_max)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        above = array_current(middle, middle, unit, units, r_vdd, r_vss) > current
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


# ============================================================================
# On-time
# ============================================================================

def ontime(tau, trip_ratio):
    """Timer RC charging to the Schmitt's upper trip: t = tau ln(1 / (1 - k))."""
    if not 0.0 < trip_ratio < 1.0:
        raise ModelError(f"trip ratio must lie between 0 and 1, got {trip_ratio}")
    return tau * math.log(1.0 / (1.0 - trip_ratio))


# ============================================================================
# Gate path and rail, measured on a ramp
# ============================================================================

def gate_delay(time, vdd, gate, levels):
    """Delay of the gate behind VDD at each level: tg(v) - tvdd(v).

    A level that the gate never reaches keeps the delay of the level below.
    """
    time, vdd, gate = (np.asarray(value, dtype=float) for value in (time, vdd, gate))
    delays = []
    for level in levels:
        if gate.max() < level or vdd.max() < level:
            if not delays:
                raise ModelError(f"gate never reaches {level} V on the ramp")
            delays.append(delays[-1])
            continue
        delays.append(first_crossing(time, gate, level) - first_crossing(time, vdd, level))
    return np.asarray(delays)


def first_crossing(time, values, level):
    index = int(np.argmax(values >= level))
    if index == 0:
        return float(time[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def rail_capacitance(time, vdd, supply_current, array_a, levels, share=0.5):
    """C(V) = (Isupply - Iarray) / (dV/dt) on the ramp.

    Once the array takes more than share of the supply current the
    difference is too small to read, so the last value holds above.
    """
    time, vdd, supply_current, array_a = (np.asarray(value, dtype=float) for value in
                                          (time, vdd, supply_current, array_a))
    slope = np.gradient(vdd, time)
    rising = slope > 0.5 * slope.max()
    readable = rising & (array_a < share * supply_current)
    if readable.sum() < 2:
        raise ModelError("the ramp gives no reading of the rail capacitance")
    cap = (supply_current - array_a) / np.where(rising, slope, 1.0)
    order = np.argsort(vdd[readable])
    volts, farads = vdd[readable][order], cap[readable][order]
    return np.interp(levels, volts, farads)


# ============================================================================
# Peak VDD under a pulse
# ============================================================================

def pulse_peak(params, mode, step=2e-12, table=None):
    """Integrate C(V) dV/dt = (Vsrc - V) / Rsrc - Iarray(V, G) with backward
    Euler, the gate reaching each level its measured delay after VDD did.

    The array table depends on the parameters alone, so both modes may share
    one. Returns the time, VDD and gate arrays.
    """
    pulse = params["pulse"]
    times, volts = np.asarray(pulse["times_s"]), np.asarray(pulse["volts"])
    r_source = pulse["r_source_ohm"]
    levels = np.asarray(params["gate_delay"]["levels_v"])
    delays = np.asarray(params["gate_delay"][mode])
    rail_volts = np.asarray(params["rail"]["levels_v"])
    rail_cap = np.asarray(params["rail"][mode])
    if table is None:
        table = ArrayTable(params)

    count = int(round(pulse["end_s"] / step))
    trace_t = np.empty(count + 1)
    trace_v = np.empty(count + 1)
    trace_g = np.empty(count + 1)
    trace_t[0] = trace_v[0] = trace_g[0] = 0.0
    reached = np.full(len(levels), np.inf)
    vdd = gate = 0.0

    for index in range(1, count + 1):
        now = index * step
        source = np.interp(now, times, volts)
        cap = np.interp(vdd, rail_volts, rail_cap)

        # backward Euler, Newton on V
        guess = vdd
        for _ in range(6):
            current, slope = table.current_and_slope(guess, gate)
            residual = cap * (guess - vdd) / step - (source - guess) / r_source + current
            derivative = cap / step + 1.0 / r_source + slope
            guess -= residual / derivative
        vdd = guess

        reached = np.where((reached == np.inf) & (levels <= vdd), now, reached)
        ready = reached + delays <= now
        gate = min(float(levels[ready].max()) if ready.any() else 0.0, vdd)

        trace_t[index], trace_v[index], trace_g[index] = now, vdd, gate
    return trace_t, trace_v, trace_g


class ArrayTable:
    """Array current on a fine grid of VDD and gate, for the integration."""

    def __init__(self, params, v_step=0.01, v_max=5.0):
        unit = Unit(**params["unit"])
        bus = params["bus"]
        self.volts = np.arange(0.0, v_max + v_step / 2, v_step)
        self.step = v_step
        vdd, gate = np.meshgrid(self.volts, self.volts)
        self.current = array_current(vdd, gate, unit, params["units"],
                                     bus["r_vdd_ohm"], bus["r_vss_ohm"])

    def current_and_slope(self, vdd, gate):
        """Current and its slope in VDD, linear in VDD, nearest in gate."""
        last = len(self.volts) - 2
        column = min(max(int(vdd / self.step), 0), last)
        row = min(max(int(round(gate / self.step)), 0), last + 1)
        left, right = self.current[row, column], self.current[row, column + 1]
        slope = (right - left) / self.step
        return left + slope * (vdd - self.volts[column]), slope


# ============================================================================
# Parameters
# ============================================================================

SHAPE = {
    "corner": str,
    "units": int,
    "bus": {"r_vdd_ohm": float, "r_vss_ohm": float},
    "unit": {"drain_v": list, "gate_v": list, "current_a": list},
    "leakage": {"std": dict, "fast": dict},
    "timer": {"std": {"tau_s": float, "trip_ratio": float},
              "fast": {"tau_s": float, "trip_ratio": float}},
    "rail": {"levels_v": list, "std": list, "fast": list},
    "gate_delay": {"levels_v": list, "std": list, "fast": list},
    "pulse": {"times_s": list, "volts": list, "r_source_ohm": float, "end_s": float},
}


def check_shape(value, shape, where):
    if isinstance(shape, dict):
        if not isinstance(value, dict):
            raise ModelError(f"{where}: expected a table")
        missing = [key for key in shape if key not in value]
        if missing:
            raise ModelError(f"{where}: missing " + ", ".join(missing))
        for key, inner in shape.items():
            check_shape(value[key], inner, f"{where}.{key}")
        return
    if shape is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ModelError(f"{where}: expected a finite number, got {value!r}")
        return
    if shape is int:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ModelError(f"{where}: expected a positive count, got {value!r}")
        return
    if not isinstance(value, shape):
        raise ModelError(f"{where}: expected {shape.__name__}, got {value!r}")


def check_numbers(values, where, positive=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{where}: not all numbers") from error
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{where}: empty or not finite")
    if positive and np.any(array <= 0):
        raise ModelError(f"{where}: must be positive")
    return array


def check_rising(values, where):
    array = check_numbers(values, where)
    if array.ndim != 1 or len(array) < 2 or np.any(np.diff(array) <= 0):
        raise ModelError(f"{where}: must rise strictly")
    return array


def check_params(params):
    """Fail on any missing, garbled or inconsistent parameter."""
    check_shape(params, SHAPE, "params")

    for name in ("r_vdd_ohm", "r_vss_ohm"):
        check_numbers([params["bus"][name]], f"bus.{name}", positive=True)

    unit = params["unit"]
    drain = check_rising(unit["drain_v"], "unit.drain_v")
    gate = check_rising(unit["gate_v"], "unit.gate_v")
    current = check_numbers(unit["current_a"], "unit.current_a")
    if current.shape != (len(gate), len(drain)):
        raise ModelError(f"unit.current_a: shape {current.shape}, "
                         f"expected {(len(gate), len(drain))}")

    for mode in ("std", "fast"):
        blocks = params["leakage"][mode]
        if not blocks:
            raise ModelError(f"leakage.{mode}: no blocks")
        for name, block in blocks.items():
            terms = ("i_ref_a", "theta", "i_gate_a", "gate_alpha")
            check_shape(block, {"count": int, **{term: float for term in terms}},
                        f"leakage.{mode}.{name}")
            check_numbers([block[term] for term in terms if term != "i_gate_a"],
                          f"leakage.{mode}.{name}", positive=True)
            if not block["i_gate_a"] >= 0.0:
                raise ModelError(f"leakage.{mode}.{name}.i_gate_a: must not be negative")
        timer = params["timer"][mode]
        check_numbers([timer["tau_s"]], f"timer.{mode}.tau_s", positive=True)
        if not 0.0 < timer["trip_ratio"] < 1.0:
            raise ModelError(f"timer.{mode}.trip_ratio: must lie between 0 and 1")

    for group, positive in (("rail", True), ("gate_delay", False)):
        levels = check_rising(params[group]["levels_v"], f"{group}.levels_v")
        for mode in ("std", "fast"):
            values = check_numbers(params[group][mode], f"{group}.{mode}", positive)
            if values.shape != levels.shape:
                raise ModelError(f"{group}.{mode}: one value a level expected")

    pulse = params["pulse"]
    times = check_rising(pulse["times_s"], "pulse.times_s")
    volts = check_numbers(pulse["volts"], "pulse.volts")
    if times.shape != volts.shape:
        raise ModelError("pulse: one voltage a time expected")
    check_numbers([pulse["r_source_ohm"], pulse["end_s"]], "pulse", positive=True)
    return params


def load_params(path):
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from error
    return check_params(params)


# ============================================================================
# Figures
# ============================================================================

def figures(params, temp_c):
    """The model's figures at one corner, and its pulse traces of each mode."""
    unit = Unit(**params["unit"])
    bus = params["bus"]
    result, traces = {}, {}
    table = ArrayTable(params)
    for mode in ("std", "fast"):
        result[f"model_idd_{mode}_na"] = 1e9 * float(leakage(temp_c, params["leakage"][mode]))
        timer = params["timer"][mode]
        result[f"model_ontime_{mode}_us"] = 1e6 * ontime(timer["tau_s"], timer["trip_ratio"])
        traces[mode] = pulse_peak(params, mode, table=table)
        result[f"model_vdd_peak_{mode}_v"] = float(traces[mode][1].max())
    result["model_vclamp_1a_v"] = float(clamp_voltage(1.0, unit, params["units"],
                                                      bus["r_vdd_ohm"], bus["r_vss_ohm"]))
    return result, traces
