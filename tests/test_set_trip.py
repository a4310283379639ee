# ----------------------------------------------------------------------------
# test_set_trip.py  parser, budget and decks of the set trip sweep
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location(
    "set_trip", ROOT / "char" / "set_trip.py")
set_trip = importlib.util.module_from_spec(spec)
spec.loader.exec_module(set_trip)

Error = set_trip.SetTripError

TRIP_RUN_0 = """\
Circuit: railclamp set trip lag against supply, detb forced

on_peak             =  5.000456e-02 at=  1.729229e-05
trip 0.1 0.0605468
on_peak             =  6.011250e-01 at=  4.420188e-09
trip 1.32 0.275215
1 : condition met: stop  when v(on) > 0.05
doAnalyses: pause requested

tran simulation interrupted
"""

TRIP_RUN_1 = """\
on_peak             =  1.000912e-01 at=  2.107730e-05
trip 0.2 0.11836
"""

RAMP_RUN = """\
No. of Data Rows : 543
ramp_lag            =  2.436076e-02
ramp 0.1 0.0243608
ramp_lag            =  2.487180e-02
ramp 0.2 0.0248718
ramp_lag            =  2.541140e-02
ramp 1.32 0.0254114
"""

EXTRACTED = """\
* restorer, extracted by Magic
.subckt restorer VDD VSS on on_b gate tmr tmrx dets sets
X13 VSS rst on VSS sg13_lv_nmos w=4e-06 l=0.13u ng=1
.ends restorer
.subckt driver VDD VSS on detb gate
X2 gate rst_n VSS VSS sg13_lv_nmos w=1e-06 l=0.13u ng=1
.ends driver
"""


@pytest.fixture
def three_supplies(monkeypatch):
    monkeypatch.setattr(set_trip, "SUPPLIES", [0.1, 0.2, 1.32])


def runs(trip_0=TRIP_RUN_0, trip_1=TRIP_RUN_1, ramp=RAMP_RUN):
    return {"trip": [("trip0", trip_0), ("trip1", trip_1)],
            "ramp": [("ramp", ramp)]}


def known_rows(corner="c"):
    trips, ramps = set_trip.corner_lags(corner, runs())
    return set_trip.corner_rows(corner, trips, ramps)


