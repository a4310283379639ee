# ----------------------------------------------------------------------------
# test_ramp_search.py  bisection, deck and readings of ramp_search
# ----------------------------------------------------------------------------
# No test runs ngspice. The runs are replaced by stored ngspice output or by a
# made-up threshold on the ramp time.

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("ramp_search", ROOT / "bench" / "ramp_search.py")
ramp_search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ramp_search)
command = ramp_search.command

US = 1e-6
SLOW = 200 * US
FAST = 0.2 * US
STEPS = 10
LAST_BRACKET = (SLOW / FAST) ** (1 / 2 ** STEPS)


class Counted:
    """passes(ramp) with a threshold: ramps at or above it pass."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.ramps = []

    def __call__(self, ramp):
        self.ramps.append(ramp)
        return ramp >= self.threshold


# ============================================================================
# Bisection
# ============================================================================

@pytest.mark.parametrize("threshold", [0.37 * US, 2.3 * US, 17.0 * US, 150.0 * US])
def test_result_within_one_step_of_threshold(threshold):
    found = ramp_search.search(Counted(threshold), SLOW, FAST, STEPS)
    assert found.outcome == "searched"
    assert found.failing < threshold <= found.passing
    assert found.passing / found.failing == pytest.approx(LAST_BRACKET, rel=1e-9)


def test_bisection_is_on_the_logarithm():
    passes = Counted(2.3 * US)
    ramp_search.search(passes, SLOW, FAST, STEPS)
    assert passes.ramps[2] == pytest.approx(math.sqrt(SLOW * FAST))


def test_step_count():
    passes = Counted(2.3 * US)
    found = ramp_search.search(passes, SLOW, FAST, STEPS)
    assert found.made == STEPS
    assert len(passes.ramps) == 2 + STEPS
    assert passes.ramps[:2] == [SLOW, FAST]


def test_slow_bound_failing_gives_slow_bound():
    passes = Counted(SLOW * 2)
    found = ramp_search.search(passes, SLOW, FAST, STEPS)
    assert found.outcome == "slow bound fails"
    assert found.passing == SLOW
    assert found.made == 0
    assert len(passes.ramps) == 2


def test_fast_bound_passing_gives_fast_bound():
    passes = Counted(FAST / 2)
    found = ramp_search.search(passes, SLOW, FAST, STEPS)
    assert found.outcome == "fast bound passes"
    assert found.passing == FAST
    assert found.made == 0


@pytest.mark.parametrize("slow, fast, steps", [(FAST, SLOW, STEPS), (SLOW, 0.0, STEPS),
                                               (SLOW, FAST, 0)])
def test_bad_search_settings(slow, fast, steps):
    with pytest.raises(ValueError):
        ramp_search.Search(slow, fast, steps)


def test_no_ramp_after_the_end():
    found = ramp_search.search(Counted(2.3 * US), SLOW, FAST, 2)
    with pytest.raises(RuntimeError):
        found.next_ramp()


# ============================================================================
# Deck
# ============================================================================

def test_deck_saves_vdd_and_gate():
    text = ramp_search.body("std", 2.5 * US, "std_01")
    assert "save vsup#branch vdd xstd.gate" in text
    assert "wrdata std_01.txt v(vdd) v(xstd.gate)" in text
    assert "set num_threads=1" in text
    assert "pwl(0 0 2.5e-06 1.32 1.25e-05 1.32)" in text
    assert "xstd    vdd 0 modes railclamp" in text


def test_fast_mode_ties_mode_to_vdd():
    text = ramp_search.body("fast", 0.1 * US, "fast_01")
    assert "xfast   vdd 0 vdd railclamp" in text


@pytest.mark.parametrize("ramp", [0.01 * US, 0.2 * US, 3 * US, 200 * US])
def test_print_step_follows_the_ramp(ramp):
    stop, step, limit = ramp_search.timing(ramp, 10 * US)
    assert stop == pytest.approx(ramp + 10 * US)
    assert step <= ramp / ramp_search.POINTS_PER_RAMP * (1 + 1e-12)
    assert step <= stop / ramp_search.POINTS_PER_RUN * (1 + 1e-12)
    assert limit >= step


@pytest.mark.parametrize("ramp, hold, limit", [(0.157 * US, 3 * US, 7.85e-9),
                                               (0.01 * US, 3 * US, 3.01e-9),
                                               (3.9 * US, 10 * US, 195e-9),
                                               (0.2 * US, 10 * US, 10.2e-9)])
def test_step_limit_of_ramp_and_hold(ramp, hold, limit):
    assert ramp_search.timing(ramp, hold)[2] == pytest.approx(limit, rel=1e-9)


def test_deck_carries_the_step_limit():
    text = ramp_search.body("fast", 0.157 * US, "fast_01")
    assert "tran 3.14e-09 3.157e-06 0 7.85e-09" in text


# ============================================================================
# Output of a run
# ============================================================================

@pytest.fixture
def stored_run(monkeypatch, tmp_path):
    """simulate() on a stored ngspice output and table in place of a run.

    The array current is made up as 1 mA for each volt of gate above 0.5 V,
    so the table's peak gate of 1.1 V gives 600 mA.
    """
    def use(case):
        monkeypatch.setattr(command, "run",
                            lambda name, text, folder: (CASES / case).read_text())
        (tmp_path / "std_01.txt").write_text(
            " time v(vdd) v(xstd.gate)\n 0 0 0\n 1e-6 1.0 1.1\n 2e-6 1.32 0.2\n")
        setting = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
                   "dir": tmp_path}

        def array(vdd, gate):
            return [max(value - 0.5, 0.0) * 1e-3 for value in gate]
        return ramp_search.simulate("std", 2.66704 * US, "01", array, setting)
    return use


def test_run_output_read(stored_run):
    figures = stored_run("ramp_run_complete.log")
    assert figures == {"iarray_peak_ma": pytest.approx(0.6),
                       "isup_peak_ma": pytest.approx(3.500814e-02)}


def test_run_output_missing_value_fails(stored_run):
    with pytest.raises(command.BenchError, match="missing isup_peak_ma"):
        stored_run("ramp_run_missing.log")


# ============================================================================
# Whole command
# ============================================================================

@pytest.fixture
def fake_corner(monkeypatch, tmp_path):
    setting = {"corner": "tt", "dir": tmp_path, "header": tmp_path / "header.spice",
               "netlist": tmp_path / "cells.spice"}
    monkeypatch.setattr(command, "corner", lambda: setting)
    monkeypatch.setattr(ramp_search, "channel_current", lambda setting: None)
    return setting


def test_figures_on_stdout_only(monkeypatch, capsys, fake_corner):
    thresholds = {"std": 2.3 * US, "fast": 0.082 * US}

    def simulate(mode, ramp, label, array, setting):
        peak = 0.5 if ramp >= thresholds[mode] else 210.0
        return {"iarray_peak_ma": peak, "isup_peak_ma": peak}

    monkeypatch.setattr(ramp_search, "simulate", simulate)
    assert command.main(ramp_search.ramp_search) == 0
    out, err = capsys.readouterr()

    figures = dict(line.split(" = ") for line in out.splitlines())
    assert sorted(figures) == sorted(["ramp_std_min_us", "ramp_fast_min_us", "ramp_std_peak_ma",
                                      "ramp_fast_peak_ma", "ramp_search_steps"])
    assert 2.3 <= float(figures["ramp_std_min_us"]) <= 2.3 * LAST_BRACKET
    assert float(figures["ramp_std_peak_ma"]) == 0.5
    assert float(figures["ramp_search_steps"]) == STEPS
    assert "pass" in err and "fail" in err


def test_slow_bound_failure_printed_as_figure(monkeypatch, capsys, fake_corner):
    def simulate(mode, ramp, label, array, setting):
        return {"iarray_peak_ma": 210.0, "isup_peak_ma": 211.0}

    monkeypatch.setattr(ramp_search, "simulate", simulate)
    assert command.main(ramp_search.ramp_search) == 0
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["ramp_std_min_us"]) == pytest.approx(200)
    assert float(figures["ramp_fast_min_us"]) == pytest.approx(20)
    assert "slow bound fails" in err


def test_failed_simulation_exits_non_zero(monkeypatch, capsys, fake_corner):
    def simulate(mode, ramp, label, array, setting):
        raise command.BenchError(f"{mode}_{label}: timestep too small")

    monkeypatch.setattr(ramp_search, "simulate", simulate)
    assert command.main(ramp_search.ramp_search) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "timestep too small" in err
