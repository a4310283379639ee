#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# firing.py  on-time, refires and on-state supply of a clamp
# ----------------------------------------------------------------------------
"""Read an ngspice wrdata table and print firing figures of each clamp.

A clamp is on while its gate is above half of its own VDD. Each clamp is
given as LABEL:VDD:GATE, the column names of the table, where an empty LABEL
drops the suffix. For every clamp it prints ontime_LABEL_us (from --start to
the last fall of the gate), refires_LABEL (firings after the first) and, over
all clamps, vdd_on_min_v (lowest VDD while on, after --settle). With --floor
the gate must also exceed that level, so that the undefined logic levels of a
supply near 0.1 V during power-up are not taken for a firing.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import command  # noqa: E402

# ============================================================================
# Table
# ============================================================================


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    at least two rows of it, in rising time."""
    try:
        columns = command.table(path)
    except command.BenchError as error:
        raise MeasureError(str(error)) from None
    time = next(iter(columns.values()))
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name!r} in the table")
    return table[name]

# ============================================================================
# Firings
# ============================================================================


def firings(time, vdd, gate, floor=0.0):
    """Intervals (start, end) during which gate > max(vdd / 2, floor), with linear crossings."""
    intervals = []
    level = [g - max(v / 2, floor) for g, v in zip(gate, vdd)]
    start = time[0] if level[0] > 0 else None
    for index in range(1, len(time)):
        before, after = level[index - 1], level[index]
        if (before > 0) == (after > 0):
            continue
        share = before / (before - after)
        crossing = time[index - 1] + share * (time[index] - time[index - 1])
        if after > 0:
            start = crossing
        else:
            intervals.append((start, crossing))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


def vdd_on_min(time, vdd, intervals, settle):
    """Lowest VDD inside the firing intervals, after the settle time."""
    lowest = None
    for start, end in intervals:
        for t, v in zip(time, vdd):
            if t >= max(start, settle) and t <= end:
                lowest = v if lowest is None else min(lowest, v)
    return lowest


def figures(table, clamps, start, settle, floor=0.0):
    time = column(table, next(iter(table)))
    result = {}
    lowest = None
    for label, vdd_name, gate_name in clamps:
        vdd = column(table, vdd_name)
        gate = column(table, gate_name)
        intervals = firings(time, vdd, gate, floor)
        if intervals and intervals[-1][1] >= time[-1]:
            print(f"firing.py: {label or 'clamp'} still on at the end of the run,"
                  " so its on-time is a lower bound", file=sys.stderr)
        last_fall = intervals[-1][1] if intervals else start
        suffix = f"_{label}" if label else ""
        result[f"ontime{suffix}_us"] = (last_fall - start) * 1e6
        result[f"refires{suffix}"] = max(len(intervals) - 1, 0)
        level = vdd_on_min(time, vdd, intervals, settle)
        if level is not None:
            lowest = level if lowest is None else min(lowest, level)
    if lowest is not None:
        result["vdd_on_min_v"] = lowest
    return result

# ============================================================================
# Command
# ============================================================================


def parse_clamp(text):
    parts = text.split(":")
    if len(parts) != 3 or not all(parts[1:]):
        raise argparse.ArgumentTypeError(f"expected LABEL:VDD:GATE, got {text!r}")
    return tuple(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--clamp", type=parse_clamp, action="append", required=True)
    parser.add_argument("--start", type=float, default=0.0, help="stress start, s")
    parser.add_argument("--settle", type=float, default=0.0, help="ignore VDD before this, s")
    parser.add_argument("--floor", type=float, default=0.0,
                        help="least gate voltage of a firing, V (for supplies far below VDD)")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.table
    try:
        result = figures(read_table(path), args.clamp, args.start, args.settle, args.floor)
    except MeasureError as error:
        print(f"firing.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
