# ----------------------------------------------------------------------------
# test_leakage.py  sense netlist and figures of the leakage bench
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location(
    "leakage", ROOT / "char" / "leakage.py")
leakage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(leakage)

Error = leakage.LeakageError

TOP = (CASES / "leakage_railclamp.spice").read_text()
LOG = (CASES / "leakage_ff_hot_rcmax.log").read_text()

PORTS = {
    "detector":    ["VDD", "VSS", "on", "on_b", "detb", "dets", "sets"],
    "restorer":    ["VDD", "VSS", "on", "on_b", "gate", "tmr", "tmrx", "dets", "sets", "detb"],
    "driver":      ["VDD", "VSS", "on", "detb", "gate"],
    "clamp_array": ["VDD", "VSS", "gate"],
    "mode_switch": ["VDD", "VSS", "MODE", "dets", "sets", "tmr", "tmrx"],
}

SENSED = """\
.subckt railclamp_sense VDD VSS MODE

XDRIVER sense_driver_vdd VSS on detb gate_drv driver
vsense_driver_vdd VDD sense_driver_vdd 0
xarray sense_array_vdd VSS gate clamp_array
vsense_array_vdd VDD sense_array_vdd 0
xmode sense_mode_switch_vdd VSS sense_mode_switch_mode dets sets tmr tmrx mode_switch
vsense_mode_switch_vdd VDD sense_mode_switch_vdd 0
vsense_mode_switch_mode MODE sense_mode_switch_mode 0
xdetector sense_detector_vdd VSS on on_b detb dets sets detector
vsense_detector_vdd VDD sense_detector_vdd 0
xrestorer sense_restorer_vdd VSS on on_b gate_drv tmr tmrx dets sets detb restorer
vsense_restorer_vdd VDD sense_restorer_vdd 0

* wire load estimates
xwgate     gate_drv gate Rparasitic r=2              ; driver to array gate bus
xcgate     gate_drv VSS  cparasitic c=0.2p

.ends railclamp_sense
"""

SOURCES = [
    ("vsense_driver_vdd", "driver"),
    ("vsense_array_vdd", "array"),
    ("vsense_mode_switch_vdd", "mode_switch"),
    ("vsense_mode_switch_mode", "mode_switch"),
    ("vsense_detector_vdd", "detector"),
    ("vsense_restorer_vdd", "restorer"),
]


# ============================================================================
# Block ports
# ============================================================================

def test_ports_of_the_project_blocks():
    assert leakage.block_ports() == PORTS


def copy_blocks(folder):
    for block in leakage.BLOCKS:
        path = ROOT / "netlist" / f"{block}.spice"
        (folder / path.name).write_text(path.read_text())


def test_block_without_vdd_first_raises(tmp_path):
    copy_blocks(tmp_path)
    path = tmp_path / "driver.spice"
    path.write_text(path.read_text().replace(".subckt driver VDD VSS",
                                             ".subckt driver VSS VDD"))
    with pytest.raises(Error, match="first port of driver is not VDD"):
        leakage.block_ports(tmp_path)


def test_missing_block_file_raises(tmp_path):
    copy_blocks(tmp_path)
    (tmp_path / "restorer.spice").unlink()
    with pytest.raises(Error, match="restorer.spice not found"):
        leakage.block_ports(tmp_path)


# ============================================================================
# Sense netlist, known answers
# ============================================================================

def test_sense_netlist_of_the_case():
    text, sources = leakage.sense_netlist(TOP, PORTS)
    assert text == SENSED
    assert sources == SOURCES


def test_instance_parameters_are_kept():
    top = TOP.replace("gate                              clamp_array",
                      "gate clamp_array m=1")
    text, _ = leakage.sense_netlist(top, PORTS)
    assert "xarray sense_array_vdd VSS gate clamp_array m=1" in text.splitlines()


