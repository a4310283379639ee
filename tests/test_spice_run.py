# ----------------------------------------------------------------------------
# test_spice_run.py  kit folder and failing simulator runs
# ----------------------------------------------------------------------------

import pytest

import spice_run

Error = spice_run.SpiceError


def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


def deck(tmp_path):
    path = tmp_path / "case.sp"
    path.write_text("title\n.end\n")
    return path


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(Error, match="nokit"):
        spice_run.kit_dir(tmp_path, "nokit")


def test_clean_run_returns_stdout_and_writes_log(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'trip 0.10 0.0605'")
    assert spice_run.run(deck(tmp_path), ngspice, 5) == "trip 0.10 0.0605\n"
    assert (tmp_path / "case.log").read_text() == "trip 0.10 0.0605\n"


def test_exit_status_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "exit 1")
    with pytest.raises(Error, match="exited with 1"):
        spice_run.run(deck(tmp_path), ngspice, 5)


@pytest.mark.parametrize("message", [
    "Error: unknown subckt: xlvn013",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "tran simulation(s) aborted",
])
def test_error_message_fails_despite_exit_zero(tmp_path, message):
    ngspice = fake_ngspice(tmp_path, f"echo '{message}' >&2\nexit 0")
    with pytest.raises(Error):
        spice_run.run(deck(tmp_path), ngspice, 5)


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(Error, match="not found"):
        spice_run.run(deck(tmp_path), str(tmp_path / "absent"), 5)


def test_time_out_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "exec sleep 5")
    with pytest.raises(Error, match="timed out"):
        spice_run.run(deck(tmp_path), ngspice, 0.2)


@pytest.mark.parametrize("text, value", [("1.5e-3", 1.5e-3), ("-2", -2.0)])
def test_parse_number(text, value):
    assert spice_run.parse_number(text, "line") == value


@pytest.mark.parametrize("text", ["abc", "nan", "inf"])
def test_parse_number_fails(text):
    with pytest.raises(Error):
        spice_run.parse_number(text, f"x {text}")
