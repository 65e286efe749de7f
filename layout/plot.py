"""Rectifier layout picture: build/layout/rectifier.gds to doc/plots/rectifier_layout.png."""
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [  # GDS layer, datatype, fill colour
    (64, 18, 0x8080ff),  # deep n-well
    (64, 20, 0xc0c0ff),  # n-well
    (65, 20, 0x40c040),  # diffusion
    (65, 44, 0x208020),  # tap
    (66, 20, 0xe04040),  # poly
    (67, 20, 0xa040c0),  # local interconnect
    (68, 20, 0x4080ff),  # metal 1
    (69, 20, 0xff8000),  # metal 2
    (70, 20, 0x00c0c0),  # metal 3
    (89, 44, 0xffe000),  # MIM
    (71, 20, 0xc08040),  # metal 4
]

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rectifier.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/rectifier_layout.png"
view = lay.LayoutView()
view.load_layout(gds, False)
view.max_hier()
for layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 600, 560)
