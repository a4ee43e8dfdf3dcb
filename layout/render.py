# ------------------------------------------------------------------
# render.py   picture of a layout for the documents
# ------------------------------------------------------------------
# klayout -zz -r layout/render.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS]

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
pixels = int(globals().get("width", "700"))
view.save_image(png, pixels, int(pixels * box.height() / box.width()))  # noqa: F821
