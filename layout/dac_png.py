#!/usr/bin/env python3
"""Render the DAC's GDS as a small PNG for the datasheet."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# layer, colour, dither pattern
STYLE = [
    ((31, 0), 0x8fbf8f, 2),     # nwell
    ((1, 0), 0x2e8b57, 0),      # activ
    ((5, 0), 0xd03030, 0),      # gatpoly
    ((128, 0), 0xff8c00, 0),    # polyres
    ((8, 0), 0x4060ff, 5),      # metal1
    ((10, 0), 0xb050e0, 9),     # metal2
    ((30, 0), 0x20b0b0, 9),     # metal3
    ((50, 0), 0xc0a000, 13),    # metal4
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/dac/dac.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc/dac_layout.png")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    for (layer, datatype), colour, dither in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = 0
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, 640, 640)


if __name__ == "__main__":
    main()
