#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py  joins the fingers of an extracted MOS device
# ----------------------------------------------------------------------------
"""Merge the per-finger MOS instances of an extracted subcircuit.

Magic writes every finger of a multi-finger transistor as its own instance.
Fingers that share model, gate, bulk, length, finger width and the pair of
source and drain nets are one device, written back with the summed width,
ng set to the finger count and the junction areas and perimeters summed on
the side where each finger's net lies. Every other line is kept as it is.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"cannot read the number {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)

# ============================================================================
# Instances
# ============================================================================


def parse_mos(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a MOS line, else None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].lower().startswith("x"):
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) != 5 or positional[4] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, text = field.split("=", 1)
            parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"{fields[0]}: no {key}")
    return fields[0], positional[:4], positional[4], parameters


def merge(devices):
    """One instance line for a group of fingers of one device."""
    name, (drain, gate, source, bulk), model, first = devices[0]
    total = {"w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for _, (finger_drain, _, _, _), _, parameters in devices:
        ng = int(value(parameters.get("ng", "1")))
        total["w"] += value(parameters["w"])
        total["ng"] += ng
        same = finger_drain == drain
        for key, mirror in (("ad", "as"), ("pd", "ps")):
            near = parameters.get(key if same else mirror, "0")
            far = parameters.get(mirror if same else key, "0")
            total[key] += value(near)
            total[mirror] += value(far)
    kept = [f"{key}={text}" for key, text in first.items()
            if key not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m")]
    sizes = [f"w={total['w']:.6g}", f"l={first['l']}", f"ng={total['ng']}"]
    junctions = [f"{key}={total[key]:.6g}" for key in ("ad", "as", "pd", "ps")]
    return " ".join([name, drain, gate, source, bulk, model] + sizes + junctions + kept)


def merge_text(text):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    groups = {}
    output = []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            output.append(line)
            continue
        _, (drain, gate, source, bulk), model, parameters = device
        if "m" in parameters and value(parameters["m"]) != 1:
            raise MergeError(f"{device[0]}: m other than 1 is not merged")
        finger = value(parameters["w"]) / int(value(parameters.get("ng", "1")))
        key = (model, gate, bulk, frozenset((drain, source)),
               round(value(parameters["l"]) * 1e9), round(finger * 1e9))
        if key not in groups:
            groups[key] = []
            output.append(key)
        groups[key].append(device)
    text = "\n".join(merge(groups[item]) if isinstance(item, tuple) else item
                     for item in output) + "\n"
    note = "* fingers merged by scripts/merge_fingers.py\n"
    return note + text, len(groups), sum(map(len, groups.values()))

# ============================================================================
# Command
# ============================================================================


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extracted subcircuit")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    source = Path(args.netlist)
    try:
        if not source.is_file():
            raise MergeError(f"{source}: no such netlist")
        text, devices, fingers = merge_text(source.read_text())
    except MergeError as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"merge_fingers.py: {fingers} MOS instances into {devices} devices, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
