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

UNIT_COUNTS = [2, 4, 6, 16, 32]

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
# Bus table
# ============================================================================

BUS = gen.read_bus()


def bus_with(**rows):
    """The committed table with some rows replaced, a row being a dict."""
    table = {name: dict(row) for name, row in BUS.items()}
    for name, row in rows.items():
        table[name].update(row)
    return table


def table_text(rows):
    return "\n".join(f"{name} {row['layer']} {row['width']} {row['length']} {row['count']}"
                     for name, row in rows.items()) + "\n"


def test_committed_table_has_every_row():
    assert set(gen.BUS_ROWS) <= set(BUS)
    assert BUS["vdd_strap"]["count"] == 16


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("gate_feed", "# gate_feed", 1), "no row for gate_feed"),
    (lambda text: text.replace("TopMetal1", "nokit", 1), "no sheet resistance"),
    (lambda text: text + "vdd_strap TopMetal1 1 1 1\n", "given twice"),
    (lambda text: text + "extra Metal2 1.0\n", "expected 5 fields"),
    (lambda text: text + "extra Metal2 one 1 1\n", "not a number"),
    (lambda text: text + "extra Metal2 0 1 1\n", "must be positive"),
])
def test_garbled_table_raises(tmp_path, edit, message):
    path = tmp_path / "bus.txt"
    path.write_text(edit(table_text(BUS)))
    with pytest.raises(ValueError, match=message):
        gen.read_bus(path)


def test_sheet_resistance_at_125_c():
    # 21 mohm/sq at 25 C, 3700 ppm/K
    assert gen.sheet_ohm("TopMetal1") == pytest.approx(0.021 * 1.37, rel=1e-9)
    assert gen.sheet_ohm("Metal2") == pytest.approx(0.103 * 1.35, rel=1e-9)


def test_resistors_are_the_squares_drawn():
    values = gen.resistances(BUS)
    assert values["vdd_segment"] == pytest.approx(0.021 * 1.37 * 24.0 / 112.0, rel=1e-9)
    assert values["vss_segment"] == pytest.approx(0.0145 * 1.38 * 24.0 / 112.0, rel=1e-9)
    # two gate straps a unit, side by side
    assert values["gate_segment"] == pytest.approx(0.103 * 1.35 * 24.0 / 2, rel=1e-9)
    assert values["stub"] == pytest.approx(0.103 * 1.35 * 9.5, rel=1e-9)
    assert values["feed"] == pytest.approx(0.103 * 1.35 * 180.0, rel=1e-9)


def test_strap_counts_that_do_not_match_the_units_raise():
    with pytest.raises(ValueError, match="one unit per strap"):
        gen.resistances(bus_with(vss_strap={"count": 15}))


# ============================================================================
# Committed netlist
# ============================================================================

def test_committed_netlist_is_current():
    committed = (ROOT / "netlist" / "clamp_array.spice").read_text()
    assert committed == gen.netlist()


def test_main_writes_the_netlist(tmp_path):
    path = tmp_path / "clamp_array.spice"
    assert gen.main([str(path)]) == 0
    assert path.read_text() == gen.netlist()


# ============================================================================
# Structure
# ============================================================================

@pytest.mark.parametrize("units", UNIT_COUNTS)
def test_ports_and_unique_names(units):
    text = gen.netlist(bus_with(vdd_strap={"count": units}, vss_strap={"count": units},
                                gate_strap={"count": 2 * units}))
    assert ports(text, "clamp_array") == ["vdd", "vss", "gate"]
    names = [name for name, _, _, _ in elements(text)]
    assert len(names) == len(set(names))
    assert len(unit_pins(text)) == units
    assert not re.search(r"\bm\s*=", text, re.I)


@pytest.mark.parametrize("units", UNIT_COUNTS)
def test_rails_are_a_ladder_from_the_top_unit(units):
    bus = bus_with(vdd_strap={"count": units}, vss_strap={"count": units},
                   gate_strap={"count": 2 * units})
    text = gen.netlist(bus)
    values = gen.resistances(bus)
    edges = resistors(text)
    pins = unit_pins(text)
    for rail in ("vdd", "vss"):
        assert pins[-1][rail] == rail, "the pins are on the top unit"
        reach = distances([edge for edge in edges if edge[0].startswith(rail)
                           or edge[1].startswith(rail)], rail)
        for index, unit in enumerate(pins):
            steps = units - 1 - index
            assert reach[unit[rail]] == pytest.approx(steps * values[f"{rail}_segment"], rel=1e-5)


@pytest.mark.parametrize("units", UNIT_COUNTS)
def test_gate_bus_reaches_every_unit_from_both_ends(units):
    bus = bus_with(vdd_strap={"count": units}, vss_strap={"count": units},
                   gate_strap={"count": 2 * units})
    text = gen.netlist(bus)
    values = gen.resistances(bus)
    edges = resistors(text)
    gate_edges = [edge for edge in edges if not {"vdd", "vss"} & {edge[0][:3], edge[1][:3]}]
    reach = distances(gate_edges, "gate")
    gates = [unit["gate"] for unit in unit_pins(text)]
    assert len(set(gates)) == units
    assert all(node in reach for node in gates)
    rail_nodes = {"vdd", "vss"} | {unit[p] for unit in unit_pins(text) for p in ("vdd", "vss")}
    assert not rail_nodes & set(distances(edges, "gate"))
    # straps between units, a stub at the bottom, the feed and a stub at the top
    assert len(gate_edges) == units - 1 + 3
    assert reach[gates[0]] == pytest.approx(values["stub"], rel=1e-5)
    top = [edge for edge in gate_edges if gates[-1] in edge[:2] and "gfeed" in edge[:2]]
    assert len(top) == 1 and top[0][2] == pytest.approx(values["stub"], rel=1e-5)


# ============================================================================
# Array without bus wiring
# ============================================================================

def test_committed_devices_netlist_is_current():
    committed = (ROOT / "netlist" / "clamp_array_devices.spice").read_text()
    assert committed == gen.devices_netlist(16)


def test_main_writes_the_devices_netlist(tmp_path):
    path = tmp_path / "clamp_array_devices.spice"
    assert gen.main([str(path), "--devices"]) == 0
    assert path.read_text() == gen.devices_netlist(16)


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

@pytest.mark.parametrize("units", [-2, 0, 1])
def test_too_few_units_fail(units):
    with pytest.raises(ValueError):
        gen.devices_netlist(units)


def test_one_unit_in_the_table_fails():
    with pytest.raises(ValueError, match="at least 2 units"):
        gen.netlist(bus_with(vdd_strap={"count": 1}, vss_strap={"count": 1},
                             gate_strap={"count": 2}))
