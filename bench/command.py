# ----------------------------------------------------------------------------
# command.py  decks and ngspice runs of the command benches
# ----------------------------------------------------------------------------
"""Shared part of the command benches that signoff starts once a corner.

signoff sets the corner in SIGNOFF_* variables and writes the models and the
listed cells to $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The upper levels of the
clamp (railclamp, clamp_array) are not listed cells, so decks include them
from netlist/. signoff reads every line of the form "name = value", on stdout
or stderr, as a figure, so only figures are printed in that form.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
NETLIST_DIR = ROOT / "netlist"
UPPER_LEVELS = ("railclamp.spice", "clamp_array.spice")

ERROR_LINE = re.compile(r"^\s*(error|fatal)|aborted|timestep too small|no such vector",
                        re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class BenchError(Exception):
    pass


# ============================================================================
# Corner
# ============================================================================

def corner():
    """The corner of this run, as signoff sets it."""
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")
    missing = [f"SIGNOFF_{name}" for name in names
               if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("not started by signoff, missing " + ", ".join(missing))

    setting = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("vdd", "temp"):
        setting[name] = number(setting[name], f"SIGNOFF_{name.upper()}")
    for name in ("dir", "header", "netlist"):
        setting[name] = Path(setting[name])
    for name in ("header", "netlist"):
        if not setting[name].is_file():
            raise BenchError(f"{setting[name]} not found")
    return setting


# ============================================================================
# Decks
# ============================================================================

def deck(title, body, setting, upper=UPPER_LEVELS):
    """A whole deck: title, corner, cells, upper levels, then the body."""
    lines = [title, f".include {setting['header']}",
             f".include {setting['netlist']}"]
    for name in upper:
        path = NETLIST_DIR / name
        if not path.is_file():
            raise BenchError(f"{path} not found")
        lines.append(f".include {path}")
    return "\n".join(lines + ["", body.strip("\n"), ".end", ""])


def deck_file(path, setting):
    """A plain bench deck of the project with its own includes of netlist/
    replaced by the corner, the cells and the upper levels."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise BenchError(f"{path} has no title line")
    body = [line for line in lines[1:]
            if not re.match(r"^\s*\.include\s+\S*netlist/", line, re.IGNORECASE)]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return deck(lines[0], "\n".join(body), setting)


# ============================================================================
# Running ngspice
# ============================================================================

def kit_spiceinit():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise BenchError(f"{path} not found")
    return path


def install_spiceinit(folder):
    """Copy the kit's .spiceinit into folder once, by rename, because an
    ngspice of a neighbouring run may be reading it."""
    target = Path(folder) / ".spiceinit"
    text = kit_spiceinit().read_text()
    if target.is_file() and target.read_text() == text:
        return
    spare = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    spare.write_text(text)
    os.replace(spare, target)


def run(name, text, folder):
    """Run one deck in batch mode in folder and return its stdout.

    The kit's .spiceinit loads the OSDI devices and builds their paths from
    PDK, which the calling shell may set to another kit.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    install_spiceinit(folder)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found")

    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            env=dict(os.environ, PDK=KIT),
                            capture_output=True, text=True, check=False)
    log_path.write_text(result.stdout + result.stderr)

    # The first error line goes into the message, so that a caller can tell a
    # time step too small from other failures whatever the exit status.
    errors = [line.strip() for line in (result.stdout + "\n" + result.stderr).splitlines()
              if ERROR_LINE.search(line)]
    if result.returncode != 0:
        cause = f" ({errors[0]})" if errors else ""
        raise BenchError(f"{name}: ngspice exited with {result.returncode}{cause}, "
                         f"see {log_path}")
    if errors:
        raise BenchError(f"{name}: {errors[0]}, see {log_path}")
    return result.stdout


# ============================================================================
# Values
# ============================================================================

def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"not a number in {where}: {text!r}") from error
    if not math.isfinite(value):
        raise BenchError(f"not finite in {where}: {text!r}")
    return value


def values(stdout, names, where):
    """The named values printed as "name = value", each exactly once."""
    found = {}
    for line in stdout.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise BenchError(f"{where}: {match.group(1)} printed twice")
        found[match.group(1)] = number(match.group(2), where)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: missing " + ", ".join(missing))
    return found


def table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, by the names of its header."""
    if not Path(path).is_file():
        raise BenchError(f"{path}: no such table")
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data")
    names = lines[0]
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: a column name is repeated")
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if len(line) != len(names):
            raise BenchError(f"{path}: expected {len(names)} fields a line")
        for name, field in zip(names, line):
            columns[name].append(number(field, path))
    return columns


def sim_table(out_dir, bench, run, name):
    """A table that a command wrote into its run folder under signoff sim."""
    return Path(out_dir) / "spec" / bench / run / name


def check_runs(out_dir, bench, name):
    """Fail when a run of a bench under signoff sim left no table of that name.

    signoff sim empties the run folders first, and a command that fails
    writes no table, so a run without its table failed, whatever the exit
    status of the sim that made it.
    """
    runs = Path(out_dir) / "spec" / bench
    failed = sorted(folder.name for folder in runs.glob("*/")
                    if folder.is_dir() and not (folder / name).is_file())
    if failed:
        raise BenchError(f"{bench} failed at {', '.join(failed)}, see command.log of each")


def gather_tables(out_dirs, bench, name, read):
    """Rows of the table that every run of a bench wrote, over one or more
    output folders of signoff sim, each table read by read(path)."""
    rows = []
    for out_dir in out_dirs:
        check_runs(out_dir, bench, name)
        paths = sorted((Path(out_dir) / "spec" / bench).glob(f"*/{name}"))
        if not paths:
            raise BenchError(f"{out_dir}: no run of {bench}")
        for path in paths:
            rows += read(path)
    return rows


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def gather_main(arguments, simulate, table, script, end="\n"):
    """Entry of a characterisation command: no arguments simulate under
    signoff, and "gather OUT_DIR..." prints the table of earlier runs."""
    if not arguments:
        return main(simulate)
    if arguments[0] == "gather" and len(arguments) > 1:
        return main(lambda: print(table(arguments[1:]), end=end))
    print(f"usage: {script} [gather OUT_DIR...]", file=sys.stderr)
    return 2


def main(body):
    """Run body() and turn a BenchError into a message and exit status 1."""
    try:
        body()
    except BenchError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        return 1
    return 0
