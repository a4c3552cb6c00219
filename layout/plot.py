# plot.py: a PNG of the drawn op-amp, for a look.
# Run from the project root after layout/ota.tcl and `signoff extract` (which writes build/extracted/ota.gds):
#   klayout -zz -r layout/plot.py [-rd gds=build/extracted/ota.gds] [-rd png=build/layout/ota.png]
import pya

gds = globals().get("gds", "build/extracted/ota.gds")
png = globals().get("png", "build/layout/ota.png")

# sky130 GDS layers shown, with their colours
SHOWN = {
    (64, 20): 0x4060c0,  # nwell
    (65, 20): 0x00a000,  # diff
    (66, 20): 0xd03030,  # poly
    (67, 20): 0x8080ff,  # li1
    (68, 20): 0x4040ff,  # met1
    (69, 20): 0xff8000,  # met2
    (70, 20): 0x00c0c0,  # met3
    (71, 20): 0xc000c0,  # met4
    (89, 44): 0xff0080,  # capm
    (69, 5): 0xffff00,   # met2 label
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    colour = SHOWN.get((lp.source_layer, lp.source_datatype))
    lp.visible = colour is not None
    if colour is not None:
        lp.fill_color = colour
        lp.frame_color = colour
        lp.dither_pattern = 1
    view.set_layer_properties(it, lp)
    it.next()
view.zoom_fit()
view.save_image(png, 1400, 1800)
print("wrote", png)
