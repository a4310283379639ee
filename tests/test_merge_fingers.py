# ----------------------------------------------------------------------------
# test_merge_fingers.py  finger merging of extracted netlists
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location(
    "merge_fingers", ROOT / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def fields(line):
    tokens = line.split()
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    plain = [token for token in tokens if "=" not in token]
    return plain, {key: merge_fingers.value(text) for key, text in parameters.items()
                   if key != "pre_layout"}


def devices(text):
    return [line for line in text.splitlines() if "sg13_" in line]

# ============================================================================
# Merging
# ============================================================================


TWO_FINGERS = """* cell, extracted
.subckt cell VDD VSS g
X0 VDD g VSS VSS sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.45u pre_layout=0
X1 VSS g VDD VSS sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=0.45u pre_layout=0
Cw0 VDD VSS 2.5e-13
.ends cell
"""


def test_fingers_join_with_areas_on_their_own_side():
    text, count, fingers = merge_fingers.merge_text(TWO_FINGERS)
    assert (count, fingers) == (1, 2)
    [line] = devices(text)
    plain, values = fields(line)
    assert plain[1:5] == ["VDD", "g", "VSS", "VSS"]
    assert values["w"] == pytest.approx(20e-6)
    assert values["ng"] == 2
    # the second finger has VSS as its drain, so its as and ps go to the drain side
    assert values["ad"] == pytest.approx(1e-12 + 7e-12)
    assert values["as"] == pytest.approx(3e-12 + 5e-12)
    assert values["pd"] == pytest.approx(2e-6 + 8e-6)
    assert values["ps"] == pytest.approx(4e-6 + 6e-6)
    assert "pre_layout=0" in line


def test_other_lines_are_kept_in_place():
    text, _, _ = merge_fingers.merge_text(TWO_FINGERS)
    lines = text.splitlines()
    assert "Cw0 VDD VSS 2.5e-13" in lines
    assert lines.index(".subckt cell VDD VSS g") < lines.index(devices(text)[0])
    assert lines[-1] == ".ends cell"


@pytest.mark.parametrize("change", [
    ("X1 VSS g VDD", "X1 VSS h VDD"),      # another gate
    ("l=0.45u pre_layout=0\nCw0", "l=0.5u pre_layout=0\nCw0"),   # another length
    ("ps=8u w=10u", "ps=8u w=5u"),          # another finger width
    ("X1 VSS g VDD VSS", "X1 VSS g out VSS"),   # another net pair
])
def test_different_devices_stay_apart(change):
    text, count, fingers = merge_fingers.merge_text(TWO_FINGERS.replace(*change))
    assert (count, fingers) == (2, 2)
    assert len(devices(text)) == 2


def test_multi_finger_instances_add_their_fingers():
    text, _, _ = merge_fingers.merge_text(TWO_FINGERS.replace(
        "w=10u l=0.45u pre_layout=0\nX1", "w=20u l=0.45u ng=2 pre_layout=0\nX1"))
    _, values = fields(devices(text)[0])
    assert values["ng"] == 3
    assert values["w"] == pytest.approx(30e-6)


@pytest.mark.parametrize("text, suffix", [("2.5", 1.0), ("3u", 1e-6), ("4p", 1e-12),
                                          ("1meg", 1e6), ("7e-3", 1.0), ("2k", 1e3)])
def test_values_read_their_suffix(text, suffix):
    expected = float(text[:-3] if text.endswith("meg") else text.rstrip("upk")) * suffix
    assert merge_fingers.value(text) == pytest.approx(expected)

# ============================================================================
# Bad input
# ============================================================================


@pytest.mark.parametrize("text", [
    TWO_FINGERS.replace(".subckt cell VDD VSS g\n", ""),
    TWO_FINGERS.replace("w=10u l=0.45u pre_layout=0\nX1", "l=0.45u pre_layout=0\nX1"),
    TWO_FINGERS.replace("ad=1p", "ad=1q2"),
    TWO_FINGERS.replace("l=0.45u pre_layout=0\nX1", "l=0.45u m=2 pre_layout=0\nX1"),
])
def test_garbled_netlists_fail(text):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge_text(text)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(TWO_FINGERS)
    assert merge_fingers.main([str(source), str(tmp_path / "out" / "cell.spice")]) == 0
    text = (tmp_path / "out" / "cell.spice").read_text()
    assert text.startswith("* fingers merged by scripts/merge_fingers.py")
    assert len(devices(text)) == 1
