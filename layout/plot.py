import os

import pya

ROOT = os.environ.get("LAYOUT_ROOT", os.getcwd())
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 900
SHOWN = {"Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1", "PolyRes", "GatPoly", "EmWind"}

# klayout -rd cells="ppf rf_buffer" names the cells; build/layout/CELL.gds becomes doc/CELL_layout.png
for cell in globals().get("cells", "ppf").split():
    view = pya.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "layout", cell + ".gds"), False)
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
    picture = os.path.join(ROOT, "doc", cell + "_layout.png")
    view.save_image_with_options(picture, WIDTH, height, 0, 0, 0, pya.DBox(), False)
    print("wrote", picture)
