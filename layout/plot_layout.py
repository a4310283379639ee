#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  PNG picture of a drawn block
# ----------------------------------------------------------------------------

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX    = 800
TITLE_LAYER = (1000, 0)   # in no kit layer map, so only the title is drawn on it
TITLE_SHARE = 0.035       # text sizes as a share of the block width
LABEL_SHARE = 0.015

# text font 2 is the scalable sans-serif one
CONFIG = {
    "background-color": "#ffffff",
    "grid-visible":     "false",
    "text-font":        "2",
    "apply-text-trans": "true",
}


class PlotError(Exception):
    pass

# ============================================================================
# Reading
# ============================================================================


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise PlotError(f"{path}: cannot read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{path}: {len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        raise PlotError(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def layer_properties():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PlotError("PDK_ROOT is not set")
    path = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return str(path)

# ============================================================================
# Picture
# ============================================================================


def add_title(layout, top, config=None):
    """Writes 'NAME  W x H um' above the block and the run that drew and
    checked it below, and returns the picture's box in um."""
    box = top.dbbox()
    margin = 0.02 * box.width()
    size = TITLE_SHARE * box.width()
    title = db.DText(f"{top.name}  {box.width():.1f} x {box.height():.1f} um",
                     db.DTrans(box.left + margin, box.top + 0.6 * size))
    title.size = size
    config = config or f"signoff/{top.name}.toml"
    note = db.DText(f"layout/{top.name}.tcl; DRC, LVS: signoff run {config}",
                    db.DTrans(box.left + margin, box.bottom - 1.1 * size))
    note.size = 0.4 * size
    shapes = top.shapes(layout.layer(*TITLE_LAYER))
    shapes.insert(title)
    shapes.insert(note)
    return db.DBox(box.left - margin, box.bottom - 1.6 * size, box.right + margin,
                   box.top + 2 * size)


def enlarge_labels(layout, top):
    size = LABEL_SHARE * top.dbbox().width()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            shape.text_dsize = size


def tag_png(path, keyword, text):
    """Adds a PNG tEXt chunk right after the header chunk."""
    data = Path(path).read_bytes()
    header_end = 8 + 8 + 13 + 4
    body = b"tEXt" + keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    Path(path).write_bytes(data[:header_end] + chunk + data[header_end:])


def plot(source, target, config=None):
    layout, top = read_layout(source)
    enlarge_labels(layout, top)
    area = add_title(layout, top, config)

    view = lay.LayoutView()
    for key, value in CONFIG.items():
        view.set_config(key, value)
    view.show_layout(layout, False)
    view.load_layer_props(layer_properties())

    # Every layer is drawn transparent, so the devices stay visible under the
    # full-width top metal straps.
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        properties.transparent = True
        view.set_layer_properties(layers, properties)
        layers.next()

    title = lay.LayerPropertiesNode()
    title.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@1"
    title.frame_color = title.fill_color = 0x000000
    view.insert_layer(view.end_layers(), title)
    view.max_hier()

    height = round(WIDTH_PX * area.height() / area.width())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(target), WIDTH_PX, height, 0, 1, 0, area, False)
    tag_png(target, "Software", f"layout/plot_layout.py from {source}")
    return Path(target).stat().st_size


def main():
    parser = argparse.ArgumentParser(description="Draw one layout as a PNG with the kit's layer colours.")
    parser.add_argument("gds", help="GDS file with one top cell")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--config", help="sign-off configuration named under the picture "
                        "(default signoff/CELL.toml)")
    args = parser.parse_args()
    try:
        size = plot(args.gds, args.png, args.config)
    except PlotError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    print(f"plot_layout: wrote {args.png} ({size // 1024} kB) from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
