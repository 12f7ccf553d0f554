#!/usr/bin/env python3
# ------------------------------------------------------------------
# render_views.py: PNG views of the drawn blocks
# ------------------------------------------------------------------
"""Renders the array, one bitcell, one row slice and one column slice
from the built GDS with the kit's layer colours, for the datasheet and
the README."""

import argparse
import os

import klayout.lay as lay

# Layers drawn in the views, by GDS layer and datatype
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (94, 20), (125, 44), (93, 44)}


def render(gds, cell, png, width, height, layer_properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.zoom_fit()
    view.save_image(png, width, height)


# Block, cell, picture, width and height in pixels
VIEWS = [
    ("array",   "zapsram8_array",   "array_layout.png",   900, 1000),
    ("array",   "zapsram8_bitcell", "bitcell_layout.png", 700, 1100),
    ("rows",    "zapsram8_row",     "row_layout.png",     900,  500),
    ("columns", "zapsram8_column",  "column_layout.png",  300, 1500),
    ("corner",  "zapsram8_corner",  "corner_layout.png",  500, 1000),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", help="folder of the built blocks, one folder a block")
    parser.add_argument("out")
    args = parser.parse_args()
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for block, cell, png, width, height in VIEWS:
        gds = os.path.join(args.layout, block, f"zapsram8_{block}.gds")
        render(gds, cell, os.path.join(args.out, png), width, height, layer_properties)


if __name__ == "__main__":
    main()
