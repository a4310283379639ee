# ----------------------------------------------------------------------------
# test_model.py  equations and parameter checks of the model
# ----------------------------------------------------------------------------

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import railclamp_model as model                          # noqa: E402

# ============================================================================
# Fixtures
# ============================================================================

VOLTS = np.round(np.arange(0.0, 5.001, 0.05), 3)


def bilinear_unit(gain):
    """Iu = gain Vd Vg, which bilinear interpolation reproduces exactly."""
    drain, gate = np.meshgrid(VOLTS, VOLTS)
    return {"drain_v": VOLTS.tolist(), "gate_v": VOLTS.tolist(),
            "current_a": (gain * drain * gate).tolist()}


def conductance_unit(siemens):
    """Iu = G Vd, whatever the gate."""
    drain, _ = np.meshgrid(VOLTS, VOLTS)
    return {"drain_v": VOLTS.tolist(), "gate_v": VOLTS.tolist(),
            "current_a": (siemens * drain).tolist()}


def params(unit=None, cap=10e-12, delay=0.0, volts=(0.0, 5.0), end=5e-9):
    levels = [0.02 * step for step in range(1, 171)]
    block = {"count": 1, "i_ref_a": 1e-9, "theta": 20.0, "i_gate_a": 2e-9,
             "gate_alpha": model.GATE_ALPHA}
    timer = {"tau_s": 1e-6, "trip_ratio": 0.6}
    return {
        "corner": "tt",
        "units": 16,
        "bus": {"r_vdd_ohm": 0.1, "r_vss_ohm": 0.1},
        "unit": unit or conductance_unit(0.0),
        "leakage": {"std": {"driver": dict(block)}, "fast": {"driver": dict(block)}},
        "timer": {"std": dict(timer), "fast": dict(timer)},
        "rail": {"levels_v": levels, "std": [cap] * len(levels), "fast": [cap] * len(levels)},
        "gate_delay": {"levels_v": levels, "std": [delay] * len(levels),
                       "fast": [delay] * len(levels)},
        "pulse": {"times_s": [0.0, end], "volts": list(volts), "r_source_ohm": 50.0,
                  "end_s": end},
    }


# ============================================================================
# Leakage
# ============================================================================

def test_subthreshold_known_value():
    # (398.15/300.15)^2 exp(20 (1 - 300.15/398.15)) = 241.7
    assert model.subthreshold(125.0, 1e-9, 20.0) == pytest.approx(2.417e-7, rel=1e-3)
    assert model.subthreshold(27.0, 1e-9, 20.0) == pytest.approx(1e-9, rel=1e-9)
    assert model.subthreshold(-40.0, 1e-9, 20.0) < 1e-10


def test_gate_floor_rises_2_6_times_from_cold_to_hot():
    assert model.gate_floor(27.0, 2e-9, model.GATE_ALPHA) == pytest.approx(2e-9, rel=1e-12)
    ratio = (model.gate_floor(125.0, 2e-9, model.GATE_ALPHA)
             / model.gate_floor(-40.0, 2e-9, model.GATE_ALPHA))
    assert ratio == pytest.approx(2.6, rel=1e-9)


def test_block_leakage_known_value():
    # at 125 C: 1e-9 x 241.7 + 2e-9 exp(98 ln(2.6) / 165) = 2.417e-7 + 3.528e-9
    block = {"i_ref_a": 1e-9, "theta": 20.0, "i_gate_a": 2e-9, "gate_alpha": model.GATE_ALPHA}
    assert model.block_leakage(27.0, block) == pytest.approx(3e-9, rel=1e-9)
    assert model.block_leakage(125.0, block) == pytest.approx(2.417e-7 + 3.528e-9, rel=1e-3)


def test_leakage_sums_each_block_times_its_count():
    blocks = {"clamp_unit": {"count": 16, "i_ref_a": 1e-11, "theta": 20.0, "i_gate_a": 1e-13,
                             "gate_alpha": 0.005},
              "driver": {"count": 1, "i_ref_a": 8e-9, "theta": 25.0, "i_gate_a": 3e-9,
                         "gate_alpha": 0.005}}
    assert model.leakage(27.0, blocks) == pytest.approx(16 * (1e-11 + 1e-13) + 8e-9 + 3e-9,
                                                        rel=1e-9)
    assert model.gate_leakage(27.0, blocks) == pytest.approx(16 * 1e-13 + 3e-9, rel=1e-9)


