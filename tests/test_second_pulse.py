# ----------------------------------------------------------------------------
# test_second_pulse.py  decks, placements, figures and reruns of second_pulse
# ----------------------------------------------------------------------------
# No test runs ngspice. The runs are replaced by made-up printouts and tables.

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("second_pulse", ROOT / "bench" / "second_pulse.py")
second_pulse = importlib.util.module_from_spec(spec)
spec.loader.exec_module(second_pulse)
command = second_pulse.command

US = 1e-6
CASE_NAMES = ["before", "trip", "fall10", "fall50", "fall90", "lockout"]
STOP = re.compile(r"^tran \S+ (\S+) 0 (\S+)$", re.MULTILINE)
CLAMP = re.compile(r"^x\S* .* railclamp$", re.MULTILINE)


# ============================================================================
# Decks
# ============================================================================

def test_pulse_points_rise_in_time():
    points = second_pulse.tlp_points("1e-05").split()
    times = [float(eval(text.strip("{}").replace("+", " + "))) for text in points[0::2]]
    assert times == sorted(times)
    assert len(set(times)) == len(times)
    assert times[-1] - times[0] == pytest.approx(120e-9)


def test_each_edge_starts_and_ends_softly():
    levels = second_pulse.tlp_points("1.8e-05").split()[1::2]
    assert levels == ["{vdd}", "{vdd+0.01}", "{vdd+52.49}", "{vdd+52.5}",
                      "{vdd+52.5}", "{vdd+52.49}", "{vdd+0.01}", "{vdd}"]


@pytest.mark.parametrize("mode, mode_node", [("std", "mode"), ("fast", "vdd")])
def test_mode_pin_open_or_on_vdd(mode, mode_node):
    case = second_pulse.case_body(mode, "trip", 19 * US, 25 * US)
    for text in (second_pulse.first_body(mode), case):
        assert f"xclamp vdd 0 {mode_node} railclamp" in text
        assert len(CLAMP.findall(text)) == 1


def test_first_pass_has_one_pulse_and_the_case_two():
    first = second_pulse.first_body("std")
    case = second_pulse.case_body("std", "fall50", 18.75 * US, 25 * US)
    assert first.count("{vdd+52.5}") == 2
    assert case.count("{vdd+52.5}") == 4
    assert "{1.875e-05+1e-08} {vdd+52.5}" in case
    assert "{1.875e-05+1.2e-07} {vdd})" in case


def test_runs_end_where_told():
    first = second_pulse.first_body("fast")
    case = second_pulse.case_body("fast", "fall90", 18.9 * US, 25.3 * US)
    assert float(STOP.search(first).group(1)) == pytest.approx(22 * US)
    assert float(STOP.search(case).group(1)) == pytest.approx(25.3 * US)
    for text in (first, case):
        assert float(STOP.search(text).group(2)) == second_pulse.MAX_STEP


def test_case_writes_its_own_table():
    text = second_pulse.case_body("std", "fall10", 18.6 * US, 25 * US)
    assert "wrdata fall10.txt vdd xclamp.gate" in text


def test_fallback_option_comes_first():
    text = second_pulse.case_body("std", "trip", 19 * US, 25 * US, ".option maxord=1")
    assert text.splitlines()[0] == ".option maxord=1"
    assert ".option" not in second_pulse.first_body("std")


# ============================================================================
# Placements
# ============================================================================

RELEASE = {"trip": 20 * US, "fall": 20.4 * US, "lock": 20.2 * US}


def test_six_placements_from_trip_fall_and_lock():
    times = {case: second_pulse.placement(RELEASE, span, share, offset)
             for case, span, share, offset in second_pulse.CASES}
    assert list(times) == CASE_NAMES
    expected = {"before": 19.89, "trip": 20.0, "fall10": 20.04, "fall50": 20.2,
                "fall90": 20.36, "lockout": 20.1}
    for case, value in expected.items():
        assert times[case] == pytest.approx(value * US, abs=1e-13)


# ============================================================================
# Figures
# ============================================================================

def case(vdd, firings, trip=2.0, fall=0.4, lockout=0.1, place=0.0):
    return {"vdd_peak_v": vdd, "firings": firings, "trip": trip, "fall": fall,
            "lockout": lockout, "place": place}


