import os
import pya

GDS = os.environ.get("NPATH_GDS", "build/gds/npath_core.gds")
PNG = os.environ.get("NPATH_PNG", "doc/npath_core.png")
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0), (128, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    layers.next()
view.zoom_fit()
bounds = view.active_cellview().cell.dbbox()
view.save_image(PNG, 900, round(900 * bounds.height() / bounds.width()) + 40)
print("wrote", PNG)
