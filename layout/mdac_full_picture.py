# ----------------------------------------------------------------------------
# mdac_full_picture.py  stage-1 MDAC layout picture
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r layout/mdac_full_picture.py -rd gds=GDS -rd png=PNG

import pya

# ------------------------------------------------------------------ layers shown
#   name      layer  type  colour
LAYERS = [
    ("nwell",    64, 20, 0xb0c4de),
    ("diff",     65, 20, 0x3cb371),
    ("tap",      65, 44, 0x2e8b57),
    ("poly",     66, 20, 0xdc143c),
    ("li",       67, 20, 0x9370db),
    ("met1",     68, 20, 0x4169e1),
    ("met2",     69, 20, 0xff8c00),
    ("met3",     70, 20, 0x20b2aa),
    ("capm",     89, 44, 0x8b4513),
    ("met4",     71, 20, 0xffd700),
]
WIDTH, HEIGHT = 960, 720

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for name, layer, kind, colour in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{kind}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5 if name in ("met4", "met3") else 2
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
