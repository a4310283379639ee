# ----------------------------------------------------------------------------
# test_model_bench.py  readings of the model bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import model_bench as bench                               # noqa: E402
import railclamp_model as model                          # noqa: E402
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


def test_leakage_points_with_a_temperature_missing_fail():
    text = (CASES / "model_leak.log").read_text()
    cut = "\n".join(line for line in text.splitlines() if line != "leak -40 vdet -8.0325E-12")
    with pytest.raises(BenchError, match="vdet"):
        bench.leakage_points(cut)


# ============================================================================
# Leakage terms and error
# ============================================================================

def case_points(name="model_leak.log"):
    return bench.leakage_points((CASES / name).read_text())


def test_leakage_terms_pass_through_every_block_point():
    points = case_points()
    terms = bench.leakage_terms(points, 16)
    assert terms["std"]["clamp_unit"]["count"] == 16
    assert terms["fast"]["mode_switch"]["count"] == 1
    for mode, sources in bench.MODE_SOURCES.items():
        for source in sources:
            block = terms[mode][bench.LEAK_BLOCKS[source]]
            for temp in bench.FIT_TEMPS:
                assert model.block_leakage(temp, block) == pytest.approx(points[source][temp],
                                                                         rel=1e-9)


def test_driver_floor_dominates_at_minus_40():
    block = bench.leakage_terms(case_points(), 16)["std"]["driver"]
    floor = model.gate_floor(-40.0, block["i_gate_a"], block["gate_alpha"])
    assert floor / model.block_leakage(-40.0, block) > 0.95


def test_leakage_terms_of_a_block_that_does_not_fit_fail():
    points = case_points()
    points["vres"][27.0] = -points["vres"][27.0]
    with pytest.raises(BenchError, match=r"restorer \(vres\) does not fit"):
        bench.leakage_terms(points, 16)


def test_leakage_error_of_a_known_case():
    # one block, the clamp 10 % above it in standard mode at 27 C, 5 % below in fast mode
    block = {"count": 2, "i_ref_a": 1e-9, "theta": 20.0, "i_gate_a": 2e-9,
             "gate_alpha": model.GATE_ALPHA}
    params = {"leakage": {"std": {"driver": block}, "fast": {"driver": block}}}
    drawn = {temp: float(model.leakage(temp, params["leakage"]["std"]))
             for temp in bench.FIT_TEMPS}
    points = {"vstd": dict(drawn), "vfast": {temp: 0.95 * value for temp, value in drawn.items()}}
    points["vstd"][27.0] = 1.1 * drawn[27.0]
    assert drawn[27.0] == pytest.approx(6e-9, rel=1e-9)
    assert bench.leakage_error(params, points) == pytest.approx(100 * 0.1 / 1.1, rel=1e-9)
    points["vstd"][125.0] = drawn[125.0] / 1.25
    assert bench.leakage_error(params, points) == pytest.approx(25.0, rel=1e-9)


def test_leakage_error_of_the_case_run_is_small():
    points = case_points()
    params = {"leakage": bench.leakage_terms(points, 16)}
    assert 0 < bench.leakage_error(params, points) < 1.0


def test_leakage_notes_name_only_blocks_off_their_points():
    points = case_points()
    assert bench.leakage_notes(bench.leakage_terms(points, 16), points) == []

    cold = case_points("model_leak_ss_cold.log")
    notes = bench.leakage_notes(bench.leakage_terms(cold, 16), cold)
    unit = ("clamp_unit (vunit) reads 7.19e-15 A at -40 C, under the deck's resolution, "
            "and has its subthreshold term alone")
    assert notes == [f"model_leak: std {unit}",
                     "model_leak: std detector (vdet) fitted to 0.591 times its current at -40 C",
                     "model_leak: std detector (vdet) fitted to 1.2 times its current at 27 C",
                     f"model_leak: fast {unit}",
                     "model_leak: fast detector (vdet) fitted to 0.591 times its current at -40 C",
                     "model_leak: fast detector (vdet) fitted to 1.2 times its current at 27 C"]


def test_leakage_error_at_ss_cold_carries_the_detector_shortfall():
    # fast mode at -40 C: the blocks as simulated, the detector at 0.591 times its own
    points = case_points("model_leak_ss_cold.log")
    params = {"leakage": bench.leakage_terms(points, 16)}
    blocks = (16 * points["vunit"][-40.0] + points["vdrv"][-40.0] + 0.591 * points["vdet"][-40.0]
              + points["vres"][-40.0] + points["vmdf"][-40.0])
    expected = 100 * abs(blocks - points["vfast"][-40.0]) / points["vfast"][-40.0]
    assert bench.leakage_error(params, points) == pytest.approx(expected, rel=0.01)


def test_leakage_error_with_a_negative_clamp_current_fails():
    points = case_points()
    params = {"leakage": bench.leakage_terms(points, 16)}
    points["vfast"][125.0] = -points["vfast"][125.0]
    with pytest.raises(BenchError, match="vfast"):
        bench.leakage_error(params, points)