def test_worst_case_of_a_mode():
    cases = {"before": case(1.85, 1, place=-0.11), "trip": case(1.9, 1, trip=2.5),
             "fall90": case(2.2, 2, place=0.36), "lockout": case(1.8, 1)}
    figures = second_pulse.gathered("std", cases)
    assert figures["sweep_vdd_peak_std_v"] == 2.2
    assert figures["sweep_firings_std"] == 2
    assert figures["sweep_trip_std_us"] == 2.5
    assert figures["sweep_place_std_before_us"] == -0.11
    assert figures["sweep_vdd_std_fall90_v"] == 2.2


def test_worst_case_does_not_depend_on_order():
    cases = {"trip": case(1.9, 1), "fall50": case(2.7, 3), "before": case(1.8, 2)}
    backwards = dict(reversed(list(cases.items())))
    assert second_pulse.gathered("fast", cases) == second_pulse.gathered("fast", backwards)


# ============================================================================
# Runs with made-up ngspice
# ============================================================================

# first pass: trip 2.5 us after the first pulse, fall 0.4 us and lockout
# 0.2 us after the trip
FIRST_PRINTOUT = ("trip_us = 2.500000000000e+00\nfall_us = 4.000000000000e-01\n"
                  "lockout_us = 2.000000000000e-01\n")
PEAKS = {"before": 1.85, "trip": 1.86, "fall10": 1.87, "fall50": 1.95, "fall90": 2.3,
         "lockout": 2.1}


def write_table(path, second_firing):
    """One clamp that fires at 16 us, and again at 19 us when told."""
    times = [0.0, 15.9, 16.0, 17.0, 18.0, 19.0, 20.0, 21.0]
    rows = ["time vdd xclamp.gate"]
    for time in times:
        firing = 16.0 <= time <= 17.0 or (second_firing and 19.0 <= time <= 20.0)
        rows.append(f"{time * US:.6e} 1.2 {'1.2' if firing else '0'}")
    path.write_text("\n".join(rows) + "\n")


class FakeRun:
    """command.run in place of ngspice, failing the runs named in failures
    with their messages, one at a time."""

    def __init__(self, failures=None, second_firing=()):
        self.failures = {name: list(messages) for name, messages in (failures or {}).items()}
        self.second_firing = second_firing
        self.runs = []

    def __call__(self, name, text, folder):
        self.runs.append((name, text))
        if self.failures.get(name):
            Path(folder).mkdir(parents=True, exist_ok=True)
            (Path(folder) / f"{name}.log").write_text(f"{STOPPED}\n")
            raise command.BenchError(self.failures[name].pop(0))
        if name == "first":
            return FIRST_PRINTOUT
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        write_table(folder / f"{name}.txt", name in self.second_firing)
        return f"vdd_peak_v          =  {PEAKS[name]} at= 1.9e-05\n"


@pytest.fixture
def setting(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"dir": tmp_path, "header": header, "netlist": netlist}


def test_one_first_pass_then_one_run_a_case(monkeypatch, setting):
    fake = FakeRun()
    monkeypatch.setattr(command, "run", fake)
    result = second_pulse.simulate("std", setting)
    assert [name for name, _ in fake.runs] == ["first"] + CASE_NAMES
    assert list(result) == CASE_NAMES
    assert all(len(CLAMP.findall(text)) == 1 for _, text in fake.runs)


def test_cases_placed_from_the_first_pass(monkeypatch, setting):
    fake = FakeRun()
    monkeypatch.setattr(command, "run", fake)
    result = second_pulse.simulate("fast", setting)
    places = {name: result[name]["place"] for name in CASE_NAMES}
    assert places == pytest.approx({"before": -0.11, "trip": 0.0, "fall10": 0.04,
                                     "fall50": 0.2, "fall90": 0.36, "lockout": 0.1}, abs=1e-9)
    texts = dict(fake.runs)
    assert "{1.886e-05+1e-08} {vdd+52.5}" in texts["fall90"]
    # 1.6 on-times of 2.5 us and 3 us past the second pulse
    assert float(STOP.search(texts["fall90"]).group(1)) == pytest.approx(25.86 * US)
    assert result["trip"]["trip"] == pytest.approx(2.5)
    assert result["trip"]["fall"] == pytest.approx(0.4)
    assert result["trip"]["lockout"] == pytest.approx(0.2)


