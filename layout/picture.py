# Layout picture for the datasheet
import os

import pya

gds = "build/layout/ota.gds"
picture = "doc/ota_layout.png"
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

print(f"picture: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Keep the file small: the wells and the implants only blur the picture
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if node.source_layer in (31, 14, 7, 111, 235, 189):
        node.visible = False
        view.set_layer_properties(iterator, node)
    iterator.next()

view.save_image(picture, 1200, 800)
print(f"picture: wrote {picture}, {os.path.getsize(picture)} bytes")
