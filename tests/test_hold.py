# ----------------------------------------------------------------------------
# test_hold.py  candidates and tables of the pull-down sweep
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("hold", ROOT / "char" / "hold.py")
hold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hold)

Error = hold.HoldError

CELLS = (CASES / "hold_cells.spice").read_text()
CORNERS = ("ss_cold", "ss_hot", "ff_hot_rcmax", "sf_hot")
PULL_DOWN = ("X38 VSS gpd gate VSS sg13_lv_nmos w=2e-06 l=0.13u ng=1 ad=6.8e-13 as=6.8e-13\n"
             "+ pd=4.68e-06 ps=4.68e-06 pre_layout=0\n")


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.lower().startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines))
               if lines[index].lower().startswith(".ends"))
    return lines[start + 1:end]


def named(lines, name):
    return [line for line in lines if line.split()[0] == name]


# ============================================================================
# Candidates
# ============================================================================

def test_built_candidate_is_the_netlist():
    assert hold.variant(CELLS, "built") == CELLS


@pytest.mark.parametrize("candidate, device", [
    ("pd40", "X38 VSS gpd gate VSS sg13_lv_nmos w=40u ng=8 l=0.13u pre_layout=0"),
    ("pd10", "X38 VSS gpd gate VSS sg13_lv_nmos w=10u ng=2 l=0.13u pre_layout=0"),
    ("pd5",  "X38 VSS gpd gate VSS sg13_lv_nmos w=5u ng=1 l=0.13u pre_layout=0"),
    ("pd2",  "X38 VSS gpd gate VSS sg13_lv_nmos w=2u ng=1 l=0.13u pre_layout=0"),
])
def test_pull_down_width_and_fingers(candidate, device):
    text = hold.variant(CELLS, candidate)
    restorer = subcircuit(text, "restorer")
    assert named(restorer, "X38") == [device]
    assert not any(line.startswith("+") for line in restorer)
    assert subcircuit(text, "driver") == subcircuit(CELLS, "driver")
    others = [line for line in restorer if not line.startswith("X38")]
    assert others == [line for line in subcircuit(CELLS, "restorer")
                      if not line.startswith(("X38", "+"))]


@pytest.mark.parametrize("text, count", [
    (CELLS.replace(PULL_DOWN, ""), 0),
    (CELLS.replace(PULL_DOWN, PULL_DOWN + PULL_DOWN.replace("X38", "X39")), 2),
])
def test_pull_down_not_found_once_raises(text, count):
    assert text != CELLS
    for candidate in ("built", "pd10", "pd2_edge"):
        with pytest.raises(Error, match=f"driven by gpd, found {count}"):
            hold.variant(text, candidate)


def test_edge_release_added_with_own_port_names():
    text = hold.variant(CELLS, "pd5_edge")
    restorer = subcircuit(text, "restorer")
    assert restorer[-3:] == [
        "Xedgep edge detb VDD VDD sg13_lv_pmos w=1u l=0.13u",
        "Xedgen edge VDD VSS VSS sg13_lv_nmos w=0.15u l=8u",
        "Xedgeg gpd edge VSS VSS sg13_lv_nmos w=1u l=0.13u",
    ]
    assert named(restorer, "X38") == [
        "X38 VSS gpd gate VSS sg13_lv_nmos w=5u ng=1 l=0.13u pre_layout=0"]
    assert not any("edge" in line for line in subcircuit(text, "driver"))


def test_edge_release_follows_lower_case_ports():
    lower = CELLS.replace("VDD", "vdd").replace("VSS", "vss").replace("detb", "DETB")
    restorer = subcircuit(hold.variant(lower, "pd2_edge"), "restorer")
    assert restorer[-3:] == [
        "Xedgep edge DETB vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "Xedgen edge vdd vss vss sg13_lv_nmos w=0.15u l=8u",
        "Xedgeg gpd edge vss vss sg13_lv_nmos w=1u l=0.13u",
    ]