def setting(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 125\n.param vdd=1.32\n")
    netlist.write_text(EXTRACTED)
    return {"corner": "ff_hot_rcmax", "vdd": 1.32, "dir": tmp_path,
            "header": header, "netlist": netlist}


# ============================================================================
# Known output
# ============================================================================

def test_known_output_gives_lags():
    assert set_trip.parse_output(TRIP_RUN_0, "trip") == {
        "0.10": 0.0605468, "1.32": 0.275215}
    assert set_trip.parse_output(RAMP_RUN, "ramp") == {
        "0.10": 0.0243608, "0.20": 0.0248718, "1.32": 0.0254114}


def test_known_runs_give_rows(three_supplies):
    rows = known_rows()
    assert [row["vdd_v"] for row in rows] == [0.1, 0.2, 1.32]
    low = rows[0]
    assert low["trip_lag_v"] == pytest.approx(0.0605468)
    assert low["ramp_lag_v"] == pytest.approx(0.0243608)
    assert low["ratio"] == pytest.approx(0.0243608 / 0.0605468)
    assert low["budget"] is False
    assert rows[1]["budget"] is True
    assert rows[2]["ratio"] == pytest.approx(0.0254114 / 0.275215)


def test_figures_of_a_corner(three_supplies):
    figures = set_trip.figures(known_rows())
    assert figures["ratio_max_pct"] == pytest.approx(40.2345, rel=1e-4)
    assert figures["ratio_max_vdd_v"] == 0.1
    assert figures["trip_lag_min_mv"] == pytest.approx(60.5468)
    assert figures["ramp_lag_max_mv"] == pytest.approx(25.4114)
    assert figures["over_budget_points"] == 1
    assert figures["over_budget_top_vdd_v"] == 0.1


def test_figures_within_budget_name_no_supply(three_supplies):
    rows = known_rows()
    for row in rows:
        row["budget"] = True
    figures = set_trip.figures(rows)
    assert figures["over_budget_points"] == 0
    assert "over_budget_top_vdd_v" not in figures


def test_table_flags_point_over_budget(three_supplies, monkeypatch):
    monkeypatch.setattr(set_trip, "REPORT_SUPPLIES", [0.1, 0.2, 1.32])
    text = set_trip.format_corner(known_rows(), "c")
    lines = text.splitlines()
    assert lines[2].split() == ["0.10", "60.5", "24.4", "40.2", "OVER"]
    assert lines[3].split()[-1] == "holds"
    assert "smallest trip lag 60.5 mV at VDD 0.10 V" in text
    assert "budget exceeded at 1 of 3 points, VDD 0.10 V" in text


# ============================================================================
# Budget
# ============================================================================

@pytest.mark.parametrize("trip_lag, ramp_lag, holds", [
    (0.200, 0.050, True),
    (0.050, 0.200, False),
    (0.100, 0.039, True),
    (0.100, 0.041, False),
    (0.0, 0.020, False),
])
def test_budget(trip_lag, ramp_lag, holds):
    assert set_trip.within_budget(trip_lag, ramp_lag) is holds


@pytest.mark.parametrize("value", [math.nan, math.inf, -0.01])
def test_budget_rejects_bad_lag(value):
    with pytest.raises(Error):
        set_trip.within_budget(value, 0.02)
    with pytest.raises(Error):
        set_trip.within_budget(0.2, value)


# ============================================================================
# Faulty output
# ============================================================================

def test_missing_value_fails(three_supplies):
    with pytest.raises(Error, match="missing values: trip 0.20 V"):
        set_trip.corner_lags("c", runs(trip_1="on_peak = 0.1\n"))


def test_missing_run_fails(three_supplies):
    with pytest.raises(Error, match="ramp 0.10 V"):
        set_trip.corner_lags("c", {"trip": runs()["trip"]})


@pytest.mark.parametrize("garbled, message", [
    ("trip 0.2 0.118x36", "not a number"),
    ("trip 0.2", "unparsed"),
    ("trip 0.2 0.11836 0.1", "unparsed"),
    ("trip zero 0.11836", "not a number"),
    ("trip 0.2 nan", "not finite"),
    ("trip 0.2 -0.11836", "negative lag"),
])
def test_garbled_line_fails(three_supplies, garbled, message):
    broken = TRIP_RUN_1.replace("trip 0.2 0.11836", garbled)
    with pytest.raises(Error, match=f"trip1: {message}"):
        set_trip.corner_lags("c", runs(trip_1=broken))


def test_latch_never_set_fails(three_supplies):
    broken = TRIP_RUN_1.replace("trip 0.2 0.11836", "trip 0.2 unset")
    with pytest.raises(Error, match="never set at VDD = 0.20 V"):
        set_trip.corner_lags("c", runs(trip_1=broken))


def test_value_printed_twice_fails(three_supplies):
    with pytest.raises(Error, match="twice"):
        set_trip.corner_lags("c", runs(trip_1=TRIP_RUN_1 + "trip 0.1 0.06\n"))


def test_runs_have_folders_of_their_own(tmp_path, monkeypatch):
    folders = []

    def run(name, text, folder):
        folders.append(Path(folder))
        if name == "trip1":
            raise Error(f"{name}: Timestep too small")
        return text
    monkeypatch.setattr(set_trip.command, "run", run)
    jobs = [("trip", "trip0", "a"), ("trip", "trip1", "b"), ("ramp", "ramp", "c")]
    with pytest.raises(Error, match="trip1: Timestep too small"):
        set_trip.run_all(jobs, tmp_path)
    assert sorted(folders) == sorted(tmp_path / name
                                     for name in ("trip0", "trip1", "ramp"))


# ============================================================================
# Decks
# ============================================================================

def test_decks_take_corner_and_cells_from_signoff(tmp_path):
    decks = set_trip.split_decks(set_trip.TEMPLATE.read_text())
    jobs = set_trip.jobs_for(setting(tmp_path), decks)
    assert [(kind, name) for kind, name, _ in jobs] == [
        ("trip", "trip0"), ("trip", "trip1"), ("ramp", "ramp")]
    for kind, name, text in jobs:
        lines = text.splitlines()
        assert not lines[0].startswith("*")
        assert lines[1] == f".include {tmp_path / 'header.spice'}"
        assert lines[2] == f".include {tmp_path / 'cells.spice'}"
        assert lines[-1] == ".end"
        assert "@" not in text
        assert "set num_threads=1" in lines
        assert not any(line.startswith(".option") for line in lines)
        assert not any(line.startswith(".lib") for line in lines)
        assert ("railclamp.spice" in text) is (kind == "ramp")
    assert "set supplies = ( 0.10 0.14 0.18" in jobs[0][2]
    assert "set supplies = ( 0.12 0.16 0.20" in jobs[1][2]
    assert "set supplies = ( 0.10 0.12 0.14" in jobs[2][2]


def test_template_with_one_deck_fails():
    with pytest.raises(Error, match="two decks"):
        set_trip.split_decks("title\n.end\n")


def test_template_with_its_own_corner_fails():
    template = set_trip.TEMPLATE.read_text()
    own = template.replace("* supply and lag",
                           ".lib cornerMOSlv.lib mos_ff\n* supply and lag", 1)
    with pytest.raises(Error, match="own corner"):
        set_trip.split_decks(own)


def test_unknown_field_fails():
    with pytest.raises(Error, match="MODELS"):
        set_trip.fill_deck(".lib @MODELS@/x.lib\n", {"SUPPLIES": "0.10"})


def test_node_in_extracted_block_is_found():
    set_trip.require_node(EXTRACTED, "restorer", "rst", "cells.spice")


@pytest.mark.parametrize("subckt, node", [
    ("restorer", "rst_n"),
    ("driver", "rst"),
    ("detector", "rst"),
])
def test_renamed_node_fails(subckt, node):
    with pytest.raises(Error, match=f"no element of {subckt} on node {node}"):
        set_trip.require_node(EXTRACTED, subckt, node, "cells.spice")


# ============================================================================
# Gathering
# ============================================================================

def saved_corner(out_dir, corner):
    path = set_trip.corner_csv(out_dir, corner)
    path.parent.mkdir(parents=True)
    set_trip.write_csv(known_rows(corner), path, f"case {corner}")
    return path


def test_gather_writes_table_and_plot(three_supplies, tmp_path, monkeypatch,
                                      capsys):
    plot = tmp_path / "set_trip.png"
    monkeypatch.setattr(set_trip, "PLOT_PATH", plot)
    monkeypatch.setattr(set_trip, "ROOT", tmp_path)
    for corner in set_trip.QUOTED_CORNERS:
        saved_corner(tmp_path, corner)
    set_trip.gather_main(tmp_path)

    lines = (tmp_path / "set_trip.csv").read_text().splitlines()
    assert lines[0].startswith("# written by char/set_trip.py")
    assert lines[1] == ",".join(set_trip.COLUMNS)
    assert lines[2] == "ff_hot,0.10,0.0605468,0.0243608,0.4023,over"
    assert len(lines) == 2 + 3 * len(set_trip.QUOTED_CORNERS)
    assert plot.stat().st_size > 0
    assert "ff_hot_rcmax" in capsys.readouterr().out


def test_gather_without_a_corner_fails(three_supplies, tmp_path):
    saved_corner(tmp_path, "ff_hot")
    with pytest.raises(Error, match="ff_hot_rcmax/set_trip.csv not found"):
        set_trip.gather(tmp_path)


def test_gather_with_a_failed_corner_fails(three_supplies, tmp_path):
    for corner in set_trip.QUOTED_CORNERS:
        saved_corner(tmp_path, corner)
    (tmp_path / "spec" / "set_trip" / "ss_cold").mkdir()
    with pytest.raises(Error, match="failed at ss_cold"):
        set_trip.gather(tmp_path)


def test_gather_of_a_cut_table_fails(three_supplies, tmp_path):
    for corner in set_trip.QUOTED_CORNERS:
        path = saved_corner(tmp_path, corner)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(Error, match="supplies differ"):
        set_trip.gather(tmp_path)


def test_gather_of_a_negative_lag_fails(three_supplies, tmp_path):
    for corner in set_trip.QUOTED_CORNERS:
        path = saved_corner(tmp_path, corner)
    path.write_text(path.read_text().replace(",0.0605468,", ",-0.0605468,"))
    with pytest.raises(Error, match="negative"):
        set_trip.gather(tmp_path)