# ============================================================================
# Leakage fit
# ============================================================================

FIT_TEMPS = (-40.0, 27.0, 125.0)


def block_currents(temps, i_ref, theta, i_gate, alpha=model.GATE_ALPHA):
    block = {"i_ref_a": i_ref, "theta": theta, "i_gate_a": i_gate, "gate_alpha": alpha}
    return [float(model.block_leakage(temp, block)) for temp in temps]


@pytest.mark.parametrize("temps", [FIT_TEMPS, (125.0, 27.0, -40.0), (27.0, -40.0, 125.0)])
def test_leakage_fit_recovers_its_terms_in_any_order(temps):
    currents = block_currents(temps, 5e-9, 15.0, 3e-9)
    fit = model.fit_leakage(temps, currents)
    assert fit["i_ref_a"] == pytest.approx(5e-9, rel=1e-6)
    assert fit["theta"] == pytest.approx(15.0, rel=1e-6)
    assert fit["i_gate_a"] == pytest.approx(3e-9, rel=1e-6)
    assert fit["gate_alpha"] == model.GATE_ALPHA


def test_leakage_fit_with_a_floor_that_dominates_the_cold_point():
    # the floor is over 3000 times the subthreshold term at -40 C
    currents = block_currents(FIT_TEMPS, 1e-10, 20.0, 1e-9)
    fit = model.fit_leakage(FIT_TEMPS, currents)
    floor = model.gate_floor(-40.0, fit["i_gate_a"], fit["gate_alpha"])
    assert floor / currents[0] > 0.99
    assert fit["i_gate_a"] == pytest.approx(1e-9, rel=1e-6)
    assert fit["theta"] == pytest.approx(20.0, rel=1e-6)


def test_leakage_fit_with_a_small_floor():
    # the floor is a tenth of the cold current, and lost at 125 C
    currents = block_currents(FIT_TEMPS, 1e-11, 22.0, 2e-15)
    fit = model.fit_leakage(FIT_TEMPS, currents)
    assert fit["i_gate_a"] == pytest.approx(2e-15, rel=1e-5)
    assert fit["i_ref_a"] == pytest.approx(1e-11, rel=1e-6)


def test_leakage_fit_passes_through_its_points():
    currents = [2.10772e-09, 8.30062e-09, 3.75061e-07]
    fit = model.fit_leakage(FIT_TEMPS, currents)
    block = dict(fit, count=1)
    found = [float(model.block_leakage(temp, block)) for temp in FIT_TEMPS]
    assert found == pytest.approx(currents, rel=1e-9)


@pytest.mark.parametrize("temps, currents, message", [
    (FIT_TEMPS, [2e-9, -8e-9, 4e-7], "positive"),
    (FIT_TEMPS, [0.0, 8e-9, 4e-7], "where the deck read under"),
    (FIT_TEMPS, [2e-9, float("nan"), 4e-7], "finite"),
    (FIT_TEMPS, [2e-9, "8n", 4e-7], "not all numbers"),
    (FIT_TEMPS, [2e-9, 8e-9], "exactly three"),
    ((27.0, 125.0), [8e-9, 4e-7], "exactly three"),
    ((-40.0, 27.0, 27.0), [2e-9, 8e-9, 4e-7], "distinct"),
    (FIT_TEMPS, [4e-7, 8e-9, 2e-9], "no subthreshold term fits"),
    (FIT_TEMPS, [2e-9, 8e-9, 3e-9], "no subthreshold term fits"),
    (FIT_TEMPS, [1e-9, 1e-10, 1e-7], "0.0701 times the current at -40 C, outside a factor 2"),
    (FIT_TEMPS, [5e-9, 1e-9, 4e-7], "outside a factor 2"),
])
def test_leakage_fit_rejects_garbled_currents(temps, currents, message):
    with pytest.raises(model.ModelError, match=message):
        model.fit_leakage(temps, currents)


def test_leakage_fit_meets_a_block_off_the_law_within_its_tolerance():
    # the detector at ss_cold draws more at -40 C than at 27 C
    currents = [2.79488e-11, 2.03284e-11, 2.38859e-09]
    fit = model.fit_leakage(FIT_TEMPS, currents)
    ratios = [float(model.block_leakage(temp, fit)) / current
              for temp, current in zip(FIT_TEMPS, currents)]
    assert ratios == pytest.approx([0.591, 1.202, 0.999], abs=0.002)
    assert fit["theta"] == pytest.approx(model.THETA_GRID[-1], rel=1e-6)


