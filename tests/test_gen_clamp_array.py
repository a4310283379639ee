# ----------------------------------------------------------------------------
# test_gen_clamp_array.py  the clamp array netlist and its generator
# ----------------------------------------------------------------------------

import importlib.util
import re
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location(
    "gen_clamp_array", ROOT / "scripts" / "gen_clamp_array.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)

UNIT_COUNTS = [2, 4, 6, gen.UNITS, 32]

# ============================================================================
# Netlist reading (ngspice node and element names are case-insensitive)
# ============================================================================


def elements(text):
    """(name, nodes, model, params) of every subcircuit instance line."""
    result = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith(("*", ".")):
            continue
        tokens = line.lower().split()
        assert tokens[0].startswith("x"), f"not an instance: {line!r}"
        params = dict(token.split("=", 1) for token in tokens if "=" in token)
        plain = [token for token in tokens[1:] if "=" not in token]
        result.append((tokens[0], plain[:-1], plain[-1], params))
    return result


def ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    assert match, f"no .subckt {name}"
    return match.group(1).lower().split()


def unit_pins(text):
    """For every clamp_unit instance, its nodes named by clamp_unit's ports."""
    unit_ports = ports((ROOT / "netlist" / "clamp_unit.spice").read_text(), "clamp_unit")
    units = []
    for name, nodes, model, _ in elements(text):
        if model == "clamp_unit":
            assert len(nodes) == len(unit_ports), name
            units.append(dict(zip(unit_ports, nodes)))
    return units


def resistors(text):
    result = []
    for name, nodes, model, params in elements(text):
        if model == "rparasitic":
            assert len(nodes) == 2, name
            result.append((nodes[0], nodes[1], float(params["r"])))
    return result


def distances(edges, source):
    """Resistance from source to every node reached through the resistors."""
    graph = defaultdict(list)
    for a, b, r in edges:
        graph[a].append((b, r))
        graph[b].append((a, r))
    found = {source: 0.0}
    todo = [source]
    while todo:
        node = todo.pop()
        for other, r in graph[node]:
            if other not in found:
                found[other] = found[node] + r
                todo.append(other)
    return found


# ============================================================================
# Committed netlist
# ============================================================================

def test_committed_netlist_is_current():
    committed = (ROOT / "netlist" / "clamp_array.spice").read_text()
    assert committed == gen.netlist()


def test_main_writes_the_netlist(tmp_path):
    path = tmp_path / "clamp_array.spice"
    assert gen.main([str(path), "--units", "6"]) == 0
    assert path.read_text() == gen.netlist(6)


# ============================================================================
# Structure
# ============================================================================

@pytest.mark.parametrize("units", UNIT_COUNTS)
def test_ports_and_unique_names(units):
    text = gen.netlist(units)
    assert ports(text, "clamp_array") == ["vdd", "vss", "gate"]
    names = [name for name, _, _, _ in elements(text)]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("units", UNIT_COUNTS)
def test_unit_count_and_no_multiplier(units):
    text = gen.netlist(units)
    assert len(unit_pins(text)) == units
    assert len(re.findall(r"\bclamp_unit\b", text.split(".subckt", 1)[1])) == units
    assert not re.search(r"\bm\s*=", text, re.I)


@pytest.mark.parametrize("rail_ohm", [gen.RAIL_OHM, 0.05, 0.25])
@pytest.mark.parametrize("units", UNIT_COUNTS)
def test_each_unit_has_its_own_rail_branches(units, rail_ohm):
    text = gen.netlist(units, rail_ohm=rail_ohm)
    edges = resistors(text)
    for rail in ("vdd", "vss"):
        branches = []
        for pins in unit_pins(text):
            node = pins[rail]
            assert node != rail, "unit tied straight to the rail"
            touching = [edge for edge in edges if node in edge[:2]]
            assert len(touching) == 1, f"{node}: {touching}"
            a, b, r = touching[0]
            assert {a, b} == {rail, node}
            assert r == pytest.approx(units * rail_ohm, rel=1e-5)
            branches.append(r)
        assert len(set(pins[rail] for pins in unit_pins(text))) == units
        parallel = 1 / sum(1 / r for r in branches)
        assert parallel == pytest.approx(rail_ohm, rel=1e-5)


@pytest.mark.parametrize("units", UNIT_COUNTS)
def test_gate_ladder_reaches_every_unit(units):
    text = gen.netlist(units, gate_ohm=0.8)
    edges = resistors(text)
    gate_edges = [edge for edge in edges if "vdd" not in edge[:2] and "vss" not in edge[:2]]
    reach = distances(gate_edges, "gate")
    pins = unit_pins(text)
    gates = [unit["gate"] for unit in pins]
    assert len(set(gates)) == units
    for node in gates:
        assert node in reach, f"{node} not on the gate bus"
    # the gate bus does not touch a rail or a unit's rail pin
    rail_nodes = {"vdd", "vss"} | {unit[p] for unit in pins for p in ("vdd", "vss")}
    assert not rail_nodes & set(distances(edges, "gate"))
    # a ladder fed in the middle: half a segment to the two middle units,
    # one more segment per unit further out, and no loops
    assert len(gate_edges) == units
    middle = units // 2
    for index, node in enumerate(gates):
        steps = (middle - 1 - index) if index < middle else (index - middle)
        assert reach[node] == pytest.approx(0.4 + 0.8 * steps, rel=1e-6), node


def test_gate_bus_capacitance_on_every_unit():
    text = gen.netlist(8, gate_ff=30.0)
    caps = [(nodes, params["c"]) for _, nodes, model, params in elements(text)
            if model == "cparasitic"]
    gates = {unit["gate"] for unit in unit_pins(text)}
    assert {nodes[0] for nodes, _ in caps} == gates
    assert all(nodes[1] == "vss" and c == "30f" for nodes, c in caps)


# ============================================================================
# Array without bus wiring
# ============================================================================

def test_committed_devices_netlist_is_current():
    committed = (ROOT / "netlist" / "clamp_array_devices.spice").read_text()
    assert committed == gen.devices_netlist()


def test_main_writes_the_devices_netlist(tmp_path):
    path = tmp_path / "clamp_array_devices.spice"
    assert gen.main([str(path), "--units", "6", "--devices"]) == 0
    assert path.read_text() == gen.devices_netlist(6)


@pytest.mark.parametrize("units", UNIT_COUNTS)
def test_devices_units_tied_straight_to_the_ports(units):
    text = gen.devices_netlist(units)
    assert ports(text, "clamp_array") == ["vdd", "vss", "gate"]
    pins = unit_pins(text)
    assert len(pins) == units
    assert all(unit == {"vdd": "vdd", "vss": "vss", "gate": "gate"} for unit in pins)
    names = [name for name, _, _, _ in elements(text)]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("units", UNIT_COUNTS)
def test_devices_netlist_has_no_wiring(units):
    text = gen.devices_netlist(units)
    models = {model for _, _, model, _ in elements(text)}
    assert models == {"clamp_unit"}
    assert not re.search(r"rparasitic|cparasitic|\bm\s*=", text, re.I)


# ============================================================================
# Bad arguments
# ============================================================================

@pytest.mark.parametrize("units", [-2, 0, 1, 3, 15])
def test_odd_or_too_few_units_fail(units):
    with pytest.raises(ValueError):
        gen.netlist(units)
    with pytest.raises(ValueError):
        gen.devices_netlist(units)


@pytest.mark.parametrize("keyword, value", [
    ("rail_ohm", 0.0), ("rail_ohm", -0.1), ("gate_ohm", 0.0), ("gate_ohm", -0.8),
])
def test_non_positive_resistance_fails(keyword, value):
    with pytest.raises(ValueError):
        gen.netlist(**{keyword: value})