@pytest.mark.parametrize("width", hold.WIDTHS_UM)
def test_width_alone_adds_no_edge_release(width):
    restorer = subcircuit(hold.variant(CELLS, f"pd{width}"), "restorer")
    assert not any("edge" in line for line in restorer)


def test_edge_release_on_an_edge_release_raises():
    with pytest.raises(Error, match="already has a node edge"):
        hold.variant(hold.variant(CELLS, "pd2_edge"), "pd2_edge")


def test_unknown_candidate_raises():
    with pytest.raises(Error, match="unknown candidate"):
        hold.variant(CELLS, "pd3")


# ============================================================================
# Figures of a run
# ============================================================================

def test_pulse_hv_figure_is_read_from_its_print():
    stdout = ("rest                =  1.320000e+00 from=  2.900000e-05 to=  3.000001e-05\n"
              "peak                =  2.912047e+00 at=  3.000183e-05\n"
              "vdd_rest_v = 1.3200000000e+00\n"
              "vdd_peak_hv_v = 2.9120470000e+00\n")
    assert hold.run_figures("pulse_hv", stdout, ".", "pd40 pulse_hv") == {
        "vdd_peak_hv_v": 2.912047}
    with pytest.raises(Error, match="printed twice"):
        hold.run_figures("pulse_hv", stdout + "vdd_peak_hv_v = 2.8\n", ".", "pd40 pulse_hv")


def test_missing_figure_of_a_run_raises():
    stdout = "idd_std_na = 310\nidd_fast_na = 320\ngate_std_mv = 4.2\n"
    with pytest.raises(Error, match="missing gate_fast_mv"):
        hold.run_figures("idd", stdout, ".", "pd2 idd")


# ============================================================================
# Tables
# ============================================================================

def known_found(corner, value=1.0):
    return {f"{candidate}__{kind}__{name}": value
            for candidate in hold.CANDIDATES for kind in hold.decks_at(corner)
            for name in hold.figures_of(kind)}


def rows_of(tmp_path, changes=()):
    """Rows of the four corners' tables, each figure 1.0 but for changes,
    given as (corner, candidate, deck, figure, value)."""
    rows = []
    for corner in CORNERS:
        found = known_found(corner)
        for at, candidate, kind, name, value in changes:
            if at == corner:
                found[f"{candidate}__{kind}__{name}"] = value
        path = tmp_path / f"{corner}.csv"
        hold.write_csv(corner, found, path)
        rows += hold.read_csv(path)
    return rows


def table_cell(table, candidate, heading):
    column = [entry[0] for entry in hold.TABLE].index(heading) + 1
    line = next(line for line in table.splitlines() if line.split()[0] == candidate)
    return line.split()[column]


def test_table_of_written_csv(tmp_path):
    out = tmp_path / "out"
    for corner in CORNERS:
        folder = out / "spec" / "hold" / corner
        folder.mkdir(parents=True)
        found = known_found(corner)
        if corner == "ss_cold":
            found["pd2__pulse_hv__vdd_peak_hv_v"] = 2.6512
            found["pd2__idd__gate_fast_mv"] = 7.06
        if corner == "ff_hot_rcmax":
            found["pd2__idd__idd_std_na"] = 312.4
            found["pd2__glitch__mode_down_ma"] = 1.23456
            found["pd2__release__detb_lag_std_mv"] = 118.6
            found["pd2__release__refires_fast"] = 2
        hold.write_csv(corner, found, folder / "hold.csv")
    table = hold.format_table(hold.gather([out])).splitlines()

    assert len(table) == 4 + len(hold.CANDIDATES)
    assert table[0] == table[2] == table[-1]
    assert [line.split()[0] for line in table[3:-1]] == list(hold.CANDIDATES)
    assert table[3 + list(hold.CANDIDATES).index("pd2")].split() == [
        "pd2", "2.651", "1.000", "1.000", "312", "7.1", "1.2346", "1.000", "119", "2"]
    assert table[3].split() == [
        "built", "1.000", "1.000", "1.000", "1", "1.0", "1.0000", "1.000", "1", "1"]


