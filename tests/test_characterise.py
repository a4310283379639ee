# ----------------------------------------------------------------------------
# test_characterise.py  parser and checks of the MOS characterisation
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location(
    "characterise", ROOT / "char" / "characterise.py")
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)

Error = characterise.CharacterisationError


def case_outputs():
    return {corner: (CASES / f"char_{corner}.log").read_text()
            for corner in characterise.CORNERS}


def replace_once(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def row_of(rows, device, length):
    matches = [row for row in rows
               if row["device"] == device and row["l_um"] == length]
    assert len(matches) == 1
    return matches[0]


# ============================================================================
# Known output
# ============================================================================

def test_known_output_gives_per_um_figures():
    rows = characterise.per_um_table(case_outputs())
    assert len(rows) == 9

    nmos = row_of(rows, "sg13_lv_nmos", 0.13)
    assert nmos["ioff_ff_hot_na_per_um"] == pytest.approx(10.440546, rel=1e-6)
    assert nmos["ion_ss_hot_1v08_ma_per_um"] == pytest.approx(0.24941461, rel=1e-6)
    assert nmos["ion_ss_hot_2v2_ma_per_um"] == pytest.approx(1.0150658, rel=1e-6)
    assert nmos["cgg_tt_ff_per_um"] == pytest.approx(1.7938738, rel=1e-6)

    pmos = row_of(rows, "sg13_hv_pmos", 0.60)
    assert pmos["ioff_ff_hot_na_per_um"] == pytest.approx(0.04838753, rel=1e-6)
    assert pmos["ion_ss_hot_1v08_ma_per_um"] == pytest.approx(0.005027009, rel=1e-6)
    assert pmos["ion_ss_hot_2v2_ma_per_um"] == pytest.approx(0.04483037, rel=1e-6)
    assert pmos["cgg_tt_ff_per_um"] == pytest.approx(2.7875479, rel=1e-6)


def test_table_and_csv_columns(tmp_path):
    rows = characterise.per_um_table(case_outputs())
    table = characterise.format_table(rows).splitlines()
    assert table[0].split() == characterise.COLUMNS
    assert len(table) == 10
    assert len({len(line) for line in table}) == 1

    path = tmp_path / "devices.csv"
    characterise.write_csv(rows, path)
    lines = path.read_text().splitlines()
    assert lines[0] == ",".join(characterise.COLUMNS)
    assert lines[1] == "sg13_lv_nmos,0.13,10.4405,0.249415,1.01507,1.79387"


# ============================================================================
# Faulty output
# ============================================================================

def test_missing_value_fails():
    outputs = case_outputs()
    outputs["ss_hot"] = replace_once(
        outputs["ss_hot"], "ion2v2_lvp030 = -2.563390e-03\n", "")
    with pytest.raises(Error, match="ion2v2_lvp030"):
        characterise.per_um_table(outputs)


def test_missing_corner_fails():
    outputs = case_outputs()
    del outputs["tt"]
    with pytest.raises(Error, match="tt"):
        characterise.per_um_table(outputs)


def test_missing_width_fails():
    outputs = case_outputs()
    outputs["tt"] = replace_once(outputs["tt"], "width = 1.0000000e-05\n", "")
    with pytest.raises(Error, match="width"):
        characterise.per_um_table(outputs)


@pytest.mark.parametrize("garbled", [
    "ion1v08_lvn013 = 2.49414x1e-03",
    "ion1v08_lvn013 2.4941461e-03",
    "ion1v08_lvn013 = 2.4941461e-03,0.0000000e+00",
    "ion1v08_lvn014 = 2.4941461e-03",
    "ion1v08_lvn013 = ",
])
def test_garbled_line_fails(garbled):
    outputs = case_outputs()
    outputs["ss_hot"] = replace_once(
        outputs["ss_hot"], "ion1v08_lvn013 = 2.4941461e-03", garbled)
    with pytest.raises(Error, match="unparsed"):
        characterise.per_um_table(outputs)


def test_duplicate_value_fails():
    outputs = case_outputs()
    outputs["tt"] += "cgg_lvn013 = 1.7938738e-14\n"
    with pytest.raises(Error, match="twice"):
        characterise.per_um_table(outputs)


@pytest.mark.parametrize("number", ["nan", "inf", "-inf"])
def test_non_finite_value_fails(number):
    outputs = case_outputs()
    outputs["tt"] = replace_once(
        outputs["tt"], "cgg_hvn045 = 2.3383045e-14", f"cgg_hvn045 = {number}")
    with pytest.raises(Error, match="finite"):
        characterise.per_um_table(outputs)


@pytest.mark.parametrize("line, flipped", [
    ("ioff_lvn030 = 5.1368513e-07", "ioff_lvn030 = -5.1368513e-07"),
    ("ioff_lvp030 = -1.951628e-08", "ioff_lvp030 = 1.951628e-08"),
    ("ioff_hvn060 = 1.5739817e-10", "ioff_hvn060 = 0.0000000e+00"),
])
def test_wrong_sign_or_zero_fails(line, flipped):
    outputs = case_outputs()
    outputs["ff_hot"] = replace_once(outputs["ff_hot"], line, flipped)
    with pytest.raises(Error, match="positive"):
        characterise.per_um_table(outputs)


# ============================================================================
# Corner decks and kit
# ============================================================================

def test_corner_deck_sets_process_and_temperature():
    template = characterise.DECK.read_text()
    deck = characterise.corner_deck(template, "mos_ff", 125)
    lines = deck.splitlines()
    assert lines[0] == template.splitlines()[0]
    assert ".lib cornerMOSlv.lib mos_ff" in lines
    assert ".lib cornerMOShv.lib mos_ff" in lines
    assert ".temp 125" in lines
    assert "mos_tt" not in deck
    assert "set num_threads=1" in lines


def test_deck_instances_match_device_table():
    instances = {}
    for line in characterise.DECK.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x"):
            length = next(field for field in fields if field.startswith("l="))
            instances[fields[0][1:]] = (fields[5], float(length[2:-1]))
    assert instances == {tag: (model, length)
                         for tag, model, length in characterise.DEVICES}


def test_corner_deck_without_temperature_fails():
    template = characterise.DECK.read_text()
    template = replace_once(template, ".temp 27\n", "")
    with pytest.raises(Error, match="temp"):
        characterise.corner_deck(template, "mos_ss", 125)


def test_case_files_are_finite():
    for text in case_outputs().values():
        width, values = characterise.parse_output(text)
        assert width == pytest.approx(10e-6)
        assert len(values) == 36
        assert all(math.isfinite(value) for value in values.values())
