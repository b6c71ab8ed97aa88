import os

import pya

ROOT = os.environ.get("PPF_ROOT", os.getcwd())
LAYOUT = os.path.join(ROOT, "build", "layout", "ppf.gds")
PICTURE = os.path.join(ROOT, "doc", "ppf_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 900
SHOWN = {"Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1", "PolyRes", "GatPoly", "EmWind"}

view = pya.LayoutView()
view.load_layout(LAYOUT, False)
view.load_layer_props(PROPERTIES)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    name, _, purpose = properties.name.partition(".")
    properties.visible = name in SHOWN and purpose == "drawing"
    view.set_layer_properties(layers, properties)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
outline = view.active_cellview().layout().top_cell().dbbox()
height = round(WIDTH * outline.height() / outline.width())
view.save_image_with_options(PICTURE, WIDTH, height, 0, 0, 0, pya.DBox(), False)
print("wrote", PICTURE)
