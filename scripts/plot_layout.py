#!/usr/bin/env python3
"""Renders a sky130 GDS to a PNG with KLayout in batch: drawn layers in colour, port labels on top."""
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# LAYERS, BOTTOM UP
# (name, layer, datatype, fill, dither pattern index of KLayout's table)
LAYERS = [
    ("nwell", 64, 20, "#c8c8c8", 2),
    ("diff", 65, 20, "#3cb44b", 5),
    ("tap", 65, 44, "#2e8b57", 5),
    ("poly", 66, 20, "#e6194b", 6),
    ("poly resistor", 66, 13, "#ff8c00", 6),
    ("licon", 66, 44, "#404040", 0),
    ("li", 67, 20, "#911eb4", 9),
    ("mcon", 67, 44, "#202020", 0),
    ("met1", 68, 20, "#4363d8", 10),
    ("via1", 68, 44, "#101010", 0),
    ("met2", 69, 20, "#f032e6", 11),
    ("via2", 69, 44, "#101010", 0),
    ("met3", 70, 20, "#008080", 12),
    ("via3", 70, 44, "#101010", 0),
    ("capm", 89, 44, "#ffe119", 3),
    ("met4", 71, 20, "#9a6324", 13),
]
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5), (67, 5), (68, 16), (69, 16), (70, 16), (71, 16)]
LARGEST_BYTES = 300_000


class PlotError(RuntimeError):
    pass


def colour(text):
    return int(text.lstrip("#"), 16)


def render(gds, png, width=1200, cell=None):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise PlotError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PlotError(f"{gds}: {error}") from None
    tops = [top.name for top in layout.top_cells()]
    if not tops:
        raise PlotError(f"{gds} holds no cell")
    name = cell or (tops[0] if len(tops) == 1 else None)
    if name is None or layout.cell(name) is None:
        raise PlotError(f"{gds}: name one top cell of {', '.join(tops)}")
    top = layout.cell(name)
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"{name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.5")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("bitmap-oversampling", "2")
    index = view.load_layout(str(gds), False)
    view.active_cellview().cell_name = name
    view.max_hier()
    view.clear_layers()

    # DRAWN LAYERS
    for label, number, datatype, fill, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = label
        node.fill_color = colour(fill)
        node.frame_color = colour(fill)
        node.dither_pattern = dither
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    # PORT LABELS
    for number, datatype in LABELS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.frame_color = 0x000000
        node.fill_color = 0x000000
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)

    margin = 0.03 * max(box.width(), box.height())
    target = box.enlarged(margin, margin)
    height = max(200, int(round(width * target.height() / target.width())))
    view.zoom_box(target)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 2, 0, target, False)
    if not png.is_file() or png.stat().st_size == 0:
        raise PlotError(f"KLayout wrote no image to {png}")
    if png.stat().st_size > LARGEST_BYTES:
        raise PlotError(f"{png} is {png.stat().st_size} bytes, over {LARGEST_BYTES}; give a smaller width")
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell, where the GDS has more than one")
    parser.add_argument("--width", type=int, default=1200, help="pixels")
    args = parser.parse_args(argv)
    try:
        width, height = render(args.gds, args.png, args.width, args.cell)
    except PlotError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
