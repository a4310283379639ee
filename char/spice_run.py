# ----------------------------------------------------------------------------
# spice_run.py  kit folder and batch ngspice runs
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
ERROR_LINE = re.compile(r"^\s*(error|fatal)|aborted|timestep too small", re.IGNORECASE)


class SpiceError(Exception):
    pass


def kit_dir(pdk_root, kit=KIT):
    ngspice_dir = Path(pdk_root) / kit / "libs.tech" / "ngspice"
    for needed in (ngspice_dir / ".spiceinit", ngspice_dir / "models"):
        if not needed.exists():
            raise SpiceError(f"{needed} not found")
    return ngspice_dir


def prepare(run_dir, ngspice):
    """Check the kit and the simulator, and give run_dir the kit's .spiceinit."""
    if "PDK_ROOT" not in os.environ:
        raise SpiceError("PDK_ROOT is not set")
    ngspice_dir = kit_dir(os.environ["PDK_ROOT"])
    if shutil.which(ngspice) is None:
        raise SpiceError(f"{ngspice} not found")
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ngspice_dir / ".spiceinit", run_dir / ".spiceinit")
    return ngspice_dir


def run(deck_path, ngspice, timeout_s):
    """Run one deck in batch mode in its own folder and return its stdout."""
    deck_path = Path(deck_path)
    name = deck_path.stem
    log_path = deck_path.with_suffix(".log")
    log_path.unlink(missing_ok=True)

    # PDK is set here because .spiceinit builds the OSDI paths from it, and
    # the calling shell may name another kit.
    environment = dict(os.environ, PDK=KIT)
    try:
        result = subprocess.run([ngspice, "-b", deck_path.name], cwd=deck_path.parent,
                                env=environment, capture_output=True, text=True,
                                timeout=timeout_s, check=False)
    except FileNotFoundError as error:
        raise SpiceError(f"{ngspice} not found") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice timed out after {timeout_s} s") from error
    log_path.write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    for line in (result.stdout + "\n" + result.stderr).splitlines():
        if ERROR_LINE.search(line):
            raise SpiceError(f"{name}: {line.strip()}, see {log_path}")
    return result.stdout


def parse_number(text, line):
    try:
        value = float(text)
    except ValueError as error:
        raise SpiceError(f"unparsed line: {line!r}") from error
    if not math.isfinite(value):
        raise SpiceError(f"value not finite: {line!r}")
    return value