def test_lower_case_pins_keep_their_spelling():
    top = TOP.replace(".subckt railclamp VDD VSS MODE", ".subckt railclamp vdd VSS mode")
    top = top.replace("VDD VSS", "vdd VSS").replace("VSS MODE dets", "VSS mode dets")
    text, _ = leakage.sense_netlist(top, PORTS)
    lines = text.splitlines()
    assert lines[0] == ".subckt railclamp_sense vdd VSS mode"
    assert "vsense_driver_vdd vdd sense_driver_vdd 0" in lines
    assert "vsense_mode_switch_mode mode sense_mode_switch_mode 0" in lines


def test_project_top_level_has_every_block_sensed():
    text, sources = leakage.sense_netlist(
        (ROOT / "netlist" / "railclamp.spice").read_text(), leakage.block_ports())
    labels = [label for _, label in sources]
    assert sorted(set(labels)) == sorted(leakage.BLOCKS.values())
    assert labels.count("mode_switch") == 2
    lines = text.splitlines()
    assert lines[0] == ".subckt railclamp_sense VDD VSS MODE"
    assert lines[-1] == ".ends railclamp_sense"
    for source, _ in sources:
        assert sum(line.split()[:1] == [source] for line in lines) == 1


# ============================================================================
# Sense netlist, netlists that must raise
# ============================================================================

@pytest.mark.parametrize("top, message", [
    (TOP.replace("xdetector  VDD VSS on on_b detb dets sets            detector\n", ""),
     "one instance of detector, found 0"),
    (TOP.replace("xarray     VDD VSS gate                              clamp_array\n",
                 "xarray     VDD VSS gate clamp_array\nxarray2    VDD VSS gate clamp_array\n"),
     "one instance of clamp_array, found 2"),
    (TOP.replace("xarray     VDD VSS gate", "xarray     vdd_a VSS gate"),
     "VDD pin of xarray is on vdd_a"),
    (TOP.replace("xmode      VDD VSS MODE dets sets tmr tmrx",
                 "xmode      VDD VSS MODE dets sets tmr"),
     "xmode has 6 nodes, mode_switch has 7 ports"),
    (TOP.replace(".subckt railclamp VDD VSS MODE", ".subckt railclamp VDD VSS"),
     "no pin MODE"),
    (TOP.replace(".subckt railclamp ", ".subckt railclamp2 "),
     "one subcircuit railclamp, found 0"),
    (TOP.replace(".ends railclamp\n", ""),
     "railclamp is not closed"),
    (TOP.replace(".ends railclamp\n", ".ends spare\n"),
     "closed by"),
    ("+ VDD\n" + TOP,
     "continuation without an element"),
])
def test_garbled_top_level_raises(top, message):
    with pytest.raises(Error, match=message):
        leakage.sense_netlist(top, PORTS)


# ============================================================================
# Deck
# ============================================================================

def test_deck_saves_and_prints_every_branch():
    lines = leakage.body(SOURCES, Path("/run/railclamp_sense.spice")).splitlines()
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    assert len(saved) == 2 * (len(SOURCES) + 1)
    assert "vsups#branch" in saved and "vsupf#branch" in saved
    assert "v.xfast.vsense_mode_switch_mode#branch" in saved
    assert "tran 100n 200u 0 200n" in lines
    assert "set num_threads=1" in lines
    assert "xstd    vdds 0 modes railclamp_sense" in lines
    assert "xfast   vddf 0 vddf railclamp_sense" in lines
    assert "vsups   sups 0 pwl(0 0 100u {vdd} 200u {vdd})" in lines
    assert ("meas tran mean_vsense_driver_vdd_std avg v.xstd.vsense_driver_vdd#branch "
            "from=180u to=200u") in lines
    assert "let supply_fast_na = -mean_supply_fast*1e9" in lines


def test_deck_stress_matches_the_idd_bench():
    idd = (ROOT / "bench" / "idd.sp").read_text().splitlines()
    lines = leakage.body(SOURCES, Path("/run/railclamp_sense.spice")).splitlines()
    for start in ("vsups", "vsupf", "rsups", "rsupf", "tran "):
        assert ([" ".join(line.split()) for line in idd if line.startswith(start)]
                == [" ".join(line.split()) for line in lines if line.startswith(start)])


