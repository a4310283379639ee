# ----------------------------------------------------------------------------
# test_firing.py  on-time, refires and on-state VDD of bench/firing.py
# ----------------------------------------------------------------------------
# The tables below have piecewise-linear gates, so every crossing of
# gate = VDD/2 falls at a known time. Times are whole microseconds, written
# in seconds as ngspice writes them.

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("firing", ROOT / "bench" / "firing.py")
firing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(firing)

US = 1e-6
PRINTED = 1e-5  # main prints 6 significant digits

# tests/cases/firing_two_clamps.txt, t = 0..10 us:
#   clamp a  rises at 1.25 us, falls at 4.75 us, VDD while on 2, 1.6, 2
#            (an off-state sample of 0.5 V at t = 0 must not count)
#   clamp b  rises at 5.50 us, falls at 7.50 us, VDD while on 1.6, 1.2
#            (an off-state sample of 0.9 V at t = 9 us must not count)
TWO_CLAMPS = "firing_two_clamps.txt"
CLAMP_A = "a:vdda:xa.gate"
CLAMP_B = "b:vddb:xb.gate"


def write_table(path, names, rows):
    """A wrdata-like table: header of names, then one row per sample."""
    lines = [" " + "".join(f"{name:<18s}" for name in names)]
    for row in rows:
        lines.append("".join(f" {value:.10e} " if isinstance(value, float)
                             else f" {value} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def single_clamp_rows(gate, vdd=None):
    """Rows (t, vdd, gate) at t = 0, 1, 2 ... us; VDD 2 V unless given."""
    vdd = vdd or [2.0] * len(gate)
    return [(float(k * US), float(v), float(g)) for k, (v, g) in enumerate(zip(vdd, gate))]


def parse_output(text):
    result = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a 'name = value' line: {line!r}"
        assert name not in result
        result[name] = float(value)
    return result


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    """Write a table into tmp_path (= $SIGNOFF_DIR) and run main on it."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(names, rows, *args):
        write_table(tmp_path / "table.txt", names, rows)
        code = firing.main(["table.txt", *args])
        out, err = capsys.readouterr()
        return code, (parse_output(out) if code == 0 else out), err

    return run


# ============================================================================
# One firing
# ============================================================================

# gate 0 -> 4 V between 1 and 2 us: gate - VDD/2 goes -1 -> +3, crossing 1.25 us;
# gate 4 -> 0 V between 4 and 5 us: +3 -> -1, crossing 4.75 us.
ONE_FIRING = [0, 0, 4, 4, 4, 0, 0]


def test_firings_interpolates_both_edges():
    rows = single_clamp_rows(ONE_FIRING)
    time, vdd, gate = (list(column) for column in zip(*rows))
    intervals = firing.firings(time, vdd, gate)
    assert len(intervals) == 1
    assert intervals[0][0] == pytest.approx(1.25 * US, rel=1e-9)
    assert intervals[0][1] == pytest.approx(4.75 * US, rel=1e-9)


def test_one_firing_gives_exact_ontime_and_no_refire(run):
    code, result, err = run(["time", "vdd", "gate"], single_clamp_rows(ONE_FIRING),
                            "--clamp", "x:vdd:gate")
    assert code == 0
    assert result["ontime_x_us"] == pytest.approx(4.75, rel=PRINTED)
    assert result["refires_x"] == 0
    assert result["vdd_on_min_v"] == pytest.approx(2.0, rel=PRINTED)
    assert "lower bound" not in err


def test_ontime_counts_from_start(run):
    code, result, _ = run(["time", "vdd", "gate"], single_clamp_rows(ONE_FIRING),
                          "--clamp", "x:vdd:gate", "--start", "1e-6")
    assert code == 0
    assert result["ontime_x_us"] == pytest.approx(3.75, rel=PRINTED)


def test_empty_label_drops_the_suffix(run):
    code, result, _ = run(["time", "vdd", "gate"], single_clamp_rows(ONE_FIRING),
                          "--clamp", ":vdd:gate")
    assert code == 0
    assert set(result) == {"ontime_us", "refires", "vdd_on_min_v"}
    assert result["ontime_us"] == pytest.approx(4.75, rel=PRINTED)
    assert result["refires"] == 0


def test_threshold_is_half_of_the_clamps_own_vdd(run):
    # gate 0 -> 3 V against VDD 4 V: -2 -> +1, crossing at 2/3 of the step;
    # a threshold of VDD (not VDD/2) would never fire, a fixed 1 V would
    # cross at 1/3.
    rows = single_clamp_rows([0, 0, 3, 3, 0], vdd=[4, 4, 4, 4, 4])
    code, result, _ = run(["time", "vdd", "gate"], rows, "--clamp", "x:vdd:gate")
    assert code == 0
    time, vdd, gate = (list(column) for column in zip(*rows))
    (start, end), = firing.firings(time, vdd, gate)
    assert start == pytest.approx((1 + 2 / 3) * US, rel=1e-9)
    assert end == pytest.approx((3 + 1 / 3) * US, rel=1e-9)
    assert result["ontime_x_us"] == pytest.approx(3 + 1 / 3, rel=PRINTED)


# ============================================================================
# Refires
# ============================================================================

# ============================================================================
# Floor
# ============================================================================

# Power-up at 0.15 V leaves the gate at 0.1 V, above half of VDD; then a real
# firing at 2 V from 4 to 6 us.
LOW_SUPPLY_VDD = [0.15, 0.15, 0.15, 2.0, 2.0, 2.0, 2.0, 2.0]
LOW_SUPPLY_GATE = [0.0, 0.1, 0.0, 0.0, 2.0, 2.0, 0.0, 0.0]


def test_low_supply_counts_as_firing_without_floor(run):
    code, result, _ = run(["time", "vdd", "gate"],
                          single_clamp_rows(LOW_SUPPLY_GATE, LOW_SUPPLY_VDD),
                          "--clamp", "x:vdd:gate")
    assert code == 0
    assert result["refires_x"] == 1


def test_floor_drops_the_low_supply_firing(run):
    code, result, _ = run(["time", "vdd", "gate"],
                          single_clamp_rows(LOW_SUPPLY_GATE, LOW_SUPPLY_VDD),
                          "--clamp", "x:vdd:gate", "--floor", "0.3")
    assert code == 0
    assert result["refires_x"] == 0
    # gate - max(1, 0.3) crosses at 3.5 us and 5.5 us
    assert result["ontime_x_us"] == pytest.approx(5.5, rel=PRINTED)


def test_floor_above_half_vdd_sets_the_crossing(run):
    # VDD 2 V, floor 1.5 V: gate 0 -> 4 V crosses 1.5 V at 1.375 us, falls at 4.625 us
    code, result, _ = run(["time", "vdd", "gate"], single_clamp_rows(ONE_FIRING),
                          "--clamp", "x:vdd:gate", "--floor", "1.5", "--start", "1e-6")
    assert code == 0
    assert result["ontime_x_us"] == pytest.approx(3.625, rel=PRINTED)


def test_two_firings_give_one_refire_and_ontime_to_the_last_fall(run):
    # first firing 1.25 .. 2.75 us, second 4.25 .. 6.75 us
    gate = [0, 0, 4, 0, 0, 4, 4, 0, 0]
    code, result, _ = run(["time", "vdd", "gate"], single_clamp_rows(gate),
                          "--clamp", "x:vdd:gate")
    assert code == 0
    assert result["refires_x"] == 1
    assert result["ontime_x_us"] == pytest.approx(6.75, rel=PRINTED)


def test_gate_that_never_rises(run):
    # the gate rises, but never above VDD/2 = 1 V
    gate = [0, 0.5, 0.9, 0.5, 0]
    code, result, err = run(["time", "vdd", "gate"], single_clamp_rows(gate),
                            "--clamp", "x:vdd:gate")
    assert code == 0
    assert result["ontime_x_us"] == 0
    assert result["refires_x"] == 0
    assert "vdd_on_min_v" not in result
    assert "lower bound" not in err


def test_clamp_still_on_at_the_end_gives_a_lower_bound(run):
    # rises at 1.25 us and never falls; the run ends at 5 us
    gate = [0, 0, 4, 4, 4, 4]
    code, result, err = run(["time", "vdd", "gate"], single_clamp_rows(gate),
                            "--clamp", "x:vdd:gate", "--start", "1e-6")
    assert code == 0
    assert result["ontime_x_us"] == pytest.approx(4.0, rel=PRINTED)
    assert result["refires_x"] == 0
    assert "x still on at the end" in err
    assert "lower bound" in err


# ============================================================================
# Two clamps and the on-state VDD
# ============================================================================

@pytest.mark.parametrize("clamps", [(CLAMP_A, CLAMP_B), (CLAMP_B, CLAMP_A)])
def test_two_clamps_each_get_their_own_figures(clamps, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    argv = [TWO_CLAMPS]
    for clamp in clamps:
        argv += ["--clamp", clamp]
    assert firing.main(argv) == 0
    out, err = capsys.readouterr()
    result = parse_output(out)
    assert set(result) == {"ontime_a_us", "refires_a", "ontime_b_us", "refires_b",
                           "vdd_on_min_v"}
    assert result["ontime_a_us"] == pytest.approx(4.75, rel=PRINTED)
    assert result["ontime_b_us"] == pytest.approx(7.5, rel=PRINTED)
    assert result["refires_a"] == 0
    assert result["refires_b"] == 0
    # a alone: 1.6 V, b alone: 1.2 V; the worst of the two is 1.2 V
    assert result["vdd_on_min_v"] == pytest.approx(1.2, rel=PRINTED)
    assert err == ""


@pytest.mark.parametrize("clamp, lowest", [(CLAMP_A, 1.6), (CLAMP_B, 1.2)])
def test_vdd_on_min_ignores_off_samples(clamp, lowest, monkeypatch, capsys):
    # each clamp's VDD is lower while it is off (0.5 V, 0.9 V) than while on
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert firing.main([TWO_CLAMPS, "--clamp", clamp]) == 0
    result = parse_output(capsys.readouterr().out)
    assert result["vdd_on_min_v"] == pytest.approx(lowest, rel=PRINTED)


@pytest.mark.parametrize("settle, lowest", [
    (None, 1.6),     # samples at 2, 3, 4 us: 2, 1.6, 2 V
    ("2.9e-6", 1.6), # the 1.6 V sample at 3 us is after the settle time
    ("3.1e-6", 2.0), # it is before the settle time: only 4 us is left
])
def test_settle_excludes_earlier_vdd_samples(settle, lowest, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    argv = [TWO_CLAMPS, "--clamp", CLAMP_A]
    if settle:
        argv += ["--settle", settle]
    assert firing.main(argv) == 0
    result = parse_output(capsys.readouterr().out)
    assert result["vdd_on_min_v"] == pytest.approx(lowest, rel=PRINTED)
    # settle does not move the on-time
    assert result["ontime_a_us"] == pytest.approx(4.75, rel=PRINTED)


def test_settle_after_every_firing_leaves_no_vdd_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert firing.main([TWO_CLAMPS, "--clamp", CLAMP_A, "--settle", "5e-6"]) == 0
    result = parse_output(capsys.readouterr().out)
    assert "vdd_on_min_v" not in result


# ============================================================================
# Bad input
# ============================================================================

GOOD = single_clamp_rows(ONE_FIRING)


def failing(run, names, rows, *args):
    code, out, err = run(names, rows, *(args or ("--clamp", "x:vdd:gate")))
    assert code != 0
    assert out == ""
    assert err.startswith("firing.py: ")
    return err


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert firing.main(["absent.txt", "--clamp", "x:vdd:gate"]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert "absent.txt" in err


def test_signoff_dir_is_where_the_table_is_read(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "table.txt", ["time", "vdd", "gate"], GOOD)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere"))
    assert firing.main(["table.txt", "--clamp", "x:vdd:gate"]) != 0
    monkeypatch.delenv("SIGNOFF_DIR")
    capsys.readouterr()
    assert firing.main(["table.txt", "--clamp", "x:vdd:gate"]) == 0
    assert parse_output(capsys.readouterr().out)["ontime_x_us"] == pytest.approx(4.75)


def test_garbled_number_fails(run):
    rows = list(GOOD)
    rows[3] = (rows[3][0], "2.0e+0x", rows[3][2])
    assert "2.0e+0x" in failing(run, ["time", "vdd", "gate"], rows)


def test_row_with_too_few_fields_fails(run):
    rows = list(GOOD)
    rows[3] = rows[3][:2]
    failing(run, ["time", "vdd", "gate"], rows)


def test_missing_column_fails(run):
    err = failing(run, ["time", "vdd", "gate"], GOOD, "--clamp", "x:vdd:xdut.gate")
    assert "xdut.gate" in err


@pytest.mark.parametrize("later", [3 * US, 2.5 * US])  # repeated, then decreasing
def test_non_increasing_time_fails(run, later):
    rows = list(GOOD)
    rows[4] = (later,) + rows[4][1:]
    failing(run, ["time", "vdd", "gate"], rows)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1e999"])
def test_non_finite_value_fails(run, value):
    rows = list(GOOD)
    rows[3] = (rows[3][0], rows[3][1], value)
    failing(run, ["time", "vdd", "gate"], rows)


# ============================================================================
# End to end
# ============================================================================

def test_command_prints_name_value_lines():
    completed = subprocess.run(
        [sys.executable, "bench/firing.py", TWO_CLAMPS,
         "--clamp", CLAMP_A, "--clamp", CLAMP_B, "--settle", "10e-9"],
        cwd=ROOT, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(CASES)},
        capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "ontime_a_us", "refires_a", "ontime_b_us", "refires_b", "vdd_on_min_v"]
    assert lines == [
        "ontime_a_us = 4.75",
        "refires_a = 0",
        "ontime_b_us = 7.5",
        "refires_b = 0",
        "vdd_on_min_v = 1.2",
    ]
