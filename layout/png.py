import os
import sys

import klayout.lay as lay

# marker layers whose PCell annotations would bury the port names
HIDDEN = {(40, 0), (51, 0), (63, 0)}

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("default-font-size", "1")
view.set_config("text-color", "#000000")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        props = node.dup()
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

view.max_hier()
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
view.save_image(png, width, max(200, int(width * bbox.height() / max(bbox.width(), 1e-3))))
