# ----------------------------------------------------------------------------
# test_second_pulse.py  decks, figures and reruns of second_pulse
# ----------------------------------------------------------------------------
# No test runs ngspice. The runs are replaced by made-up printouts and tables.

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("second_pulse", ROOT / "bench" / "second_pulse.py")
second_pulse = importlib.util.module_from_spec(spec)
spec.loader.exec_module(second_pulse)
command = second_pulse.command

US = 1e-6


# ============================================================================
# Decks
# ============================================================================

def test_six_cases_make_two_decks_of_three():
    groups = second_pulse.decks()
    assert [len(group) for group in groups] == [3, 3]
    assert [case for group in groups for case, _ in group] == \
        ["before", "trip", "fall10", "fall50", "fall90", "lockout"]


def test_a_seventh_case_gets_a_deck_of_its_own():
    cases = second_pulse.CASES + (("late", "trip + 1u"),)
    assert [len(group) for group in second_pulse.decks(cases)] == [3, 3, 1]


def test_pulse_points_rise_in_time():
    points = second_pulse.tlp_points("1e-05").split()
    times = [float(eval(text.strip("{}").replace("+", " + "))) for text in points[0::2]]
    assert times == sorted(times)
    assert len(set(times)) == len(times)
    assert times[-1] - times[0] == pytest.approx(120e-9)


def test_each_edge_starts_and_ends_softly():
    levels = second_pulse.tlp_points("t2_1").split()[1::2]
    assert levels == ["{vdd}", "{vdd+0.01}", "{vdd+52.49}", "{vdd+52.5}",
                      "{vdd+52.5}", "{vdd+52.49}", "{vdd+0.01}", "{vdd}"]


@pytest.mark.parametrize("mode, mode_node", [("std", "mode2"), ("fast", "vdd2")])
def test_mode_pin_open_or_on_vdd(mode, mode_node):
    text = second_pulse.body(second_pulse.CASES[:3], mode)
    assert f"x2     vdd2 0 {mode_node} railclamp" in text


def test_every_clamp_gets_its_own_second_pulse():
    text = second_pulse.body(second_pulse.CASES[3:], "fast")
    assert text.count(" railclamp") == 3
    for index in (1, 2, 3):
        assert f"alterparam t2_{index} = $&t2_{index}" in text
    assert ".param t2_1=1m t2_2=1m t2_3=1m" in text


def test_fallback_option_comes_first():
    text = second_pulse.body(second_pulse.CASES[:3], "std", ".option maxord=1")
    assert text.splitlines()[0] == ".option maxord=1"
    assert ".option" not in second_pulse.body(second_pulse.CASES[:3], "std")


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

def printout(count):
    lines = []
    for index in range(1, count + 1):
        lines += [f"trip_{index}_us = 2.0", f"fall_{index}_us = 0.4",
                  f"lockout_{index}_us = 0.1", f"place_{index}_us = {0.1 * index}",
                  f"vdd_peak_{index}_v        =  {1.8 + 0.1 * index} at= 3.1e-05"]
    return "\n".join(lines) + "\n"


def write_table(folder, second_firing):
    """Three clamps that fire at 16 us; the listed ones fire again at 19 us."""
    times = [0.0, 15.9, 16.0, 17.0, 18.0, 19.0, 20.0, 21.0]
    names = ["time"] + [name for index in (1, 2, 3) for name in (f"vdd{index}", f"x{index}.gate")]
    rows = [" ".join(names)]
    for time in times:
        row = [f"{time * US:.6e}"]
        for index in (1, 2, 3):
            firing = 16.0 <= time <= 17.0 or (index in second_firing and 19.0 <= time <= 20.0)
            row += ["1.2", "1.2" if firing else "0"]
        rows.append(" ".join(row))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "second_pulse.txt").write_text("\n".join(rows) + "\n")


class FakeRun:
    """command.run in place of ngspice, failing the first calls as told."""

    def __init__(self, failures=(), second_firing=()):
        self.failures = list(failures)
        self.second_firing = second_firing
        self.decks = []

    def __call__(self, name, text, folder):
        self.decks.append(text)
        if self.failures:
            raise command.BenchError(self.failures.pop(0))
        write_table(Path(folder), self.second_firing)
        return printout(3)


@pytest.fixture
def setting(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"dir": tmp_path, "header": header, "netlist": netlist}


def test_firings_counted_per_clamp(monkeypatch, setting):
    fake = FakeRun(second_firing=(2,))
    monkeypatch.setattr(command, "run", fake)
    result = second_pulse.simulate("std", second_pulse.CASES[:3], 1, setting)
    assert [result[name]["firings"] for name in ("before", "trip", "fall10")] == [1, 2, 1]
    assert result["fall10"]["vdd_peak_v"] == pytest.approx(2.1)
    assert result["trip"]["place"] == pytest.approx(0.2)


def test_time_step_stop_runs_again_with_first_order(monkeypatch, setting):
    fake = FakeRun(failures=["std_1: doAnalyses: TRAN:  Timestep too small; time = 3e-05"])
    monkeypatch.setattr(command, "run", fake)
    second_pulse.simulate("std", second_pulse.CASES[:3], 1, setting)
    assert len(fake.decks) == 2
    assert ".option maxord=1" not in fake.decks[0]
    assert ".option maxord=1" in fake.decks[1]


def test_second_stop_fails(monkeypatch, setting):
    stop = "std_1: doAnalyses: TRAN:  Timestep too small; time = 3e-05"
    monkeypatch.setattr(command, "run", FakeRun(failures=[stop, stop]))
    with pytest.raises(command.BenchError, match="Timestep too small"):
        second_pulse.simulate("std", second_pulse.CASES[:3], 1, setting)


def test_other_errors_are_not_run_again(monkeypatch, setting):
    fake = FakeRun(failures=["std_1: ngspice exited with 1"])
    monkeypatch.setattr(command, "run", fake)
    with pytest.raises(command.BenchError, match="exited with 1"):
        second_pulse.simulate("std", second_pulse.CASES[:3], 1, setting)
    assert len(fake.decks) == 1


def test_missing_printout_fails(monkeypatch, setting):
    def garbled(name, text, folder):
        write_table(Path(folder), ())
        return printout(3).replace("fall_2_us = 0.4", "fall_2_us = nonsense")

    monkeypatch.setattr(command, "run", garbled)
    with pytest.raises(command.BenchError, match="not a number"):
        second_pulse.simulate("std", second_pulse.CASES[:3], 1, setting)
