# ----------------------------------------------------------------------------
# test_rules.py  LU.b and wide-metal spacing of layout/rules.py
# ----------------------------------------------------------------------------
# Every case is a small GDS written here. Places are in um, boxes are
# (left, bottom, right, top), and the limits are those of rules.SPACING.

import importlib.util
import math
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

PLACE = 0.001

# far from every case, so that no rule sees it
BASE_TIE   = {rules.ACTIV: [(-300, -300, -298, -298)], rules.PSD: [(-300.3, -300.3, -297.7, -297.7)]}
BASE_METAL = {rules.METAL1: [(-300, -300, -298, -298)]}

VIOLATION = re.compile(r"^(\S+): (.+): x (-?[\d.]+) y (-?[\d.]+): "
                       r"(?:reach (-?[\d.]+) um|space ([\d.]+) um .* run of ([\d.]+) um|no substrate tie)")

# ============================================================================
# Cases and results
# ============================================================================


def write_gds(path, shapes, tie=True, metal=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    merged = {}
    for group in [shapes, BASE_TIE if tie else {}, BASE_METAL if metal else {}]:
        for pair, boxes in group.items():
            merged.setdefault(pair, []).extend(boxes)
    for (layer, datatype), boxes in merged.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def judge(tmp_path, shapes, **options):
    """Violations as (rule, x, y, value) and the summary fields of one case."""
    path = write_gds(tmp_path / "case.gds", shapes, **options)
    lines, summary = rules.check(str(path))
    found = []
    for line in lines:
        match = VIOLATION.match(line)
        assert match, f"unparsed violation line: {line!r}"
        rule, _, x, y, reach, space, _ = match.groups()
        value = float(reach or space) if (reach or space) else None
        found.append((rule, float(x), float(y), value))
    head, _, fields = summary.partition(": ")
    assert head == str(path)
    return found, fields.split(", ")


def field(fields, name):
    """Value of the summary field that begins with name, in um."""
    for text in fields:
        if text.startswith(name + " "):
            return float(text.split()[-2])
    raise AssertionError(f"no field {name} in {fields}")


def run_script(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, cwd=ROOT)

# ============================================================================
# LU.b
# ============================================================================

# A tie at x -2..0 and N+ Activ reaching to x = far. The farthest N+ point
# is then exactly far from the tie.
TIE = {rules.ACTIV: [(-2, 0, 0, 2)], rules.PSD: [(-2.3, -0.3, 0.3, 2.3)]}


def lu_case(*areas, nwell=(), tie=TIE):
    shapes = {rules.ACTIV: list(tie.get(rules.ACTIV, [])) + list(areas),
              rules.PSD: list(tie.get(rules.PSD, []))}
    if nwell:
        shapes[rules.NWELL] = list(nwell)
    return shapes


def test_n_plus_25_um_from_tie_fails(tmp_path):
    found, fields = judge(tmp_path, lu_case((14, 0, 25, 2)))
    assert fields[0] == "fail"
    assert [rule for rule, *_ in found] == ["LU.b"]
    _, x, y, reach = found[0]
    assert reach == pytest.approx(25.0, abs=0.003)
    # only the part beyond 20 um, x 20..25, is the offending area
    assert (x, y) == (pytest.approx(22.5, abs=PLACE), pytest.approx(1.0, abs=PLACE))
    assert field(fields, "LU.b reach") == pytest.approx(25.0, abs=0.003)


def test_n_plus_15_um_from_tie_passes(tmp_path):
    found, fields = judge(tmp_path, lu_case((14, 0, 15, 2)))
    assert found == []
    assert fields[:2] == ["pass", "0 violations"]
    assert field(fields, "LU.b reach") == pytest.approx(15.0, abs=0.003)


@pytest.mark.parametrize("far, fails", [(19.9, False), (20.1, True)])
def test_reach_limit_is_20_um(tmp_path, far, fails):
    found, _ = judge(tmp_path, lu_case((far - 1, 0, far, 2)))
    assert bool(found) == fails


# far corners 19.86 um and 21.21 um from the tie corner at (0, 2); a square
# grow of 20 um would pass both
@pytest.mark.parametrize("dx, dy, fails", [(11.9, 15.9, False), (15.0, 15.0, True)])
def test_diagonal_reach_is_euclidean(tmp_path, dx, dy, fails):
    found, fields = judge(tmp_path, lu_case((dx - 0.5, 2 + dy - 0.5, dx, 2 + dy)))
    assert bool(found) == fails
    assert field(fields, "LU.b reach") == pytest.approx(math.hypot(dx, dy), abs=0.003)


def test_n_plus_in_nwell_not_counted(tmp_path):
    found, fields = judge(tmp_path, lu_case((24, 0, 25, 2), nwell=[(22, -2, 27, 4)]))
    assert found == []
    assert "LU.b no N+ area in PWell" in fields
    found, fields = judge(tmp_path, lu_case((24, 0, 25, 2), (14, 5, 15, 7), nwell=[(22, -2, 27, 4)]))
    assert found == []
    assert field(fields, "LU.b reach") == pytest.approx(math.hypot(15, 5), abs=0.003)


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    found, fields = judge(tmp_path, lu_case((5, 0, 6, 2), nwell=[(-3, -1, 1, 3)]), tie=False)
    assert [rule for rule, *_ in found] == ["LU.b"]
    assert "LU.b no substrate tie" in fields


def test_p_plus_area_is_no_n_plus(tmp_path):
    shapes = lu_case((24, 0, 25, 2))
    shapes[rules.PSD].append((23.7, -0.3, 25.3, 2.3))
    found, _ = judge(tmp_path, shapes)
    assert found == []


@pytest.mark.parametrize("right, left", [(25, 30), (30, 25)])
def test_farthest_n_plus_is_reported(tmp_path, right, left):
    found, fields = judge(tmp_path, lu_case((right - 1, 0, right, 2), (-2 - left, 0, -1 - left, 2)))
    assert sorted(value for *_, value in found) == pytest.approx([25.0, 30.0], abs=0.003)
    assert field(fields, "LU.b reach") == pytest.approx(30.0, abs=0.003)

# ============================================================================
# Wide-metal spacing
# ============================================================================


def pair(layer, wide, narrow, space, run, start=0.0):
    """A wide line (height wide) below a line of height narrow, space apart."""
    return {layer: [(0, 0, run, wide), (start, wide + space, run, wide + space + narrow)]}


# rule    layer            wide   narrow  under  over   run   too narrow
CASES = [
    ("M1.e",  rules.METAL1,     0.50,  0.20,   0.21,  0.23,  5.0,  0.30),
    ("M3.e",  rules.METAL3,     0.50,  0.20,   0.23,  0.25,  5.0,  0.39),
    ("M4.f",  rules.METAL4,    10.50,  0.30,   0.55,  0.65, 12.0, 10.00),
    ("TM2.bR", rules.TOPMETAL2, 5.50,  2.00,   4.90,  5.10, 60.0,  5.00),
]


@pytest.mark.parametrize("rule, layer, wide, narrow, under, over, run, _", CASES)
def test_space_just_under_limit_fails(tmp_path, rule, layer, wide, narrow, under, over, run, _):
    found, fields = judge(tmp_path, pair(layer, wide, narrow, under, run))
    assert [name for name, *_ in found] == [rule]
    _, x, y, space = found[0]
    assert space == pytest.approx(under, abs=PLACE)
    assert (x, y) == (pytest.approx(run / 2, abs=PLACE), pytest.approx(wide + under / 2, abs=PLACE))
    assert fields[0] == "fail"
    assert field(fields, rule) == pytest.approx(under, abs=PLACE)


@pytest.mark.parametrize("rule, layer, wide, narrow, under, over, run, _", CASES)
def test_space_just_over_limit_passes(tmp_path, rule, layer, wide, narrow, under, over, run, _):
    found, fields = judge(tmp_path, pair(layer, wide, narrow, over, run))
    assert found == []
    assert fields[:2] == ["pass", "0 violations"]


@pytest.mark.parametrize("rule, layer, wide, narrow, under, over, run, too_narrow", CASES)
def test_line_not_wider_than_limit_is_not_covered(tmp_path, rule, layer, wide, narrow, under, over, run,
                                                  too_narrow):
    found, _ = judge(tmp_path, pair(layer, too_narrow, min(narrow, too_narrow), under, run))
    assert found == []


@pytest.mark.parametrize("rule, layer, wide, narrow, under, over, run, too_narrow", CASES)
def test_line_just_wider_than_limit_is_covered(tmp_path, rule, layer, wide, narrow, under, over, run,
                                               too_narrow):
    found, _ = judge(tmp_path, pair(layer, too_narrow + 0.01, narrow, under, run))
    assert [name for name, *_ in found] == [rule]


@pytest.mark.parametrize("rule, layer, wide, narrow, under, over, run, _", CASES)
def test_run_at_limit_is_not_covered(tmp_path, rule, layer, wide, narrow, under, over, run, _):
    limit = {"M1.e": 1.0, "M3.e": 1.0, "M4.f": 10.0, "TM2.bR": 50.0}[rule]
    found, _ = judge(tmp_path, pair(layer, wide, narrow, under, run, start=run - limit))
    assert found == []
    found, _ = judge(tmp_path, pair(layer, wide, narrow, under, run, start=run - limit - 0.01))
    assert [name for name, *_ in found] == [rule]
    assert found[0][3] == pytest.approx(under, abs=PLACE)


def test_wide_line_takes_e_and_f_rules(tmp_path):
    found, fields = judge(tmp_path, pair(rules.METAL1, 10.5, 0.2, 0.2, 12.0))
    assert sorted(name for name, *_ in found) == ["M1.e", "M1.f"]


@pytest.mark.parametrize("upper, lower", [(0.20, 0.21), (0.21, 0.20)])
def test_closest_space_is_reported(tmp_path, upper, lower):
    shapes = {rules.METAL1: [(0, 0, 5, 0.5), (0, 0.5 + upper, 5, 0.7 + upper), (0, -0.2 - lower, 5, -lower)]}
    found, fields = judge(tmp_path, shapes)
    assert sorted((round(y, 3), space) for _, _, y, space in found) == [
        (round(-lower / 2, 3), pytest.approx(lower, abs=PLACE)),
        (round(0.5 + upper / 2, 3), pytest.approx(upper, abs=PLACE))]
    assert field(fields, "M1.e") == pytest.approx(0.20, abs=PLACE)


@pytest.mark.parametrize("near, far", [(0.20, 0.21), (0.21, 0.20)])
def test_run_continues_over_a_jog(tmp_path, near, far):
    # 0.8 um at one space and 0.8 um at the other make a 1.6 um run
    shapes = {rules.METAL1: [(0, 0, 5, 0.5), (0, 0.5 + near, 0.8, 0.7 + near),
                             (0.8, 0.5 + far, 1.6, 0.7 + far)]}
    found, fields = judge(tmp_path, shapes)
    assert len(found) == 1
    assert found[0][3] == pytest.approx(0.20, abs=PLACE)
    assert field(fields, "M1.e") == pytest.approx(0.20, abs=PLACE)


def test_run_counts_beside_wide_part_only(tmp_path):
    # wide for 0.8 um, then 0.2 um; the neighbour runs 5 um along both
    shapes = {rules.METAL1: [(0, 0, 0.8, 0.5), (0.8, 0.3, 5, 0.5), (0, 0.7, 5, 0.9)]}
    found, _ = judge(tmp_path, shapes)
    assert found == []
    shapes = {rules.METAL1: [(0, 0, 1.2, 0.5), (1.2, 0.3, 5, 0.5), (0, 0.7, 5, 0.9)]}
    found, _ = judge(tmp_path, shapes)
    assert [name for name, *_ in found] == ["M1.e"]


def test_notch_of_wide_line_fails(tmp_path):
    shapes = {rules.METAL2: [(0, 0, 5, 0.5), (0, 0.5, 0.5, 0.7), (0, 0.7, 5, 1.2)]}
    found, _ = judge(tmp_path, shapes)
    assert [name for name, *_ in found] == ["M2.e"]
    assert found[0][3] == pytest.approx(0.20, abs=PLACE)


def test_vertical_lines(tmp_path):
    shapes = {rules.METAL5: [(0, 0, 0.5, 5), (0.73, 0, 0.93, 5)]}
    found, _ = judge(tmp_path, shapes)
    assert [name for name, *_ in found] == ["M5.e"]
    _, x, y, space = found[0]
    assert (x, y, space) == (pytest.approx(0.615, abs=PLACE), pytest.approx(2.5, abs=PLACE),
                             pytest.approx(0.23, abs=PLACE))


def test_topmetal2_in_ind_not_checked(tmp_path):
    shapes = pair(rules.TOPMETAL2, 5.5, 2.0, 4.9, 60.0)
    shapes[rules.IND] = [(-5, -5, 65, 20)]
    found, _ = judge(tmp_path, shapes)
    assert found == []


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("line")
    metal = layout.layer(*rules.METAL1)
    child.shapes(metal).insert(db.DBox(0, 0, 5, 0.2))
    top.shapes(metal).insert(db.DBox(0, 0, 5, 0.5))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 0.7)))
    for pair_, box in BASE_TIE.items():
        top.shapes(layout.layer(*pair_)).insert(db.DBox(*box[0]))
    path = tmp_path / "hier.gds"
    layout.write(str(path))
    lines, summary = rules.check(str(path))
    assert len(lines) == 1 and lines[0].startswith("M1.e:")

