# ----------------------------------------------------------------------------
# test_coupling.py  candidates and tables of the coupling sweep
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location(
    "coupling", ROOT / "char" / "coupling.py")
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)

Error = coupling.CouplingError

CELLS = (CASES / "coupling_cells.spice").read_text()
UNITS = 16
UNIT_MIM_UM2 = 3 * 27.2 * 20.4


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.lower().startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines))
               if lines[index].lower().startswith(".ends"))
    return lines[start + 1:end]


def caps(lines, nodes):
    """Areas in um2 of the cap_cmim elements between two nodes."""
    found = []
    for line in lines:
        fields = line.split()
        if "cap_cmim" in fields and sorted(fields[1:3]) == sorted(nodes):
            found.append(coupling.parameter(fields[4:], "w", "test")
                         * coupling.parameter(fields[4:], "l", "test") * 1e12)
    return found


# ============================================================================
# Numbers and parts
# ============================================================================

@pytest.mark.parametrize("text, value", [
    ("20.4u", 20.4e-6), ("2.72e-05", 2.72e-5), ("6p", 6e-12),
    ("150k", 150e3), ("1meg", 1e6), ("3", 3.0),
])
def test_spice_numbers(text, value):
    assert coupling.spice_number(text, "test") == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1..2u", "nokit"])
def test_garbled_number_raises(text):
    with pytest.raises(Error):
        coupling.spice_number(text, "test")


@pytest.mark.parametrize("picofarad", [0.375, 0.75, 6, 12, 20])
def test_parts_hold_the_area_within_30_um(picofarad):
    parts = coupling.cmim_parts(picofarad * 1e-12, "cc", "VDD", "gate")
    areas = caps([group[0] for group in parts], ["VDD", "gate"])
    assert sum(areas) == pytest.approx(picofarad * 1e-12 / 1.5e-15, rel=1e-3)
    assert all(math.sqrt(area) <= 30.0 for area in areas)


# ============================================================================
# Candidates
# ============================================================================

def test_built_candidate_is_the_netlist():
    assert coupling.variant(CELLS, "built", UNITS) == CELLS


@pytest.mark.parametrize("candidate", [name for name in coupling.CANDIDATES
                                       if name != "built"])
def test_driver_loses_boost_and_gets_thick_pullup(candidate):
    driver = subcircuit(coupling.variant(CELLS, candidate, UNITS), "driver")
    assert not any("detb" in line.split()[1:5] for line in driver)
    pullups = [line for line in driver if line.split()[1:4] == ["VDD", "d3", "gate"]]
    assert pullups == ["X0 VDD d3 gate VDD sg13_hv_pmos w=840u l=0.4u ng=84"]


@pytest.mark.parametrize("picofarad", [6, 12, 20])
def test_array_candidate_splits_the_unit_mim(picofarad):
    text = coupling.variant(CELLS, f"array{picofarad}", UNITS)
    unit = subcircuit(text, "clamp_unit")
    coupled = caps(unit, ["VDD", "gate"])
    rail = caps(unit, ["VDD", "VSS"])
    assert sum(coupled) == pytest.approx(picofarad * 1e-12 / UNITS / 1.5e-15, rel=1e-3)
    assert sum(coupled) + sum(rail) == pytest.approx(UNIT_MIM_UM2, rel=1e-3)
    assert caps(subcircuit(text, "driver"), ["VDD", "gate"]) == []


@pytest.mark.parametrize("picofarad", [6, 12, 20])
def test_driver_candidate_keeps_the_unit_mim(picofarad):
    text = coupling.variant(CELLS, f"driver{picofarad}", UNITS)
    unit = subcircuit(text, "clamp_unit")
    assert caps(unit, ["VDD", "gate"]) == []
    assert sum(caps(unit, ["VDD", "VSS"])) == pytest.approx(UNIT_MIM_UM2, rel=1e-3)
    beside = caps(subcircuit(text, "driver"), ["VDD", "gate"])
    assert sum(beside) == pytest.approx(picofarad * 1e-12 / 1.5e-15, rel=1e-3)


@pytest.mark.parametrize("first, second", [("array12", "driver6"),
                                           ("driver20", "array6"),
                                           ("array20", "array20")])
def test_candidate_of_a_candidate_is_the_candidate(first, second):
    # A built clamp that already has a coupling capacitor is swept the same way.
    once = coupling.variant(CELLS, second, UNITS)
    twice = coupling.variant(coupling.variant(CELLS, first, UNITS), second, UNITS)
    for name in ("driver", "clamp_unit"):
        assert (sorted(caps(subcircuit(twice, name), ["VDD", "gate"]))
                == pytest.approx(sorted(caps(subcircuit(once, name), ["VDD", "gate"])),
                                 rel=1e-3))
        assert (sum(caps(subcircuit(twice, name), ["VDD", "VSS"]))
                == pytest.approx(sum(caps(subcircuit(once, name), ["VDD", "VSS"])),
                                 rel=1e-3))


def test_unit_without_rail_capacitor_raises():
    text = "\n".join(line for line in CELLS.splitlines()
                     if "cap_cmim" not in line) + "\n"
    with pytest.raises(Error, match="no cap_cmim from VDD to VSS"):
        coupling.variant(text, "array6", UNITS)


def test_coupling_larger_than_the_unit_mim_raises():
    with pytest.raises(Error, match="more than the unit"):
        coupling.variant(CELLS, "array20", 1)


def test_driver_without_pullup_raises():
    text = CELLS.replace("X0 VDD d3 gate VDD", "X0 VDD d2 gate VDD")
    with pytest.raises(Error, match="driven by d3, found 0"):
        coupling.variant(text, "array6", UNITS)


def test_unknown_candidate_raises():
    with pytest.raises(Error, match="unknown candidate"):
        coupling.variant(CELLS, "nokit", UNITS)


# ============================================================================
# Tables
# ============================================================================

def known_found():
    found = {}
    for candidate in coupling.CANDIDATES:
        for kind, (_, names) in coupling.DECKS.items():
            for name in names + (["refires_std", "refires_fast"] if kind == "release" else []):
                found[f"{candidate}__{kind}__{name}"] = 1.0
    return found


def test_table_round_trip(tmp_path):
    rows = []
    for corner in ("ff_hot_rcmax", "ss_hot", "ss_cold", "sf_hot"):
        path = tmp_path / f"{corner}.csv"
        coupling.write_csv(corner, known_found(), path)
        rows += coupling.read_csv(path)
    table = coupling.format_table(rows).splitlines()
    assert len(table) == 4 + len(coupling.CANDIDATES)
    assert table[3].split()[0] == "built"


def test_missing_figure_raises(tmp_path):
    path = tmp_path / "ss_hot.csv"
    coupling.write_csv("ss_hot", known_found(), path)
    with pytest.raises(Error, match="no idd"):
        coupling.format_table(coupling.read_csv(path))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("corner,candidate", "corner,name"),
    lambda text: text.replace("ss_hot,built,", "ss_hot,nokit,"),
    lambda text: text.replace(",1\n", ",one\n", 1),
])
def test_garbled_table_raises(tmp_path, edit):
    path = tmp_path / "ss_hot.csv"
    coupling.write_csv("ss_hot", known_found(), path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(Error):
        coupling.read_csv(path)