@pytest.mark.parametrize("heading, first, second", [
    ("startup, mV", ("sf_hot", "idd", "gate_std_mv"), ("ss_cold", "idd", "gate_fast_mv")),
    ("startup, mV", ("sf_hot", "idd", "gate_std_mv"), ("sf_hot", "idd", "gate_fast_mv")),
    ("glitch, mA", ("ff_hot_rcmax", "glitch", "step_fast_ma"),
     ("ff_hot_rcmax", "glitch", "mode_release_ma")),
    ("ramp_fast, mA", ("ff_hot_rcmax", "ramp_fast", "iclamp_peak_ma"),
     ("ss_cold", "ramp_fast", "iclamp_peak_ma")),
    ("lag, mV", ("ff_hot_rcmax", "release", "detb_lag_std_mv"),
     ("ss_cold", "release", "detb_lag_fast_mv")),
    ("refires", ("ff_hot_rcmax", "release", "refires_fast"),
     ("ss_cold", "release", "refires_std")),
])
@pytest.mark.parametrize("low, high", [(3.0, 5.0), (5.0, 3.0)])
def test_table_takes_the_worst(tmp_path, heading, first, second, low, high):
    changes = [(first[0], "pd10_edge", first[1], first[2], low),
               (second[0], "pd10_edge", second[1], second[2], high)]
    table = hold.format_table(rows_of(tmp_path, changes))
    assert float(table_cell(table, "pd10_edge", heading)) == 5.0
    assert float(table_cell(table, "pd10", heading)) == 1.0


def test_idd_outside_its_corner_is_not_taken(tmp_path):
    table = hold.format_table(rows_of(tmp_path, [("ss_cold", "pd5", "idd", "idd_std_na", 900.0),
                                                 ("ff_hot_rcmax", "pd5", "idd",
                                                  "gate_std_mv", 90.0)]))
    assert table_cell(table, "pd5", "idd std, nA") == "1"
    assert table_cell(table, "pd5", "startup, mV") == "1.0"


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("corner,candidate", "corner,name"),
    lambda text: text.replace("ss_cold,built,", "ss_cold,nokit,", 1),
    lambda text: text.replace("ss_cold,built,idd,", "ss_cold,built,ontime,", 1),
    lambda text: text.replace(",idd_std_na,", ",idd_max_na,", 1),
    lambda text: text.replace(",1\n", ",one\n", 1),
    lambda text: text.replace(",1\n", ",nan\n", 1),
    lambda text: text.replace(",1\n", ",1,2\n", 1),
    lambda text: text.replace("ss_cold,pd2,idd,gate_fast_mv,1\n", ""),
    lambda text: text + "ss_cold,pd2,idd,gate_fast_mv,1\n",
    lambda text: text.replace("ss_cold,pd2,ramp_fast,", "ss_hot,pd2,ramp_fast,", 1),
    lambda text: text.splitlines()[0] + "\n" + text.splitlines()[1] + "\n",
])
def test_garbled_or_missing_line_raises(tmp_path, edit):
    path = tmp_path / "ss_cold.csv"
    hold.write_csv("ss_cold", known_found("ss_cold"), path)
    hold.read_csv(path)
    changed = edit(path.read_text())
    assert changed != path.read_text()
    path.write_text(changed)
    with pytest.raises(Error):
        hold.read_csv(path)


def test_missing_csv_raises(tmp_path):
    with pytest.raises(Error, match="not found"):
        hold.read_csv(tmp_path / "ss_cold.csv")


def test_missing_corner_raises(tmp_path):
    rows = [row for row in rows_of(tmp_path) if row["corner"] != "sf_hot"]
    with pytest.raises(Error, match="at sf_hot"):
        hold.format_table(rows)


