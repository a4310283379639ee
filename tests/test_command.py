# ----------------------------------------------------------------------------
# test_command.py  shared part of the command benches
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import command                                           # noqa: E402
from command import BenchError                           # noqa: E402


def test_corner_outside_signoff_fails(monkeypatch):
    for name in ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(BenchError, match="not started by signoff"):
        command.corner()


def test_corner_reads_its_variables(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    for name, value in {"CORNER": "tt", "PROCESS": "tt", "VDD": "1.2", "TEMP": "27",
                        "DIR": str(tmp_path), "HEADER": str(header),
                        "NETLIST": str(netlist)}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    setting = command.corner()
    assert setting["vdd"] == 1.2 and setting["temp"] == 27.0
    assert setting["header"] == header


def test_deck_file_swaps_its_netlist_includes(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench: title\n.include ../netlist/clamp_unit.spice\n"
                    "v1 a 0 1\n.end\n")
    setting = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    text = command.deck_file(deck, setting)
    lines = text.splitlines()
    assert lines[0] == "* bench: title"
    assert f".include {setting['header']}" in lines
    assert f".include {setting['netlist']}" in lines
    assert ".include ../netlist/clamp_unit.spice" not in text
    assert any(line.endswith("netlist/railclamp.spice") for line in lines)
    assert text.count(".end\n") == 1 and "v1 a 0 1" in text


def test_values_read_each_name_once():
    found = command.values("gain = 2.5\nnoise = 1e-9\nother line\n", ["gain", "noise"], "run")
    assert found == {"gain": 2.5, "noise": 1e-9}


@pytest.mark.parametrize("text", ["gain = 2.5\n", "gain = 2.5\nnoise = 1\ngain = 3\n",
                                  "gain = nan\nnoise = 1\n"])
def test_values_missing_repeated_or_garbled_fail(text):
    with pytest.raises(BenchError):
        command.values(text, ["gain", "noise"], "run")


def test_table_by_header(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 0.5 1.5\n")
    assert command.table(path) == {"time": [0.0, 1e-9], "v(a)": [0.0, 0.5], "v(b)": [1.0, 1.5]}


@pytest.mark.parametrize("text", [" time v(a)\n", " time v(a)\n 0 0\n 1 2 3\n",
                                  " time v(a)\n 0 x\n", " time time\n 0 0\n"])
def test_table_short_or_garbled_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        command.table(path)


@pytest.mark.parametrize("line, error", [
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-06", True),
    ("Error: unknown subckt: detector", True),
    ("tran simulation(s) aborted", True),
    ("tran simulation interrupted", False),
    ("Note: Simulation executed from .control section", False),
])
def test_error_lines(line, error):
    assert bool(command.ERROR_LINE.search(line)) == error


def test_main_turns_an_error_into_status_one(capsys):
    def body():
        raise BenchError("no run")
    assert command.main(body) == 1
    assert "no run" in capsys.readouterr().err


# ============================================================================
# Running ngspice
# ============================================================================

@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """An ngspice on PATH that prints the given lines and exits with status."""
    kit = tmp_path / "pdk" / command.KIT / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit start-up\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}:{Path(sys.executable).parent}:/usr/bin:/bin")

    def install(lines, status):
        script = tools / "ngspice"
        printed = "".join(f"echo '{line}'\n" for line in lines)
        script.write_text(f"#!/bin/sh\n{printed}exit {status}\n")
        script.chmod(0o755)
    return install


@pytest.mark.parametrize("status", [0, 1])
def test_run_names_a_time_step_too_small_whatever_the_status(fake_ngspice, tmp_path, status):
    fake_ngspice(["No. of Data Rows : 1152",
                  "doAnalyses: TRAN:  Timestep too small; time = 1.84768e-05",
                  "tran simulation(s) aborted"], status)
    with pytest.raises(BenchError, match="Timestep too small") as caught:
        command.run("before", "* deck\n.end\n", tmp_path / "run")
    assert ("exited with 1" in str(caught.value)) == (status == 1)
    assert (tmp_path / "run" / "before.log").is_file()


def test_run_without_error_lines_reports_the_status(fake_ngspice, tmp_path):
    fake_ngspice(["segmentation fault"], 139)
    with pytest.raises(BenchError, match=r"exited with 139, see"):
        command.run("case", "* deck\n.end\n", tmp_path / "run")


def test_clean_run_returns_its_output(fake_ngspice, tmp_path):
    fake_ngspice(["vdd_peak_v = 1.85"], 0)
    assert command.run("case", "* deck\n.end\n", tmp_path / "run") == "vdd_peak_v = 1.85\n"