# ============================================================================
# Files that cannot be judged
# ============================================================================


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no such file"):
        rules.check(str(tmp_path / "absent.gds"))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(rules.RuleError, match="empty"):
        rules.check(str(path))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(rules.RuleError):
        rules.check(str(path))


def test_truncated_file_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", pair(rules.METAL1, 0.5, 0.2, 0.3, 5.0)).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(rules.RuleError):
        rules.check(str(path))


def test_file_without_cells_fails(tmp_path):
    layout = db.Layout()
    path = tmp_path / "nocell.gds"
    layout.write(str(path))
    with pytest.raises(rules.RuleError, match="no top cell"):
        rules.check(str(path))


@pytest.mark.parametrize("tie, metal, missing", [(False, True, "Activ"), (True, False, "Metal1")])
def test_file_without_needed_layer_fails(tmp_path, tie, metal, missing):
    path = write_gds(tmp_path / "bare.gds", {}, tie=tie, metal=metal)
    with pytest.raises(rules.RuleError, match=f"no {missing}"):
        rules.check(str(path))

# ============================================================================
# Command line
# ============================================================================


def test_command_exit_codes(tmp_path):
    clean = write_gds(tmp_path / "clean.gds", pair(rules.METAL1, 0.5, 0.2, 0.3, 5.0))
    bad = write_gds(tmp_path / "bad.gds", pair(rules.METAL1, 0.5, 0.2, 0.2, 5.0))

    result = run_script(clean)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [f"{clean}: pass, 0 violations, LU.b no N+ area in PWell"]

    result = run_script(clean, bad)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0].startswith(f"{clean}: pass")
    assert lines[1].startswith(f"M1.e: {bad}: x 2.500 y 0.600: space 0.200 um")
    assert lines[2].startswith(f"{bad}: fail, 1 violations")

    result = run_script(tmp_path / "absent.gds", clean)
    assert result.returncode == 2
    assert result.stdout.splitlines()[0] == f"{tmp_path / 'absent.gds'}: error, no such file"
    assert result.stdout.splitlines()[1].startswith(f"{clean}: pass")
