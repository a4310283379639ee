#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_profile.py  run time of every tool run, by bench
# ----------------------------------------------------------------------------
"""Time of every tool run that signoff started, read from its run folders.

signoff writes LOG.cmd with the command line just before it starts a tool,
and the tool's output into LOG, which is last written when the tool ends.
The time between the two is the run's wall time. Every ngspice run here
has one thread, so on a machine with a core a run it is the run's
processor time too.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet import rst_table                          # noqa: E402

MARK = ".signoff"
COMMAND = ".cmd"

# A planted fault runs signoff again with its output inside the fault's
# folder. Its runs are read there, so the outer run is not counted twice.
NESTED = re.compile(r"\bsignoff\s+(run|sim)\b.*\s--out\s")


class ProfileError(Exception):
    pass


# ============================================================================
# Run folders
# ============================================================================

def output_folders(roots):
    """Every signoff output folder under the roots, by name."""
    folders = {}
    for root in map(Path, roots):
        if not root.is_dir():
            raise ProfileError(f"{root}: no such folder")
        found = sorted(mark.parent for mark in root.rglob(MARK) if mark.is_file())
        found = [folder for folder in found
                 if not any(other != folder and folder.is_relative_to(other) for other in found)]
        if not found:
            raise ProfileError(f"{root}: no signoff output folder")
        for folder in found:
            if folder.name in folders:
                raise ProfileError(f"two output folders named {folder.name}")
            folders[folder.name] = folder
    return folders


def part(relative):
    """The bench, fault or tool step that a run belongs to."""
    parts = relative.parts
    if len(parts) > 2 and parts[0] == "spec":
        return f"bench {parts[1]}"
    if len(parts) > 2 and parts[0] == "faults":
        return f"fault {parts[1]}"
    return parts[0] if len(parts) > 1 else "top"


def runs(folder):
    """(part, run folder, seconds) of every tool run in one output folder.
    A bench's post-processing runs in the folder of its deck, so the two
    count as one run."""
    found = []
    for command in sorted(folder.rglob("*" + COMMAND)):
        if NESTED.search(command.read_text()):
            continue
        log = command.with_name(command.name[:-len(COMMAND)])
        if not log.is_file():
            raise ProfileError(f"{command}: the run wrote no {log.name}")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise ProfileError(f"{log} is older than its command line")
        found.append((part(command.relative_to(folder)), command.parent, seconds))
    if not found:
        raise ProfileError(f"{folder}: no tool run")
    return found


# ============================================================================
# Table
# ============================================================================

def profile(folders):
    """Rows of (configuration, part, runs, seconds), longest first, and the total."""
    rows = []
    for name, folder in folders.items():
        places, totals = {}, {}
        for group, place, seconds in runs(folder):
            places.setdefault(group, set()).add(place)
            totals[group] = totals.get(group, 0.0) + seconds
        rows += [(name, group, len(places[group]), totals[group]) for group in totals]
    rows.sort(key=lambda row: -row[3])
    return rows, sum(row[3] for row in rows)


def table(rows, total):
    header = ("Configuration", "Part", "Runs", "Seconds", "Mean, s", "Share")
    lines = [(name, group, str(count), f"{seconds:.0f}", f"{seconds / count:.1f}",
              f"{100 * seconds / total:.1f} %") for name, group, count, seconds in rows]
    lines.append(("all", "", str(sum(row[2] for row in rows)), f"{total:.0f}", "", "100 %"))
    return rst_table(header, lines).rstrip("\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("roots", nargs="+", help="folders that hold signoff output folders")
    args = parser.parse_args(argv)
    try:
        rows, total = profile(output_folders(args.roots))
    except ProfileError as error:
        print(f"cpu_profile.py: {error}", file=sys.stderr)
        return 1
    print(table(rows, total))
    return 0


if __name__ == "__main__":
    sys.exit(main())
