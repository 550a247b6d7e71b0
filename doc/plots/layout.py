import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GDS = os.path.join(ROOT, "build", "gds", "ring.gds")
PNG = os.path.join(ROOT, "doc", "ring_layout.png")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.isfile(GDS):
    raise SystemExit(f"{GDS} is missing: run make layout first")

view = pya.LayoutView()
view.load_layout(GDS)
if os.path.isfile(PROPERTIES):
    view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# marker layers and cuts only clutter a small picture
hidden = {(51, 0), (63, 0), (40, 0), (32, 0), (6, 0), (19, 0), (29, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) not in hidden
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
extent = view.active_cellview().cell.dbbox()
view.save_image(PNG, 640, int(640 * extent.height() / extent.width()))
print(f"wrote {PNG}")
