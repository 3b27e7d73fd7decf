# ==============================================================================
# layout_png.py                             layout picture from the GDS
# ==============================================================================
# Run as: klayout -zz -r tools/layout_png.py -rd gds=GDS -rd png=PNG

import pya

# ---- drawn layers ------------------------------------------------------------

COLOURS = {
    (64, 20): 0xc8c8ff,    # nwell
    (65, 20): 0x30b030,    # diffusion
    (65, 44): 0x208080,    # tap
    (66, 20): 0xe03030,    # poly
    (68, 20): 0x3050ff,    # met1
    (69, 20): 0xd040d0,    # met2
    (70, 20): 0x20b0b0,    # met3
    (89, 44): 0xff9090,    # capm
    (71, 20): 0xc08020,    # met4
    (72, 20): 0x808020,    # met5
}

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

entry = view.begin_layers()
while not entry.at_end():
    props = entry.current()
    colour = COLOURS.get((props.source_layer, props.source_datatype))
    props.visible = colour is not None
    if colour is not None:
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = True
    view.set_layer_properties(entry, props)
    entry.next()

# the picture keeps the block's aspect, 1000 pixels on its longer side
box = view.active_cellview().cell.dbbox()
scale = 1000 / max(box.width(), box.height())
view.zoom_fit()
view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
