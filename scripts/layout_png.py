#!/usr/bin/env python3
import argparse
import sys

import klayout.lay as lay

# bottom layer first, because later entries in the view are painted on top
LAYERS = [
    ("NWell", 31, 0, 0xa0a0a0, 13),
    ("Activ", 1, 0, 0x00b000, 9),
    ("GatPoly", 5, 0, 0xd02020, 5),
    ("Cont", 6, 0, 0x303030, 0),
    ("Metal1", 8, 0, 0x2060ff, 4),
    ("Via1", 19, 0, 0x0000a0, 0),
    ("Metal2", 10, 0, 0xe0a000, 8),
    ("Via2", 29, 0, 0x805000, 0),
    ("Metal3", 30, 0, 0xc000c0, 4),
    ("Via3", 49, 0, 0x600060, 0),
    ("Metal4", 50, 0, 0x00a0a0, 8),
    ("Via4", 66, 0, 0x005050, 0),
    ("Metal5", 67, 0, 0x808000, 4),
    ("MIM", 36, 0, 0xff6000, 12),
    ("Vmim", 129, 0, 0x803000, 0),
    ("TopVia1", 125, 0, 0x404040, 0),
    ("TopMetal1", 126, 0, 0x8040ff, 9),
]
TEXTS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)]


def add_layer(view, name, layer, datatype, colour, stipple):
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source = f"{layer}/{datatype}@1"
    node.frame_color = colour
    node.fill_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)


def main():
    parser = argparse.ArgumentParser(description="Render a GDS layout to a PNG picture.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to show (default: top cell)")
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")

    index = view.load_layout(args.gds, False)
    layout = view.cellview(index).layout()
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"cell {args.cell} not found in {args.gds}")
        view.select_cell(cell.cell_index(), index)
    cell = view.cellview(index).cell

    # layer table
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        add_layer(view, name, layer, datatype, colour, stipple)
    for layer, datatype in TEXTS:
        add_layer(view, f"{layer}/{datatype}", layer, datatype, 0x000000, 1)

    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = max(1, round(args.width * box.height() / max(box.width(), 1e-3)))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
