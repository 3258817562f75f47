# generates doc/canary_core_layout.png from build/gds/rudlow_canary_core.gds (run make first)
import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "gds", "rudlow_canary_core.gds")
png = os.path.join(root, "doc", "canary_core_layout.png")
if not os.path.exists(gds):
    sys.exit("missing %s" % gds)

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                                   "tech", "sky130A.lyp"))

# implants and markers hide the devices at this scale
hidden = {(93, 44), (94, 20), (95, 20), (86, 20), (66, 13), (125, 44), (235, 4)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 560)