def test_run_without_table_fails_gather(tmp_path):
    for corner in CORNERS:
        folder = tmp_path / "spec" / "hold" / corner
        folder.mkdir(parents=True)
        if corner != "ss_hot":
            hold.write_csv(corner, known_found(corner), folder / "hold.csv")
    assert hold.main(["gather", str(tmp_path)]) == 1


# ============================================================================
# Runs
# ============================================================================

# release.sp also prints the gate fall, which the release figures of
# char/coupling.py take.
PRINTED = "".join(f"{name} = 1.5\n" for _, names in hold.DECKS.values() for name in names)
PRINTED += "gate_fall_std_us = 2.5\ngate_fall_fast_us = 0.8\n"
RELEASE_TABLE = ("time vddstd vddfast xstd.gate xfast.gate\n"
                 "0 0 0 0 0\n1e-06 1.32 1.32 0 0\n")


def start(tmp_path, monkeypatch, corner, run):
    """Environment of signoff at corner, and run in place of ngspice."""
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text(".temp 125\n.param vdd=1.32\n")
    cells.write_text(CELLS)
    for name, value in {"CORNER": corner, "PROCESS": corner[:2], "VDD": "1.32",
                        "TEMP": "125", "DIR": tmp_path, "HEADER": header,
                        "NETLIST": cells}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(hold.command, "run", run)
    return dict(hold.command.corner())


def printing(stdout):
    def run(name, text, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "release.txt").write_text(RELEASE_TABLE)
        return stdout
    return run


@pytest.mark.parametrize("corner", CORNERS)
def test_every_deck_includes_its_own_variant(tmp_path, monkeypatch, corner):
    jobs = hold.jobs_for(start(tmp_path, monkeypatch, corner, printing(PRINTED)))
    assert len(jobs) == len(hold.CANDIDATES) * len(hold.DECKS_AT[corner])
    for candidate, kind, text, folder in jobs:
        cells = tmp_path / candidate / "cells.spice"
        assert folder == tmp_path / candidate / kind
        assert f".include {cells}" in text.splitlines()
        assert cells.read_text() == hold.variant(CELLS, candidate)
        assert "set num_threads=1" in text
        assert (".param rsrc=24" in text.splitlines()) == (kind == "release")


def test_run_writes_table_and_figures(tmp_path, monkeypatch, capsys):
    start(tmp_path, monkeypatch, "ss_cold", printing(PRINTED))
    assert hold.main([]) == 0
    rows = hold.read_csv(tmp_path / hold.CSV_NAME)
    assert len(rows) == len(hold.CANDIDATES) * (1 + 4 + 1 + 4)
    assert (tmp_path / hold.CSV_NAME).read_text().startswith(
        "# written by char/hold.py at ss_cold\n")
    out = capsys.readouterr().out
    assert "pd2_edge__pulse_hv__vdd_peak_hv_v = 1.5" in out
    assert "built__release__refires_std = 0" in out


def test_missing_figure_exits_non_zero(tmp_path, monkeypatch, capsys):
    start(tmp_path, monkeypatch, "ss_cold",
          printing(PRINTED.replace("detb_lag_fast_mv = 1.5\n", "")))
    assert hold.main([]) == 1
    assert "missing detb_lag_fast_mv" in capsys.readouterr().err
    assert not (tmp_path / hold.CSV_NAME).exists()


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    started = []

    def failing(name, text, folder):
        started.append(name)
        if name == "glitch":
            raise Error(f"{name}: ngspice exited with 1")
        return printing(PRINTED)(name, text, folder)

    start(tmp_path, monkeypatch, "ff_hot_rcmax", failing)
    assert hold.main([]) == 1
    assert len(started) == len(hold.CANDIDATES) * 4
    assert "glitch: ngspice exited with 1" in capsys.readouterr().err
    assert not (tmp_path / hold.CSV_NAME).exists()
