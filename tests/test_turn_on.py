# ----------------------------------------------------------------------------
# test_turn_on.py  driver variants and figures of the turn-on bench
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location(
    "turn_on", ROOT / "char" / "turn_on.py")
turn_on = importlib.util.module_from_spec(spec)
spec.loader.exec_module(turn_on)

Error = turn_on.TurnOnError

CELLS = (CASES / "turn_on_cells.spice").read_text()
IDD_LOG = (CASES / "turn_on_idd.log").read_text()
PULSE_LOG = (CASES / "turn_on_pulse_vf.log").read_text()

BOOST = ("X5 VDD detb gate VDD sg13_lv_pmos w=0.0001 l=0.13u ng=20 "
         "ad=3.6e-11 as=3.92e-11 pd=0.0001144 ps=0.00012568 pre_layout=0")
PULLUP = ["X0 VDD d3 gate VDD sg13_lv_pmos w=0.00015 l=0.3u ng=30 "
          "ad=5.4e-11 as=5.72e-11",
          "+ pd=0.0001716 ps=0.00018288 pre_layout=0"]
THICK = "X0 VDD d3 gate VDD sg13_hv_pmos w=840u l=0.4u ng=84"
COUPLING = ["Cturnon VDD gate 6p", "Rturnon gate VSS 100k"]

SCHEMATIC = """\
.subckt driver VDD VSS on detb gate
xmp4    gate d3   VDD  VDD sg13_lv_pmos w=150u  l=0.3u  ng=30   ; long L
xmn4    gate d3   foot VSS sg13_lv_nmos w=40u   l=0.13u ng=8
xmboost gate detb VDD  VDD sg13_lv_pmos w=100u  l=0.13u ng=20   ; edge boost
.ends driver
"""


def changes(before, after):
    """Lines removed and lines added, each as a sorted list."""
    old, new = before.splitlines(), after.splitlines()
    return (sorted(line for line in old if line not in new),
            sorted(line for line in new if line not in old))


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.lower().startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines))
               if lines[index].lower().startswith(".ends"))
    return lines[start:end + 1]


# ============================================================================
# Variants, known answers
# ============================================================================

def test_built_candidate_is_the_netlist():
    assert turn_on.variant(CELLS, "boost") == CELLS


def test_coupling_drops_boost_and_adds_rc():
    removed, added = changes(CELLS, turn_on.variant(CELLS, "coupling"))
    assert removed == [BOOST]
    assert added == sorted(COUPLING)


def test_thick_replaces_only_the_last_pullup():
    removed, added = changes(CELLS, turn_on.variant(CELLS, "thick"))
    assert removed == sorted(PULLUP)
    assert added == [THICK]


def test_coupling_thick_makes_both_changes():
    removed, added = changes(CELLS, turn_on.variant(CELLS, "coupling_thick"))
    assert removed == sorted(PULLUP + [BOOST])
    assert added == sorted(COUPLING + [THICK])


@pytest.mark.parametrize("candidate", list(turn_on.CANDIDATES))
def test_other_cells_are_untouched(candidate):
    text = turn_on.variant(CELLS, candidate)
    for name in ("restorer", "clamp_unit"):
        assert subcircuit(text, name) == subcircuit(CELLS, name)


def test_coupling_sits_inside_the_driver():
    driver = subcircuit(turn_on.variant(CELLS, "coupling"), "driver")
    assert all(line in driver for line in COUPLING)
    assert driver[-1] == ".ends driver"


def test_schematic_driver_by_its_nodes():
    removed, added = changes(SCHEMATIC, turn_on.variant(SCHEMATIC, "coupling_thick"))
    assert [line.split()[0] for line in removed] == ["xmboost", "xmp4"]
    assert sorted(added) == sorted(COUPLING + [
        "xmp4 gate d3 VDD VDD sg13_hv_pmos w=840u l=0.4u ng=84"])


@pytest.mark.parametrize("candidate", list(turn_on.CANDIDATES))
def test_device_order_does_not_matter(candidate):
    lines = SCHEMATIC.splitlines()
    swapped = "\n".join([lines[0], lines[3], lines[2], lines[1], lines[4]]) + "\n"
    forward = changes(SCHEMATIC, turn_on.variant(SCHEMATIC, candidate))
    backward = changes(swapped, turn_on.variant(swapped, candidate))
    assert forward == backward


def test_driver_first_or_last_gives_the_same_driver():
    lines = CELLS.splitlines()
    start = lines.index(".subckt driver VDD VSS on detb gate")
    end = lines.index(".ends driver")
    moved = "\n".join(lines[end + 1:] + lines[:start] + lines[start:end + 1]) + "\n"
    for candidate in turn_on.CANDIDATES:
        assert (subcircuit(turn_on.variant(moved, candidate), "driver")
                == subcircuit(turn_on.variant(CELLS, candidate), "driver"))


