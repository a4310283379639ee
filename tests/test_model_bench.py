# ----------------------------------------------------------------------------
# test_model_bench.py  readings of the model bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import model_bench as bench                               # noqa: E402
from command import BenchError                           # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_unit_count_of_the_generated_array():
    assert bench.unit_count() == 16


def test_unit_count_of_an_empty_array_fails(tmp_path):
    path = tmp_path / "clamp_array.spice"
    path.write_text(".subckt clamp_array VDD VSS gate\n.ends clamp_array\n")
    with pytest.raises(BenchError):
        bench.unit_count(path)


def test_pulse_stress_is_that_of_pulse_1a():
    stress = bench.pulse_stress()
    assert stress["times_s"] == pytest.approx([0, 10e-9, 110e-9, 120e-9])
    assert stress["volts"] == pytest.approx([0, 52.5, 52.5, 0])
    assert stress["r_source_ohm"] == 50
    assert stress["end_s"] == pytest.approx(120e-9)


def test_pulse_stress_without_its_source_fails(tmp_path):
    path = tmp_path / "pulse.sp"
    path.write_text("* pulse\nrtlps tlps vdds 50\n.end\n")
    with pytest.raises(BenchError):
        bench.pulse_stress(path)


@pytest.mark.parametrize("text, value", [("10n", 10e-9), ("52.5", 52.5), ("0", 0.0),
                                         ("2.5p", 2.5e-12)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["10ns", "x", "1meg"])
def test_spice_number_rejects_what_it_cannot_read(text):
    with pytest.raises(BenchError):
        bench.spice_number(text)


def test_leakage_points_of_a_whole_run():
    points = bench.leakage_points((CASES / "model_leak.log").read_text())
    assert points["vdrv"][125.0] == pytest.approx(3.75061e-07)
    assert points["vstd"][27.0] == pytest.approx(1.20499e-08)


def test_leakage_points_with_a_source_missing_fail():
    text = (CASES / "model_leak.log").read_text()
    cut = "\n".join(line for line in text.splitlines() if " vres " not in line)
    with pytest.raises(BenchError):
        bench.leakage_points(cut)
