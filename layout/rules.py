#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py  substrate tie reach and wide-metal spacing
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ============================================================================
# Layers and limits
# ============================================================================

# GDS layer/datatype pairs of the kit's layer table (manual chapter 2)
ACTIV       = (1, 0)
NSD         = (7, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
IND         = (27, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL       = (46, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

TIE_REACH_UM = 20.0

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3,
          "Metal4": METAL4, "Metal5": METAL5, "TopMetal2": TOPMETAL2}

# rule       layer        wider than  run above  min space  (um)
# M1.e, M1.f follow manual 5.16, Mn.e, Mn.f 5.17 and TM2.bR 5.25.
SPACING = [
    ("M1.e",   "Metal1",     0.30,       1.0,       0.22),
    ("M1.f",   "Metal1",    10.0,       10.0,       0.60),
    ("M2.e",   "Metal2",     0.39,       1.0,       0.24),
    ("M2.f",   "Metal2",    10.0,       10.0,       0.60),
    ("M3.e",   "Metal3",     0.39,       1.0,       0.24),
    ("M3.f",   "Metal3",    10.0,       10.0,       0.60),
    ("M4.e",   "Metal4",     0.39,       1.0,       0.24),
    ("M4.f",   "Metal4",    10.0,       10.0,       0.60),
    ("M5.e",   "Metal5",     0.39,       1.0,       0.24),
    ("M5.f",   "Metal5",    10.0,       10.0,       0.60),
    ("TM2.bR", "TopMetal2",  5.0,       50.0,       5.00),
]

# Every drawn block has devices and first-metal wiring, so a file without
# either is taken as broken. The upper metals may be absent.
REQUIRED = {"Activ": ACTIV, "Metal1": METAL1}

# The disc that grows the ties is a polygon inscribed in the true circle, so
# a reach is never understated and is overstated by under 0.01 % (2 nm at 20 um).
DISC_SIDES = 256


class RuleError(Exception):
    pass

# ============================================================================
# Reading
# ============================================================================


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError("no such file")
    if path.stat().st_size == 0:
        raise RuleError("empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RuleError(f"cannot read: {error}") from None
    tops = layout.top_cells()
    if not tops:
        raise RuleError("no top cell")
    if len(tops) > 1:
        raise RuleError("more than one top cell: " + " ".join(cell.name for cell in tops))
    return layout, tops[0]


def flat(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return value * layout.dbu


def dbu(layout, value_um):
    return round(value_um / layout.dbu)

# ============================================================================
# LU.b
# ============================================================================

# Manual 7.2.2 LU.b with the derived layers of 4.2:
#   PWell          NOT (NWell OR PWell:block) OR PWell:drawing
#   nSD            NOT (pSD OR nSD:block) OR nSD:drawing
#   N+Activ        Activ AND nSD, gate channels included
#   substrate tie  (Activ AND pSD) inside PWell, whole polygons only
# Every part of N+Activ in PWell must lie within 20 um of a tie. A tie
# needs no contact here.


def disc(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
                       for k in range(DISC_SIDES)])


def beyond(area, ties, radius):
    if radius <= 0:
        return area - ties
    return area - ties.minkowski_sum(disc(radius))


def reach(area, ties, low, high):
    """Smallest distance in dbu, within one dbu, over which the ties cover area."""
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(area, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def tie_reach(layout, top):
    def layer(pair):
        return flat(layout, top, pair)

    activ = layer(ACTIV)
    chip = db.Region(top.bbox().enlarged(dbu(layout, 1.0)))
    pwell = (chip - layer(NWELL) - layer(PWELL_BLOCK)) + layer(PWELL)
    nsd = (activ - layer(PSD) - layer(NSD_BLOCK)) + (activ & layer(NSD))
    n_plus = (nsd & pwell).merged()
    ties = (activ & layer(PSD)).merged().inside(pwell)

    limit = dbu(layout, TIE_REACH_UM)
    if n_plus.is_empty():
        return None, []
    if ties.is_empty():
        return math.inf, [(area.bbox(), math.inf) for area in n_plus.each()]

    box = n_plus.bbox() + ties.bbox()
    longest = math.ceil(1.01 * math.hypot(box.width(), box.height())) + 1
    far = beyond(n_plus, ties, limit)
    if far.is_empty():
        return reach(n_plus, ties, -1, limit), []
    areas = [(area.bbox(), reach(db.Region(area), ties, limit, longest)) for area in far.each()]
    return max(distance for _, distance in areas), areas

# ============================================================================
# Wide-metal spacing
# ============================================================================

# Gaps come from a shielded space check in projection metrics, so each one
# lies between two facing edges. A gap counts only where one of its edges
# lies on the wide part of a line, which is what is left after shrinking and
# regrowing the metal by half the width limit. The run is the length, along
# the edges, of the merged gaps beside that wide part, so a neighbour with a
# small jog still has one run. TM2.bR is not checked in IND regions.


def unit(edge):
    length = edge.length()
    return edge.dx() / length, edge.dy() / length


def span(edge, along):
    ends = [edge.p1.x * along[0] + edge.p1.y * along[1],
            edge.p2.x * along[0] + edge.p2.y * along[1]]
    return min(ends), max(ends)


def band(along, low, high, box):
    """The strip between positions low and high along a direction, across box."""
    normal = (-along[1], along[0])
    centre = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
    offset = centre[0] * normal[0] + centre[1] * normal[1]
    half = box.width() + box.height()
    corners = [(low, offset - half), (high, offset - half), (high, offset + half), (low, offset + half)]
    return db.Polygon([db.Point(round(t * along[0] + n * normal[0]), round(t * along[1] + n * normal[1]))
                       for t, n in corners])


def wide_gaps(metal, wide, space):
    """Gap parts beside the wide part, as (region, space) grouped by direction."""
    border = wide.edges()
    groups = {}
    for pair in metal.space_check(space, False, db.Metrics.Projection).each():
        along = unit(pair.first)
        if along[0] < 0 or (along[0] == 0 and along[1] < 0):
            along = (-along[0], -along[1])
        first_low, first_high = span(pair.first, along)
        second_low, second_high = span(pair.second, along)
        low, high = max(first_low, second_low), min(first_high, second_high)
        gap = db.Region(pair.polygon(0))
        for edge in (db.Edges([pair.first, pair.second]) & border).each():
            part_low, part_high = span(edge, along)
            part_low, part_high = max(part_low, low), min(part_high, high)
            if part_high > part_low:
                part = gap & db.Region(band(along, part_low, part_high, pair.bbox()))
                key = round(math.degrees(math.atan2(along[1], along[0])), 1)
                groups.setdefault(key, (along, []))[1].append((part, pair.distance()))
    return groups.values()


def spacing(layout, top, metals, rule):
    name, level, width, run, space = rule
    metal = metals[level]
    half = dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    ind = flat(layout, top, IND) if name == "TM2.bR" else db.Region()

    found = []
    for along, parts in wide_gaps(metal, wide, dbu(layout, space)):
        gaps = db.Region()
        for part, _ in parts:
            gaps += part
        for piece in (gaps - ind).merged().each():
            ends = [point.x * along[0] + point.y * along[1] for point in piece.each_point_hull()]
            length = max(ends) - min(ends)
            if length <= dbu(layout, run) + 0.5:
                continue
            inside = db.Region(piece)
            closest = min(distance for part, distance in parts if not part.overlapping(inside).is_empty())
            found.append((piece.bbox().center(), um(layout, closest), um(layout, length)))
    return found

# ============================================================================
# Files
# ============================================================================


def check(path):
    """Violation lines and the summary of one GDS; RuleError if it cannot be judged."""
    layout, top = read_top(path)
    for label, pair in REQUIRED.items():
        if flat(layout, top, pair).is_empty():
            raise RuleError(f"no {label} in top cell {top.name}")

    lines = []
    worst, areas = tie_reach(layout, top)
    for box, distance in areas:
        centre = box.center()
        if math.isinf(distance):
            text = "no substrate tie in the layout"
        else:
            text = f"reach {um(layout, distance):.3f} um > {TIE_REACH_UM:g} um"
        lines.append(f"LU.b: {path}: x {um(layout, centre.x):.3f} y {um(layout, centre.y):.3f}: {text}, "
                     f"{um(layout, box.width()):.2f} x {um(layout, box.height()):.2f} um beyond")

    if worst is None:
        summary = ["LU.b no N+ area in PWell"]
    elif math.isinf(worst):
        summary = ["LU.b no substrate tie"]
    else:
        summary = [f"LU.b reach {um(layout, worst):.3f} um"]

    metals = {level: flat(layout, top, pair) for level, pair in METALS.items()}
    for rule in SPACING:
        found = spacing(layout, top, metals, rule)
        for centre, space, length in found:
            lines.append(f"{rule[0]}: {path}: x {um(layout, centre.x):.3f} y {um(layout, centre.y):.3f}: "
                         f"space {space:.3f} um < {rule[4]:g} um over a run of {length:.3f} um")
        if found:
            summary.append(f"{rule[0]} {min(space for _, space, _ in found):.3f} um")

    verdict = "fail" if lines else "pass"
    summary.insert(0, f"{len(lines)} violations")
    return lines, f"{path}: {verdict}, " + ", ".join(summary)


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on GDS files.")
    parser.add_argument("gds", nargs="+", help="GDS files, each with one top cell")
    args = parser.parse_args()

    status = 0
    for path in args.gds:
        try:
            lines, summary = check(path)
        except RuleError as error:
            print(f"{path}: error, {error}")
            status = 2
            continue
        for line in lines:
            print(line)
        print(summary)
        if lines and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