# ============================================================================
# Variants, netlists that must raise
# ============================================================================

@pytest.mark.parametrize("candidate", list(turn_on.CANDIDATES))
def test_driver_without_boost_raises(candidate):
    text = CELLS.replace(BOOST + "\n", "")
    with pytest.raises(Error, match="driven by detb, found 0"):
        turn_on.variant(text, candidate)


@pytest.mark.parametrize("candidate", list(turn_on.CANDIDATES))
def test_driver_without_thin_pullup_raises(candidate):
    text = CELLS.replace("X0 VDD d3 gate VDD sg13_lv_pmos",
                         "X0 VDD d3 gate VDD sg13_hv_pmos")
    with pytest.raises(Error, match="driven by d3, found 0"):
        turn_on.variant(text, candidate)


def test_second_boost_raises():
    text = CELLS.replace(BOOST, BOOST + "\n" + BOOST.replace("X5", "X6"))
    with pytest.raises(Error, match="driven by detb, found 2"):
        turn_on.variant(text, "coupling")


def test_boost_to_another_node_raises():
    text = CELLS.replace("X5 VDD detb gate", "X5 VDD detb foot")
    with pytest.raises(Error, match="driven by detb"):
        turn_on.variant(text, "coupling")


@pytest.mark.parametrize("text, message", [
    (CELLS.replace(".subckt driver", ".subckt driver2"), "found 0"),
    (CELLS + "\n".join(subcircuit(CELLS, "driver")) + "\n", "found 2"),
    (CELLS.replace(".ends driver\n", ""), "not closed|closed by"),
    (CELLS.replace("driver VDD VSS on detb gate", "driver VDD VSS detb gate"),
     "ports are"),
])
def test_garbled_driver_raises(text, message):
    with pytest.raises(Error, match=message):
        turn_on.variant(text, "boost")


def test_continuation_without_element_raises():
    text = SCHEMATIC.replace(".subckt driver VDD VSS on detb gate\n",
                             ".subckt driver VDD VSS on detb gate\n+ w=1u\n")
    with pytest.raises(Error, match="continuation"):
        turn_on.variant(text, "boost")


def test_unknown_candidate_raises():
    with pytest.raises(Error, match="unknown candidate"):
        turn_on.variant(CELLS, "nokit")


# ============================================================================
# Figures
# ============================================================================

def test_known_output_gives_figures():
    assert turn_on.read_figure(IDD_LOG, "idd", "run") == pytest.approx(1165.765)
    assert turn_on.read_figure(PULSE_LOG, "pulse_vf", "run") == pytest.approx(3.253235)


def outputs():
    return {(candidate, kind): IDD_LOG if kind == "idd" else PULSE_LOG
            for candidate in turn_on.CANDIDATES for kind in turn_on.DECKS}


def test_figures_of_every_candidate():
    found = turn_on.figures(outputs())
    assert len(found) == 2 * len(turn_on.CANDIDATES)
    assert found["idd_coupling_thick_na"] == pytest.approx(1165.765)
    assert found["peak_vf_boost_v"] == pytest.approx(3.253235)


@pytest.mark.parametrize("kind, text", [
    ("idd", IDD_LOG.replace("idd_std_na = 1.165765e+03", "idd_std_na = 1.16e+03x")),
    ("idd", IDD_LOG.replace("idd_std_na = 1.165765e+03", "idd_std_na = nan")),
    ("idd", IDD_LOG.replace("idd_std_na = 1.165765e+03\n", "")),
    ("idd", IDD_LOG + "idd_std_na = 1.2e+03\n"),
    ("idd", IDD_LOG.replace("idd_std_na = 1.165765e+03", "idd_std_na = -1.165765e+03")),
    ("pulse_vf", PULSE_LOG.replace("3.253235e+00", "3.25.3e+00")),
    ("pulse_vf", PULSE_LOG.replace("vdd_peak_std_v", "vdd_peak_sdt_v")),
    ("pulse_vf", "Error: measure  vdd_peak_std_v  failed!\n"),
])
def test_garbled_output_raises(kind, text):
    with pytest.raises(Error):
        turn_on.read_figure(text, kind, "run")


def test_missing_run_raises():
    runs = outputs()
    del runs[("thick", "pulse_vf")]
    with pytest.raises(Error, match="thick: no pulse_vf run"):
        turn_on.figures(runs)