def test_peaks_and_firings_of_each_case(monkeypatch, setting):
    monkeypatch.setattr(command, "run", FakeRun(second_firing=("fall50", "fall90")))
    result = second_pulse.simulate("std", setting)
    assert [result[name]["firings"] for name in CASE_NAMES] == [1, 1, 1, 2, 2, 1]
    assert {name: result[name]["vdd_peak_v"] for name in CASE_NAMES} == PEAKS
    figures = second_pulse.gathered("std", result)
    assert figures["sweep_vdd_peak_std_v"] == 2.3
    assert figures["sweep_firings_std"] == 2


STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 3e-05"


@pytest.mark.parametrize("name, message", [
    ("first", f"first: {STOPPED}, see first.log"),
    ("fall90", f"fall90: ngspice exited with 1 ({STOPPED}), see fall90.log"),
])
def test_time_step_stop_runs_that_deck_again_with_first_order(monkeypatch, capsys, setting,
                                                             name, message):
    fake = FakeRun(failures={name: [message]})
    monkeypatch.setattr(command, "run", fake)
    second_pulse.simulate("std", setting)
    note = capsys.readouterr().err
    assert "first-order gear" in note
    assert "Timestep too small" not in note
    assert (setting["dir"] / "std" / f"{name}.second_order.log").read_text() == f"{STOPPED}\n"
    names = [run for run, _ in fake.runs]
    assert len(names) == 8
    assert names.count(name) == 2
    again = [text for run, text in fake.runs if run == name]
    assert ".option maxord=1" not in again[0]
    assert ".option maxord=1" in again[1]
    assert sum(".option maxord=1" in text for _, text in fake.runs) == 1


def test_second_stop_fails(monkeypatch, setting):
    stop = f"trip: {STOPPED}"
    monkeypatch.setattr(command, "run", FakeRun(failures={"trip": [stop, stop]}))
    with pytest.raises(command.BenchError, match="Timestep too small"):
        second_pulse.simulate("std", setting)


def test_other_errors_are_not_run_again(monkeypatch, setting):
    fake = FakeRun(failures={"fall10": ["fall10: ngspice exited with 1"]})
    monkeypatch.setattr(command, "run", fake)
    with pytest.raises(command.BenchError, match="exited with 1"):
        second_pulse.simulate("std", setting)
    assert [name for name, _ in fake.runs].count("fall10") == 1


@pytest.mark.parametrize("broken, message", [
    (("fall_us = 4.000000000000e-01", "fall_us = nonsense"), "not a number"),
    (("lockout_us = 2.000000000000e-01\n", ""), "missing lockout_us"),
])
def test_garbled_or_short_first_pass_fails(monkeypatch, setting, broken, message):
    fake = FakeRun()

    def run(name, text, folder):
        if name == "first":
            return FIRST_PRINTOUT.replace(*broken)
        return fake(name, text, folder)

    monkeypatch.setattr(command, "run", run)
    with pytest.raises(command.BenchError, match=message):
        second_pulse.simulate("std", setting)


def test_case_without_its_table_fails(monkeypatch, setting):
    fake = FakeRun()

    def run(name, text, folder):
        stdout = fake(name, text, folder)
        if name == "fall50":
            (Path(folder) / "fall50.txt").unlink()
        return stdout

    monkeypatch.setattr(command, "run", run)
    with pytest.raises(command.BenchError, match="no such table"):
        second_pulse.simulate("std", setting)


# ============================================================================
# First pass
# ============================================================================

def test_first_pass_reads_the_trip_against_half_of_the_supply():
    # the reset pulse swings to the on-state supply, 0.72 V behind 24 ohm
    body = second_pulse.first_body("std")
    assert "let rst_over_half = v(xclamp.xrestorer.rst) - v(vdd)/2" in body
    assert re.search(r"meas tran trip when rst_over_half=0 rise=1 from=", body)


@pytest.mark.parametrize("name, value, event", [
    ("lockout_us", -13.1, "lockout"),
    ("fall_us", -0.5, "gate fall"),
    ("lockout_us", 0.0, "lockout"),
])
def test_first_pass_without_a_lockout_after_the_trip_raises(name, value, event):
    printed = {"trip_us": 3.18, "fall_us": 0.98, "lockout_us": 0.56}
    printed[name] = value
    with pytest.raises(command.BenchError, match=f"last {event} ends"):
        second_pulse.check_first(printed, "std")


def test_first_pass_with_fall_and_lockout_after_the_trip_passes():
    second_pulse.check_first({"trip_us": 3.18, "fall_us": 0.98, "lockout_us": 0.56}, "std")
