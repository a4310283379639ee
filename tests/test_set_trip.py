# ----------------------------------------------------------------------------
# test_set_trip.py  parser and budget of the set trip sweep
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

 Reference value :  1.72923e-05 : condition met: stop  when v(on) > 0.05
tran simulation interrupted
on_peak             =  5.000456e-02 at=  1.729229e-05
trip 0.1 0.0605468
on_peak             =  6.011250e-01 at=  4.420188e-09
trip 1.32 0.275215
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


@pytest.fixture
def three_supplies(monkeypatch):
    monkeypatch.setattr(set_trip, "SUPPLIES", [0.1, 0.2, 1.32])


def runs(trip_0=TRIP_RUN_0, trip_1=TRIP_RUN_1, ramp=RAMP_RUN):
    return {"trip": [("c_trip0", trip_0), ("c_trip1", trip_1)],
            "ramp": [("c_ramp", ramp)]}


# ============================================================================
# Known output
# ============================================================================

def test_known_output_gives_lags():
    assert set_trip.parse_output(TRIP_RUN_0, "trip") == {
        "0.10": 0.0605468, "1.32": 0.275215}
    assert set_trip.parse_output(RAMP_RUN, "ramp") == {
        "0.10": 0.0243608, "0.20": 0.0248718, "1.32": 0.0254114}


def test_known_runs_give_rows(three_supplies):
    trips, ramps = set_trip.corner_lags("c", runs())
    rows = set_trip.corner_rows("c", trips, ramps)
    assert [row["vdd_v"] for row in rows] == [0.1, 0.2, 1.32]
    low = rows[0]
    assert low["trip_lag_v"] == pytest.approx(0.0605468)
    assert low["ramp_lag_v"] == pytest.approx(0.0243608)
    assert low["ratio"] == pytest.approx(0.0243608 / 0.0605468)
    assert low["budget"] is False
    assert rows[1]["budget"] is True
    assert rows[2]["ratio"] == pytest.approx(0.0254114 / 0.275215)


def test_table_flags_point_over_budget(three_supplies, monkeypatch):
    monkeypatch.setattr(set_trip, "REPORT_SUPPLIES", [0.1, 0.2, 1.32])
    trips, ramps = set_trip.corner_lags("c", runs())
    text = set_trip.format_corner(set_trip.corner_rows("c", trips, ramps), "c")
    lines = text.splitlines()
    assert lines[2].split() == ["0.10", "60.5", "24.4", "40.2", "OVER"]
    assert lines[3].split()[-1] == "holds"
    assert "smallest trip lag 60.5 mV at VDD = 0.10 V" in text
    assert "budget exceeded at 1 of 3 points, VDD = 0.10 V" in text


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


@pytest.mark.parametrize("garbled", [
    "trip 0.2 0.118x36",
    "trip 0.2",
    "trip 0.2 0.11836 0.1",
    "trip zero 0.11836",
    "trip 0.2 nan",
    "trip 0.2 -0.11836",
])
def test_garbled_line_fails(three_supplies, garbled):
    broken = TRIP_RUN_1.replace("trip 0.2 0.11836", garbled)
    with pytest.raises(Error, match="c_trip1"):
        set_trip.corner_lags("c", runs(trip_1=broken))


def test_latch_never_set_fails(three_supplies):
    broken = TRIP_RUN_1.replace("trip 0.2 0.11836", "trip 0.2 unset")
    with pytest.raises(Error, match="never set at VDD = 0.20 V"):
        set_trip.corner_lags("c", runs(trip_1=broken))


def test_value_printed_twice_fails(three_supplies):
    with pytest.raises(Error, match="twice"):
        set_trip.corner_lags("c", runs(trip_1=TRIP_RUN_1 + "trip 0.1 0.06\n"))


# ============================================================================
# Decks and simulator
# ============================================================================

def test_decks_fill_every_field(tmp_path):
    decks = set_trip.split_decks(set_trip.TEMPLATE.read_text())
    for deck in decks:
        fields = set_trip.corner_fields("ff_hot_rcmax", tmp_path, [0.1, 1.32])
        text = set_trip.fill_deck(deck, fields)
        assert not text.startswith("*")
        assert "@" not in text
        assert "set num_threads=1" in text.splitlines()
        assert "cornerRES.lib   res_wcs" in text
        assert "set supplies = ( 0.10 1.32 )" in text


def test_template_with_one_deck_fails():
    with pytest.raises(Error, match="two decks"):
        set_trip.split_decks("title\n.end\n")


def test_renamed_node_fails(tmp_path, monkeypatch):
    (tmp_path / "restorer.spice").write_text(
        "xmrstn  on  rst_n  VSS VSS sg13_lv_nmos w=4u l=0.13u  ; rst\n")
    monkeypatch.setattr(set_trip, "NETLIST_DIR", tmp_path)
    set_trip.require_node("restorer.spice", "rst_n")
    with pytest.raises(Error, match="no instance on node rst"):
        set_trip.require_node("restorer.spice", "rst")