# ============================================================================
# Figures
# ============================================================================

def test_known_log_gives_figures():
    figures = leakage.read_figures(LOG, SOURCES, "run")
    assert len(figures) == 2 * (len(leakage.BLOCKS) + 2)
    assert figures["leak_std_driver_na"] == pytest.approx(1743.389)
    assert figures["leak_std_array_na"] == pytest.approx(348.6161)
    assert figures["leak_std_mode_switch_na"] == pytest.approx(28.53551)
    assert figures["leak_fast_mode_switch_na"] == pytest.approx(11.93351 + 8.974757)
    assert figures["leak_std_supply_na"] == pytest.approx(2419.315)
    assert figures["leak_fast_supply_na"] == pytest.approx(2411.659)
    assert figures["leak_std_sum_na"] == pytest.approx(2419.3143)


def test_missed_block_raises():
    sources = [source for source in SOURCES if source[1] != "array"]
    with pytest.raises(Error, match="std mode.*not sensed"):
        leakage.read_figures(LOG, sources, "run")


def test_supply_apart_from_the_blocks_raises():
    text = LOG.replace("supply_fast_na = 2.411659e+03", "supply_fast_na = 2.450000e+03")
    with pytest.raises(Error, match="fast mode: the blocks draw 2411.66 nA"):
        leakage.read_figures(text, SOURCES, "run")


@pytest.mark.parametrize("blocks, supply", [
    (1009.9, 1000), (990.1, 1000), (11.9, 10), (8.1, 10), (0, 1.9),
])
def test_sum_within_tolerance_passes(blocks, supply):
    leakage.check_sum("std", blocks, supply)


@pytest.mark.parametrize("blocks, supply", [
    (1010.1, 1000), (989.9, 1000), (12.1, 10), (7.9, 10), (0, 2.1),
])
def test_sum_outside_tolerance_raises(blocks, supply):
    with pytest.raises(Error, match="not sensed"):
        leakage.check_sum("std", blocks, supply)


@pytest.mark.parametrize("text", [
    LOG.replace("vsense_driver_vdd_std_na = 1.743389e+03\n", ""),
    LOG.replace("vsense_driver_vdd_std_na = 1.743389e+03", "vsense_driver_vdd_std_na = nan"),
    LOG.replace("vsense_driver_vdd_std_na = 1.743389e+03", "vsense_driver_vdd_std_na = 1.7e+03x"),
    LOG + "supply_std_na = 2.419315e+03\n",
    LOG.replace("supply_std_na = 2.419315e+03", "supply_std_na = 0.000000e+00"),
    LOG.replace("supply_std_na = 2.419315e+03", "supply_std_na = -2.419315e+03"),
    "Error: measure  mean_supply_std  failed!\n",
])
def test_garbled_log_raises(text):
    with pytest.raises(Error):
        leakage.read_figures(text, SOURCES, "run")


# ============================================================================
# Tables
# ============================================================================

def known_rows(corner):
    return leakage.rows_of(corner, leakage.read_figures(LOG, SOURCES, "run"))


