#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py
# Picture of the drawn core from its GDS
# ------------------------------------------------------------------------------
"""$PYTHON_EXE doc/plot_layout.py build/gds/crudac_core.gds doc/core_layout.png"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, fill colour
LAYERS = [
    ((64, 20), 0xc8d8c0),   # nwell
    ((65, 20), 0x60a060),   # diff
    ((65, 44), 0x80c080),   # tap
    ((66, 20), 0xd04040),   # poly
    ((86, 20), 0xe0b070),   # poly resistor marker
    ((67, 20), 0x8060c0),   # li
    ((68, 20), 0x4070d0),   # met1
    ((69, 20), 0xd080d0),   # met2
    ((70, 20), 0x30b0b0),   # met3
    ((89, 44), 0x909090),   # MIM capacitor
]

WIDTH = 1000


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.max_hier()
    view.clear_layers()

    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2
        view.insert_layer(view.end_layers(), props)

    box = view.active_cellview().cell.bbox().to_dtype(view.active_cellview().layout().dbu)
    height = max(200, int(WIDTH * box.height() / box.width()) + 20)
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, box.enlarged(2, 2), False)


if __name__ == "__main__":
    main()
