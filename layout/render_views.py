#!/usr/bin/env python3
# ------------------------------------------------------------------
# render_views.py: PNG views of the drawn array and bitcell
# ------------------------------------------------------------------
"""Renders the array and one bitcell from the built GDS with the kit's
layer colours, for the datasheet and the README."""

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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("out")
    args = parser.parse_args()
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    render(args.gds, "zapsram8_array", os.path.join(args.out, "array_layout.png"), 900, 1000, layer_properties)
    render(args.gds, "zapsram8_bitcell", os.path.join(args.out, "bitcell_layout.png"), 700, 1100, layer_properties)


if __name__ == "__main__":
    main()
