# ----------------------------------------------------------------------------
# test_characterise.py  parser, tables and decks of the MOS bench
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location(
    "characterise", ROOT / "char" / "characterise.py")
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)

Error = characterise.BenchError

SUPPLY = {"tt": 1.2, "ss_hot": 1.08, "ff_hot": 1.32}


def case_output(corner):
    return (CASES / f"char_{corner}.log").read_text()


def rows_of(corner, text=None):
    text = case_output(corner) if text is None else text
    return characterise.per_um_rows(text, SUPPLY[corner], corner)


def replace_once(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def row_of(rows, device, length):
    matches = [row for row in rows
               if row["device"] == device and row["l_um"] == length]
    assert len(matches) == 1
    return matches[0]


def saved_corners(out_dir, corners=("tt", "ss_hot", "ff_hot")):
    for corner in corners:
        path = characterise.corner_csv(out_dir, corner)
        path.parent.mkdir(parents=True)
        characterise.write_csv(rows_of(corner), characterise.COLUMNS, path,
                               f"case {corner}")


# ============================================================================
# Known output
# ============================================================================

def test_known_output_gives_per_um_figures():
    rows = rows_of("ss_hot")
    assert len(rows) == 9

    nmos = row_of(rows, "sg13_lv_nmos", 0.13)
    assert nmos["ioff_na_per_um"] == pytest.approx(0.31441202, rel=1e-6)
    assert nmos["ion_ma_per_um"] == pytest.approx(0.24941461, rel=1e-6)
    assert nmos["ion2v2_ma_per_um"] == pytest.approx(1.0150658, rel=1e-6)
    assert nmos["cgg_ff_per_um"] == pytest.approx(1.6951417, rel=1e-6)

    pmos = row_of(rows, "sg13_hv_pmos", 0.60)
    assert pmos["ion_ma_per_um"] == pytest.approx(0.005027009, rel=1e-6)
    assert pmos["ion2v2_ma_per_um"] == pytest.approx(0.04483037, rel=1e-6)


def test_figures_are_named_by_device():
    figures = characterise.figures(rows_of("ff_hot"))
    assert len(figures) == 36
    assert figures["ioff_lvn013_na_per_um"] == pytest.approx(10.440546, rel=1e-6)
    assert figures["cgg_hvp060_ff_per_um"] > 0


def test_gather_picks_quoted_corners(tmp_path, capsys):
    saved_corners(tmp_path)
    characterise.gather_main(tmp_path)
    table = capsys.readouterr().out.splitlines()
    assert table[0].split() == characterise.QUOTED_COLUMNS
    assert len(table) == 10
    assert len({len(line) for line in table}) == 1

    lines = (tmp_path / "devices.csv").read_text().splitlines()
    assert lines[0].startswith("# written by char/characterise.py")
    assert lines[1] == ",".join(characterise.QUOTED_COLUMNS)
    assert lines[1] == ("device,l_um,ioff_ff_hot_na_per_um,ion_ss_hot_ma_per_um,"
                        "ion2v2_ss_hot_ma_per_um,cgg_tt_ff_per_um")
    assert lines[2] == "sg13_lv_nmos,0.13,10.4405,0.249415,1.01507,1.79387"
    assert lines[-1] == "sg13_hv_pmos,0.60,0.0483875,0.00502701,0.0448304,2.78755"


def test_gather_without_a_corner_fails(tmp_path):
    saved_corners(tmp_path, ("tt", "ff_hot"))
    with pytest.raises(Error, match="ss_hot/devices.csv not found"):
        characterise.gather(tmp_path)


def test_gather_with_a_failed_corner_fails(tmp_path):
    saved_corners(tmp_path)
    (tmp_path / "spec" / "devices" / "sf_hot").mkdir()
    with pytest.raises(Error, match="failed at sf_hot"):
        characterise.gather(tmp_path)


def test_gather_of_a_cut_table_fails(tmp_path):
    saved_corners(tmp_path)
    path = characterise.corner_csv(tmp_path, "tt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(Error, match="devices differ"):
        characterise.gather(tmp_path)


def test_gather_of_a_garbled_table_fails(tmp_path):
    saved_corners(tmp_path)
    path = characterise.corner_csv(tmp_path, "ff_hot")
    path.write_text(replace_once(path.read_text(), ",10.4405,", ",10.4x05,"))
    with pytest.raises(Error, match="not a number"):
        characterise.gather(tmp_path)


# ============================================================================
# Faulty output
# ============================================================================

def test_missing_value_fails():
    text = replace_once(case_output("ss_hot"),
                        "ion2v2_lvp030 = -2.563390e-03\n", "")
    with pytest.raises(Error, match="missing ion2v2_lvp030"):
        rows_of("ss_hot", text)


def test_missing_width_fails():
    text = replace_once(case_output("tt"), "width = 1.0000000e-05\n", "")
    with pytest.raises(Error, match="missing width"):
        rows_of("tt", text)


def test_other_supply_fails():
    text = replace_once(case_output("tt"), "supply = 1.2000000e+00",
                        "supply = 1.3200000e+00")
    with pytest.raises(Error, match="ran at 1.32 V"):
        rows_of("tt", text)


@pytest.mark.parametrize("garbled, message", [
    ("ion_lvn013 = 2.49414x1e-03", "not a number"),
    ("ion_lvn013 2.4941461e-03", "missing ion_lvn013"),
    ("ion_lvn013 = 2.4941461e-03,0.0000000e+00", "not a number"),
    ("ion_lvn014 = 2.4941461e-03", "missing ion_lvn013"),
    ("ion_lvn013 = ", "missing ion_lvn013"),
])
def test_unparsed_line_fails(garbled, message):
    text = replace_once(case_output("ss_hot"),
                        "ion_lvn013 = 2.4941461e-03", garbled)
    with pytest.raises(Error, match=message):
        rows_of("ss_hot", text)


def test_duplicate_value_fails():
    text = case_output("tt") + "cgg_lvn013 = 1.7938738e-14\n"
    with pytest.raises(Error, match="twice"):
        rows_of("tt", text)


@pytest.mark.parametrize("number", ["nan", "inf", "-inf"])
def test_non_finite_value_fails(number):
    text = replace_once(case_output("tt"), "cgg_hvn045 = 2.3383045e-14",
                        f"cgg_hvn045 = {number}")
    with pytest.raises(Error, match="finite"):
        rows_of("tt", text)


@pytest.mark.parametrize("line, flipped", [
    ("ioff_lvn030 = 5.1368513e-07", "ioff_lvn030 = -5.1368513e-07"),
    ("ioff_lvp030 = -1.951628e-08", "ioff_lvp030 = 1.951628e-08"),
    ("ioff_hvn060 = 1.5739817e-10", "ioff_hvn060 = 0.0000000e+00"),
])
def test_wrong_sign_or_zero_fails(line, flipped):
    text = replace_once(case_output("ff_hot"), line, flipped)
    with pytest.raises(Error, match="positive"):
        rows_of("ff_hot", text)


# ============================================================================
# Deck
# ============================================================================

def setting(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 125\n.param vdd=1.32\n")
    netlist.write_text(".subckt clamp_unit VDD VSS gate\n.ends\n")
    return {"corner": "ff_hot", "vdd": 1.32, "dir": tmp_path,
            "header": header, "netlist": netlist}


def test_deck_takes_corner_from_signoff(tmp_path):
    deck = characterise.corner_deck(setting(tmp_path))
    lines = deck.splitlines()
    template = characterise.DECK.read_text().splitlines()
    assert lines[0] == template[0]
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert lines[-1] == ".end"
    assert deck.count(".end\n") == 1
    assert ".csparam supply={vdd}" in lines
    assert "set num_threads=1" in lines


def test_deck_with_its_own_corner_fails(monkeypatch, tmp_path):
    template = characterise.DECK.read_text()
    for line in (".lib cornerMOSlv.lib mos_tt", ".temp 27"):
        own = tmp_path / "devices.sp"
        own.write_text(replace_once(template, ".param width=10u\n",
                                    f"{line}\n.param width=10u\n"))
        monkeypatch.setattr(characterise, "DECK", own)
        with pytest.raises(Error, match="own corner"):
            characterise.corner_deck(setting(tmp_path))


def test_deck_instances_match_device_table():
    instances = {}
    for line in characterise.DECK.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x"):
            length = next(field for field in fields if field.startswith("l="))
            instances[fields[0][1:]] = (fields[5], float(length[2:-1]))
    assert instances == {tag: (model, length)
                         for tag, model, length in characterise.DEVICES}


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_hot"])
def test_case_files_hold_every_value(corner):
    assert len(rows_of(corner)) == len(characterise.DEVICES)
