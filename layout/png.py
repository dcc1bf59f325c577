"""Draws a block's GDS as a small PNG: python3 layout/png.py GDS PNG."""

import sys

import klayout.lay as lay

LAYERS = [  # GDS layer, colour, stipple
    ((1, 0), 0x30a030, 1),     # Activ
    ((5, 0), 0xd02020, 1),     # GatPoly
    ((128, 0), 0xe08040, 1),   # PolyRes
    ((8, 0), 0x4060ff, 0),     # Metal1
    ((10, 0), 0xa040ff, 5),    # Metal2
    ((30, 0), 0x20b0b0, 5),    # Metal3
    ((50, 0), 0xd0a000, 9),    # Metal4
    ((67, 0), 0x909090, 9),    # Metal5
    ((36, 0), 0x404040, 2),    # MIM
    ((126, 0), 0xff80c0, 13),  # TopMetal1
]

source, target = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(source, True)
view.clear_layers()
for (layer, datatype), colour, stipple in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(target, 520, 760)
