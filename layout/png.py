"""Picture of the allur_rect layout for the documents (klayout -zz -r layout/png.py)."""

import os

import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get("RECT_GDS", "build/layout/allur_rect.gds")
PNG = os.environ.get("RECT_PNG", "doc/img/allur_rect_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 900

# marker and fill-only layers that hide the devices
HIDDEN = {(44, 0), (51, 0), (52, 0), (63, 0), (40, 0), (111, 0), (28, 0), (14, 0), (7, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, LYP, True)
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in HIDDEN:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, box, False)
print(f"png.py: wrote {PNG}, {WIDTH} x {height}")