def test_table_round_trip(tmp_path):
    path = tmp_path / leakage.CSV_NAME
    leakage.write_csv(known_rows("ff_hot_rcmax"), path, "test")
    rows = leakage.read_csv(path)
    assert len(rows) == 2 * (len(leakage.BLOCKS) + 2)
    assert rows[1] == {"corner": "ff_hot_rcmax", "mode": "std", "block": "driver",
                       "current_na": pytest.approx(1743.39)}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("current_na", "current_ua"),
    lambda text: text.replace(",std,driver,", ",std,drivers,"),
    lambda text: text.replace(",fast,array,", ",slow,array,"),
    lambda text: text.replace(",1743.39", ",1743.3.9", 1),
    lambda text: "\n".join(line for line in text.splitlines()
                           if ",fast,supply," not in line) + "\n",
])
def test_garbled_table_raises(tmp_path, edit):
    path = tmp_path / leakage.CSV_NAME
    leakage.write_csv(known_rows("ff_hot_rcmax"), path, "test")
    path.write_text(edit(path.read_text()))
    with pytest.raises(Error):
        leakage.read_csv(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(Error, match="not found"):
        leakage.read_csv(tmp_path / leakage.CSV_NAME)


def test_table_of_two_corners():
    lines = leakage.format_table(known_rows("ff_hot_rcmax") + known_rows("tt")).splitlines()
    assert lines[0] == lines[2] == lines[-1]
    assert re.split(r"\s{2,}", lines[1])[0:3] == ["Block", "Budget (nA)", "ff_hot_rcmax standard (nA)"]
    body = [line.split() for line in lines[3:-1]]
    assert [line[0] for line in body] == ["array", "driver", "restorer", "detector",
                                          "mode_switch", "reserve", "sum", "supply"]
    assert body[1] == ["driver", "200", "1743", "1743", "1743", "1743"]
    assert body[4] == ["mode_switch", "10", "28.5", "20.9", "28.5", "20.9"]
    assert body[5] == ["reserve", "150"]
    assert body[6] == ["sum", "of", "blocks", "850", "2419", "2412", "2419", "2412"]
    assert body[7] == ["supply", "1000", "2419", "2412", "2419", "2412"]


def test_table_with_a_missing_row_raises():
    rows = [row for row in known_rows("tt") if row["block"] != "restorer"]
    with pytest.raises(Error, match="restorer at tt"):
        leakage.format_table(rows)


def test_gather_of_a_failed_run_raises(tmp_path):
    (tmp_path / "spec" / leakage.BENCH / "tt").mkdir(parents=True)
    with pytest.raises(Error, match="failed at tt"):
        leakage.gather([tmp_path])


def test_gather_reads_every_corner(tmp_path):
    for corner in ("tt", "ff_hot_rcmax"):
        folder = tmp_path / "spec" / leakage.BENCH / corner
        folder.mkdir(parents=True)
        leakage.write_csv(known_rows(corner), folder / leakage.CSV_NAME, "test")
    rows = leakage.gather([tmp_path])
    assert {row["corner"] for row in rows} == {"tt", "ff_hot_rcmax"}


# ============================================================================
# Runs
# ============================================================================

def start(tmp_path, monkeypatch, stdout):
    """Environment of signoff, and a stand-in for ngspice that returns stdout."""
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text(".temp 125\n.param vdd=1.32\n")
    cells.write_text("* cells\n")
    for name, value in {"CORNER": "ff_hot_rcmax", "PROCESS": "ff", "VDD": "1.32",
                        "TEMP": "125", "DIR": tmp_path, "HEADER": header,
                        "NETLIST": cells}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    decks = []

    def run(name, text, folder):
        decks.append(text)
        return stdout

    monkeypatch.setattr(leakage.command, "run", run)
    return decks


def test_run_writes_sense_netlist_table_and_figures(tmp_path, monkeypatch, capsys):
    decks = start(tmp_path, monkeypatch, LOG)
    assert leakage.main([]) == 0
    assert len(decks) == 1
    sense = tmp_path / leakage.SENSE_FILE
    assert f".include {sense}" in decks[0].splitlines()
    assert ".include " + str(ROOT / "netlist" / "railclamp.spice") not in decks[0]
    assert sense.read_text().splitlines()[0].startswith("* railclamp_sense.spice written by")
    assert len(leakage.read_csv(tmp_path / leakage.CSV_NAME)) == 2 * (len(leakage.BLOCKS) + 2)
    assert "leak_std_driver_na = 1743.39" in capsys.readouterr().out


def test_run_with_a_mismatch_exits_non_zero(tmp_path, monkeypatch, capsys):
    start(tmp_path, monkeypatch, LOG.replace("vsense_array_vdd_std_na = 3.486161e+02",
                                             "vsense_array_vdd_std_na = 0.000000e+00"))
    assert leakage.main([]) == 1
    captured = capsys.readouterr()
    assert "not sensed" in captured.err
    assert " = " not in captured.out
    assert not (tmp_path / leakage.CSV_NAME).exists()
