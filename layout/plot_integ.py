import os
import sys

import pya

# sky130 gds layers, drawn bottom to top
LAYERS = [
    ("nwell", 64, 20, 0x7f7f7f),
    ("diff", 65, 20, 0x2ca02c),
    ("poly", 66, 20, 0xd62728),
    ("li1", 67, 20, 0x9467bd),
    ("met1", 68, 20, 0x1f77b4),
    ("met2", 69, 20, 0xff7f0e),
    ("met3", 70, 20, 0x17becf),
    ("capm", 89, 44, 0xbcbd22),
    ("met4", 71, 20, 0xe377c2),
]

WIDTH = 900


def plot(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.max_hier()
    for name, layer, datatype, color in LAYERS:
        props = pya.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


for cell in ("integ1", "integ2"):
    gds = os.path.join("build", "layout", cell + ".gds")
    if not os.path.exists(gds):
        sys.exit(f"error: {gds} is missing; run make layout first")
    plot(gds, os.path.join("doc", cell + "_layout.png"))
