#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_hva.py  picture of the drawn yb_hva for the datasheet
# ------------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, stipple (KLayout's built-in pattern index)
STYLE = [
    ((64, 18), 0x8080ff, 12),
    ((64, 20), 0x4040c0, 9),
    ((65, 20), 0x00c000, 5),
    ((65, 44), 0x008000, 5),
    ((66, 20), 0xff0000, 8),
    ((68, 20), 0x0080ff, 10),
    ((69, 20), 0xff80ff, 11),
    ((70, 20), 0x00c0c0, 13),
    ((89, 44), 0xffc000, 6),
    ((71, 20), 0xc08000, 14),
]


def render(gds, png, width=1000, height=560):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour, stipple in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
