# ----------------------------------------------------------------------------
# test_cpu_profile.py  run times read from signoff run folders
# ----------------------------------------------------------------------------

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("cpu_profile", ROOT / "scripts" / "cpu_profile.py")
cpu_profile = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_profile)

START = 1_700_000_000.0


def tool_run(folder, log, start, seconds, line="cd here && ngspice -b run.sp"):
    """A command line written at start and its log last written seconds later."""
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{log}.cmd"
    command.write_text(line + "\n")
    os.utime(command, (start, start))
    if seconds is not None:
        (folder / log).write_text("done\n")
        os.utime(folder / log, (start + seconds, start + seconds))


def output_folder(root, name):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / ".signoff").write_text("")
    return folder


# ============================================================================
# Runs
# ============================================================================

def test_seconds_are_summed_by_bench(tmp_path):
    folder = output_folder(tmp_path, "railclamp")
    tool_run(folder / "spec" / "release" / "tt_rsrc_1", "run.log", START, 3.0)
    tool_run(folder / "spec" / "release" / "tt_rsrc_1", "post.log", START + 3, 0.5)
    tool_run(folder / "spec" / "release" / "tt_rsrc_24", "run.log", START, 5.0)
    tool_run(folder / "spec" / "idd" / "tt", "run.log", START, 2.0)

    rows, total = cpu_profile.profile({"railclamp": folder})
    assert rows == [("railclamp", "bench release", 2, pytest.approx(8.5)),
                    ("railclamp", "bench idd", 1, pytest.approx(2.0))]
    assert total == pytest.approx(10.5)


def test_longest_part_comes_first_in_either_order(tmp_path):
    for name, (first, second) in (("a", (1.0, 9.0)), ("b", (9.0, 1.0))):
        folder = output_folder(tmp_path, name)
        tool_run(folder / "spec" / "glitch" / "tt", "run.log", START, first)
        tool_run(folder / "spec" / "ontime" / "tt", "run.log", START, second)
        rows, _ = cpu_profile.profile({name: folder})
        assert [row[3] for row in rows] == [pytest.approx(9.0), pytest.approx(1.0)]


def test_faults_and_tool_steps_are_parts_of_their_own(tmp_path):
    folder = output_folder(tmp_path, "railclamp")
    tool_run(folder / "faults" / "array_half" / "spec" / "pulse_1a" / "ss_hot", "run.log", START, 4.0)
    tool_run(folder / "faults" / "array_half", "build.log", START, 1.0)
    tool_run(folder / "cells" / "driver", "extract.log", START, 2.0)

    rows, _ = cpu_profile.profile({"railclamp": folder})
    assert {row[1]: (row[2], row[3]) for row in rows} == {
        "fault array_half": (2, pytest.approx(5.0)), "cells": (1, pytest.approx(2.0))}


def test_signoff_run_of_a_fault_is_not_counted_twice(tmp_path):
    folder = output_folder(tmp_path, "railclamp")
    fault = folder / "faults" / "pulldown_undelayed"
    tool_run(fault, "run.log", START, 75.0,
             "cd /var/tmp/copy/main && /opt/signoff/bin/signoff run signoff/railclamp.toml "
             f"--only =spec --out {fault}/run -j 1")
    tool_run(fault, "build.log", START, 2.0, "cd /var/tmp/copy/main && bash -c 'make restorer'")
    for corner in ("tt", "ss_cold"):
        tool_run(fault / "run" / "spec" / "release" / f"{corner}_rsrc_24", "run.log", START, 12.0)

    rows, total = cpu_profile.profile({"railclamp": folder})
    assert rows == [("railclamp", "fault pulldown_undelayed", 3, pytest.approx(26.0))]
    assert total == pytest.approx(26.0)


def test_nested_output_folders_belong_to_the_outer_one(tmp_path):
    outer = output_folder(tmp_path, "railclamp")
    output_folder(outer / "faults", "gate_tied_low")
    tool_run(outer / "spec" / "idd" / "tt", "run.log", START, 1.0)
    assert list(cpu_profile.output_folders([tmp_path])) == ["railclamp"]


def test_table_ends_with_the_total(tmp_path):
    folder = output_folder(tmp_path, "sim")
    tool_run(folder / "spec" / "idd" / "tt", "run.log", START, 30.0)
    tool_run(folder / "spec" / "glitch" / "tt", "run.log", START, 10.0)
    text = cpu_profile.table(*cpu_profile.profile({"sim": folder}))
    lines = text.splitlines()
    assert lines[3].split()[:5] == ["sim", "bench", "idd", "1", "30"]
    assert lines[3].endswith("75.0 %")
    assert lines[-2].split() == ["all", "2", "40", "100", "%"]


# ============================================================================
# Broken folders
# ============================================================================

def test_run_without_its_log_fails(tmp_path):
    folder = output_folder(tmp_path, "railclamp")
    tool_run(folder / "spec" / "idd" / "tt", "run.log", START, None)
    with pytest.raises(cpu_profile.ProfileError, match="wrote no run.log"):
        cpu_profile.profile({"railclamp": folder})


def test_log_older_than_its_command_fails(tmp_path):
    folder = output_folder(tmp_path, "railclamp")
    tool_run(folder / "spec" / "idd" / "tt", "run.log", START, -2.0)
    with pytest.raises(cpu_profile.ProfileError, match="older"):
        cpu_profile.profile({"railclamp": folder})


def test_folder_without_runs_fails(tmp_path):
    folder = output_folder(tmp_path, "railclamp")
    with pytest.raises(cpu_profile.ProfileError, match="no tool run"):
        cpu_profile.profile({"railclamp": folder})


def test_missing_or_unmarked_root_fails(tmp_path):
    with pytest.raises(cpu_profile.ProfileError, match="no such folder"):
        cpu_profile.output_folders([tmp_path / "absent"])
    (tmp_path / "plain").mkdir()
    with pytest.raises(cpu_profile.ProfileError, match="no signoff output folder"):
        cpu_profile.output_folders([tmp_path / "plain"])


def test_command_line_exits_non_zero_on_a_broken_folder(tmp_path, capsys):
    assert cpu_profile.main([str(tmp_path / "absent")]) == 1
    assert "no such folder" in capsys.readouterr().err
