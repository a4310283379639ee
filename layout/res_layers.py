#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# res_layers.py  resistor marker layers added to Magic's GDS
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

GATPOLY  = (5, 0)
NSD      = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

# pSD, nSD and the EXTBlock of the contact heads overlap the poly by this much
HEAD_ENCLOSURE_UM = 0.18

KINDS = ("rhigh", "rppd")


def fail(message):
    print(f"res_layers: {message}", file=sys.stderr)
    sys.exit(1)


def read_layout(path):
    if not os.path.isfile(path):
        fail(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    if not layout.top_cells():
        fail(f"{path} holds no cell")
    return layout


# Magic writes no device name, so the kind comes from the cell name, which
# must begin with rhigh or rppd as magic::gencell names its cells.
def resistor_kind(cell):
    kind = cell.name.split("_")[0]
    if kind not in KINDS:
        fail(f"cell {cell.name} holds a resistor body, but its name begins with neither rhigh nor rppd")
    return kind


def mark_cell(layout, cell, kind):
    layer = {key: layout.layer(*pair) for key, pair in
             (("poly", GATPOLY), ("nsd", NSD), ("salblock", SALBLOCK),
              ("extblock", EXTBLOCK), ("body", POLYRES))}
    grow = round(HEAD_ENCLOSURE_UM / layout.dbu)

    bodies   = db.Region(cell.shapes(layer["body"])).merged()
    heads    = db.Region(cell.shapes(layer["poly"])).merged().interacting(bodies)
    salblock = db.Region(cell.shapes(layer["salblock"])).merged().interacting(bodies)
    if heads.is_empty() or salblock.is_empty():
        fail(f"resistor in cell {cell.name} has no poly heads or no SalBlock")

    # EXTBlock follows the SalBlock over the body and grows each contact
    # head by 0.18 um, as the kit's PCells draw it
    extblock = (salblock + heads.sized(grow)).merged()
    cell.shapes(layer["extblock"]).clear()
    cell.shapes(layer["extblock"]).insert(extblock)

    # nSD of rhigh is identical to its pSD (rule Rhi.b)
    if kind == "rhigh":
        cell.shapes(layer["nsd"]).clear()
        cell.shapes(layer["nsd"]).insert((bodies + heads).sized(grow).merged())


def placed(layout, cells):
    body = layout.layer(*POLYRES)
    total = 0
    for top in layout.top_cells():
        shapes = top.begin_shapes_rec(body)
        shapes.unselect_all_cells()
        shapes.select_cells([cell.cell_index() for cell in cells])
        total += db.Region(shapes).merged().count()
    return total


def main():
    if len(sys.argv) != 2:
        fail("usage: res_layers.py FILE.gds")
    path = sys.argv[1]
    layout = read_layout(path)
    body = layout.layer(*POLYRES)

    cells = {kind: [] for kind in KINDS}
    for cell in layout.each_cell():
        if not cell.shapes(body).is_empty():
            kind = resistor_kind(cell)
            mark_cell(layout, cell, kind)
            cells[kind].append(cell)

    counts = {kind: placed(layout, cells[kind]) for kind in KINDS}
    total = sum(counts.values())
    if total == 0:
        fail(f"no rhigh or rppd resistor found in {path}")

    layout.write(path)
    print(f"res_layers: marked {total} resistors in {path} "
          f"(rhigh {counts['rhigh']}, rppd {counts['rppd']})")


if __name__ == "__main__":
    main()
