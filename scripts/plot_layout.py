#!/usr/bin/env python3
"""Layout plot of a drawn block."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Drawing layers shown, bottom to top: (layer, datatype, colour, KLayout
# dither pattern: 0 solid, 1 hollow, 5 and 9 light hatches, 2 dotted)
LAYERS = [
    ((64, 20), 0xE4F2E4, 0, "nwell"),
    ((65, 20), 0x7CC87C, 0, "diff"),
    ((65, 44), 0x4FA04F, 0, "tap"),
    ((66, 20), 0xE05050, 0, "poly"),
    ((67, 20), 0x9060C0, 2, "li1"),
    ((68, 20), 0x3070E0, 5, "met1"),
    ((69, 20), 0xD09010, 9, "met2"),
    ((70, 20), 0x109090, 13, "met3"),
    ((71, 20), 0xC040A0, 9, "met4"),
    ((66, 44), 0x303030, 1, "licon"),
    ((67, 44), 0x303030, 1, "mcon"),
    ((68, 44), 0x303030, 1, "via"),
    ((69, 44), 0x303030, 1, "via2"),
    ((70, 44), 0x303030, 1, "via3"),
]
LABEL_LAYERS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (68, 16), (69, 16), (70, 16), (71, 16)]


def parse_args():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, help="GDS file of the block")
    parser.add_argument("png", type=Path, help="PNG file to write")
    parser.add_argument("--cell", help="cell to draw (default: the top cell)")
    parser.add_argument("--size", type=int, default=900, help="longer side of the image in pixels")
    return parser.parse_args()


def main():
    args = parse_args()
    if not args.gds.is_file():
        print(f"plot_layout: no GDS at {args.gds}", file=sys.stderr)
        return 1

    # Read the layout and pick the cell
    print(f"plot_layout: reading {args.gds}")
    layout = db.Layout()
    layout.read(str(args.gds))
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        print(f"plot_layout: no cell {args.cell} in {args.gds}", file=sys.stderr)
        return 1

    # Set up a view of that cell alone
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.4")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    target = view.cellview(index).layout().cell(cell.name)
    view.select_cell(target.cell_index(), index)
    view.max_hier()

    # Add the drawing layers
    for (number, datatype), colour, stipple, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    for number, datatype in LABEL_LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.frame_color = 0x000000
        properties.fill_color = 0x000000
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)

    # Write the image at the cell's aspect ratio
    frame = target.dbbox().enlarged(0.5, 0.5)
    scale = args.size / max(frame.width(), frame.height())
    width, height = round(frame.width() * scale), round(frame.height() * scale)
    view.zoom_box(frame)
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), width, height)
    size = os.path.getsize(args.png)
    box = target.dbbox()
    print(f"plot_layout: {cell.name} is {box.width():.2f} x {box.height():.2f} um, wrote {args.png} ({size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