# ============================================================================
# Tables
# ============================================================================

def known_rows(corner):
    return turn_on.rows_of(corner, turn_on.figures(outputs()))


def test_table_round_trip(tmp_path):
    path = tmp_path / turn_on.CSV_NAME
    turn_on.write_csv(known_rows("ss_hot"), path, "test")
    rows = turn_on.read_csv(path)
    assert [row["candidate"] for row in rows] == list(turn_on.CANDIDATES)
    assert rows[0] == {"corner": "ss_hot", "candidate": "boost",
                       "idd_na": pytest.approx(1165.77),
                       "peak_vf_v": pytest.approx(3.25324)}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("idd_na", "idd_ua"),
    lambda text: text.replace("ss_hot,thick,", "ss_hot,thin,"),
    lambda text: text.replace(",3.25324", ",3.25.324", 1),
    lambda text: "\n".join(line for line in text.splitlines()
                           if ",coupling," not in line) + "\n",
    lambda text: text.replace("ss_hot,boost,1165.77,3.25324",
                              "ss_hot,boost,1165.77"),
])
def test_garbled_table_raises(tmp_path, edit):
    path = tmp_path / turn_on.CSV_NAME
    turn_on.write_csv(known_rows("ss_hot"), path, "test")
    path.write_text(edit(path.read_text()))
    with pytest.raises(Error):
        turn_on.read_csv(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(Error, match="not found"):
        turn_on.read_csv(tmp_path / turn_on.CSV_NAME)


@pytest.mark.parametrize("corners", [("ff_hot_rcmax", "ss_hot"),
                                     ("ss_hot", "ff_hot_rcmax")])
def test_table_columns_follow_the_corners(corners):
    rows = known_rows(corners[0]) + known_rows(corners[1])
    lines = turn_on.format_table(rows).splitlines()
    header = lines[0]
    assert header.index(f"idd {corners[0]}") < header.index(f"idd {corners[1]}")
    assert [line.split()[0] for line in lines[1:]] == list(turn_on.CANDIDATES)
    assert lines[1].split()[1:] == ["1.166", "3.253", "1.166", "3.253"]


def test_table_with_a_missing_row_raises():
    rows = known_rows("ss_hot")[1:]
    with pytest.raises(Error, match="boost at ss_hot"):
        turn_on.format_table(rows)


def test_gather_of_a_failed_run_raises(tmp_path):
    (tmp_path / "spec" / turn_on.BENCH / "ss_hot").mkdir(parents=True)
    with pytest.raises(Error, match="failed at ss_hot"):
        turn_on.gather([tmp_path])


def test_gather_reads_every_corner(tmp_path):
    for corner in ("ss_hot", "ff_hot_rcmax"):
        folder = tmp_path / "spec" / turn_on.BENCH / corner
        folder.mkdir(parents=True)
        turn_on.write_csv(known_rows(corner), folder / turn_on.CSV_NAME, "test")
    rows = turn_on.gather([tmp_path])
    assert {row["corner"] for row in rows} == {"ss_hot", "ff_hot_rcmax"}


# ============================================================================
# Runs
# ============================================================================

def setting(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 125\n.param vdd=1.32\n")
    netlist.write_text(CELLS)
    return {"corner": "ff_hot_rcmax", "vdd": 1.32, "dir": tmp_path,
            "header": header, "netlist": netlist}


def test_every_deck_includes_its_own_variant(tmp_path):
    jobs = turn_on.jobs_for(setting(tmp_path))
    assert len(jobs) == 2 * len(turn_on.CANDIDATES)
    for candidate, kind, text, folder in jobs:
        cells = folder / "cells.spice"
        assert folder == tmp_path / candidate
        assert f".include {cells}" in text.splitlines()
        assert f".include {tmp_path / 'cells.spice'}" not in text
        assert cells.read_text() == turn_on.variant(CELLS, candidate)
        assert "set num_threads=1" in text


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    values = setting(tmp_path)
    for name, value in {"CORNER": "ff_hot_rcmax", "PROCESS": "ff", "VDD": "1.32",
                        "TEMP": "125", "DIR": tmp_path, "HEADER": values["header"],
                        "NETLIST": values["netlist"]}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    started = []

    def failing(name, text, folder):
        started.append(name)
        raise Error(f"{name}: ngspice exited with 1")

    monkeypatch.setattr(turn_on.command, "run", failing)
    assert turn_on.main([]) == 1
    assert len(started) == 2 * len(turn_on.CANDIDATES)
    assert "ngspice exited with 1" in capsys.readouterr().err
    assert not (tmp_path / turn_on.CSV_NAME).exists()