def test_leakage_fit_gives_no_floor_to_a_block_on_the_subthreshold_law():
    # a thick-oxide block such as the clamp unit tunnels nothing measurable
    currents = [float(model.subthreshold(temp, 1e-9, 20.0)) for temp in FIT_TEMPS]
    fit = model.fit_leakage(FIT_TEMPS, currents)
    assert 0.0 <= fit["i_gate_a"] < 1e-6 * currents[0]
    assert fit["theta"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("cold", [-1.59152e-15, 0.0, 8.60207e-16])
def test_leakage_fit_of_an_unresolved_cold_point(cold):
    # the clamp unit at ss_hot: under 1 fA at -40 C, read with either sign
    currents = [cold, 1.76203e-12, 1.24537e-09]
    fit = model.fit_leakage(FIT_TEMPS, currents)
    assert fit["i_gate_a"] == 0.0
    for temp, current in zip(FIT_TEMPS[1:], currents[1:]):
        assert float(model.block_leakage(temp, fit)) == pytest.approx(current, rel=1e-9)
    assert 0.0 < float(model.block_leakage(FIT_TEMPS[0], fit)) < model.RESOLUTION_A


def test_leakage_fit_rejects_an_unresolved_cold_point_that_the_law_misses():
    # warm points so flat that the law stays over the resolution at -40 C
    with pytest.raises(model.ModelError, match="where the deck read under"):
        model.fit_leakage(FIT_TEMPS, [1e-15, 1e-12, 2e-12])


def test_leakage_fit_rejects_a_cold_point_far_under_the_subthreshold_law():
    currents = [float(model.subthreshold(temp, 1e-9, 20.0)) for temp in FIT_TEMPS]
    currents[0] *= 0.1
    with pytest.raises(model.ModelError, match="outside a factor 2"):
        model.fit_leakage(FIT_TEMPS, currents)


# ============================================================================
# Clamp voltage against current
# ============================================================================

def test_unit_interpolates_between_grid_points():
    unit = model.Unit(**bilinear_unit(0.01))
    assert unit(1.234, 2.345) == pytest.approx(0.01 * 1.234 * 2.345, rel=1e-9)
    assert unit(-0.5, 1.0) == pytest.approx(0.0)


def test_array_current_with_drain_resistance():
    # I = N k (V - I R) G  gives  I = N k V G / (1 + N k R G)
    unit = model.Unit(**bilinear_unit(0.01))
    expected = 16 * 0.01 * 2.0 * 1.5 / (1 + 16 * 0.01 * 0.2 * 1.5)
    found = model.array_current(2.0, 1.5, unit, 16, 0.2, 0.0)
    assert found == pytest.approx(expected, rel=1e-6)


def test_array_current_with_source_resistance():
    # I = N G (V - I (Rd + Rs)) for a unit that ignores its gate
    unit = model.Unit(**conductance_unit(0.05))
    expected = 16 * 0.05 * 2.0 / (1 + 16 * 0.05 * 0.3)
    assert model.array_current(2.0, 2.0, unit, 16, 0.1, 0.2) == pytest.approx(expected, rel=1e-6)


def test_clamp_voltage_inverts_the_array():
    # gate at VDD and no bus: I = N k V^2
    unit = model.Unit(**bilinear_unit(0.01))
    assert model.clamp_voltage(1.0, unit, 16, 0.0, 0.0) == pytest.approx(
        math.sqrt(1.0 / 0.16), rel=1e-6)


# ============================================================================
# On-time
# ============================================================================

def test_ontime_is_tau_times_log_of_trip_ratio():
    assert model.ontime(1e-6, 0.6) == pytest.approx(1e-6 * math.log(2.5), rel=1e-9)


@pytest.mark.parametrize("ratio", [0.0, 1.0, 1.5, -0.2])
def test_ontime_rejects_a_trip_ratio_outside_the_supply(ratio):
    with pytest.raises(model.ModelError):
        model.ontime(1e-6, ratio)


# ============================================================================
# Ramp readings
# ============================================================================

def test_gate_delay_of_a_shifted_ramp():
    time = np.linspace(0, 5e-9, 5001)
    vdd = np.minimum(time * 1e9, 3.5)
    gate = np.clip((time - 0.2e-9) * 1e9, 0, 3.5)
    delays = model.gate_delay(time, vdd, gate, [0.5, 1.0, 2.0])
    assert delays == pytest.approx([0.2e-9] * 3, rel=1e-3)


def test_rail_capacitance_of_a_plain_capacitor():
    time = np.linspace(0, 3e-9, 3001)
    vdd = time * 1e9
    supply = np.full_like(time, 50e-12 * 1e9)
    found = model.rail_capacitance(time, vdd, supply, np.zeros_like(time), [0.5, 1.0, 2.0])
    assert found == pytest.approx([50e-12] * 3, rel=1e-3)


# ============================================================================
# Pulse
# ============================================================================

def test_pulse_on_a_bare_capacitor_lags_the_ramp_by_rc():
    # V = a (t - tau (1 - exp(-t / tau))), tau = 50 ohm x 10 pF
    setting = params(cap=10e-12, volts=(0.0, 5.0), end=5e-9)
    time, vdd, _ = model.pulse_peak(setting, "std")
    tau = 50 * 10e-12
    expected = 1e9 * (time[-1] - tau * (1 - math.exp(-time[-1] / tau)))
    assert vdd[-1] == pytest.approx(expected, abs=0.01)


def test_pulse_into_a_conducting_array_divides():
    # the array is 16 x 0.05 S behind a 0.2 ohm bus
    setting = params(unit=conductance_unit(0.05), cap=1e-12, volts=(5.0, 5.0), end=2e-9)
    _, vdd, _ = model.pulse_peak(setting, "std")
    array_ohm = 1 / (16 * 0.05) + 0.2
    assert vdd[-1] == pytest.approx(5.0 * array_ohm / (array_ohm + 50), rel=2e-3)


def test_gate_follows_vdd_after_its_delay():
    setting = params(cap=10e-12, delay=0.3e-9, volts=(0.0, 5.0), end=4e-9)
    time, vdd, gate = model.pulse_peak(setting, "std")
    index = np.searchsorted(time, 3e-9)
    earlier = np.searchsorted(time, 2.7e-9)
    assert gate[index] == pytest.approx(vdd[earlier], abs=0.03)
    assert np.all(gate <= vdd + 1e-12)


# ============================================================================
# Parameters
# ============================================================================

def test_valid_params_pass():
    assert model.check_params(params()) is not None


@pytest.mark.parametrize("path", [("bus",), ("timer", "std"), ("pulse", "end_s"),
                                  ("unit", "current_a"), ("rail", "fast")])
def test_missing_param_fails(path):
    broken = copy.deepcopy(params())
    holder = broken
    for key in path[:-1]:
        holder = holder[key]
    del holder[path[-1]]
    with pytest.raises(model.ModelError, match="missing"):
        model.check_params(broken)


@pytest.mark.parametrize("change", [
    lambda p: p["timer"]["fast"].update(tau_s="1u"),
    lambda p: p["timer"]["std"].update(trip_ratio=1.4),
    lambda p: p["bus"].update(r_vdd_ohm=float("nan")),
    lambda p: p["unit"]["current_a"].pop(),
    lambda p: p["unit"]["drain_v"].reverse(),
    lambda p: p.update(units=0),
    lambda p: p["rail"]["std"].__setitem__(3, -1e-12),
    lambda p: p["gate_delay"]["fast"].pop(),
    lambda p: p["leakage"]["std"]["driver"].update(theta="x"),
    lambda p: p["leakage"]["fast"]["driver"].update(i_gate_a=-1e-9),
    lambda p: p["leakage"]["fast"]["driver"].pop("gate_alpha"),
    lambda p: p["pulse"].update(volts=[0.0]),
])
def test_garbled_param_fails(change):
    broken = copy.deepcopy(params())
    change(broken)
    with pytest.raises(model.ModelError):
        model.check_params(broken)


def test_load_params_rejects_text_that_is_not_json(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("units = 16\n")
    with pytest.raises(model.ModelError):
        model.load_params(path)


def test_load_params_reads_a_written_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params()))
    assert model.load_params(path)["units"] == 16
