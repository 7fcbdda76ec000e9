# doc/CELL_layout.png from build/gds/CELL.gds, with the kit's layer colours
#
#   klayout -zz -rd cell=amp_core -rd size=1000x660 -r layout/picture.py

import os

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers that show the devices and the routing; implants, markers and text stay hidden
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0), (126, 0), (128, 0)}

name = globals().get("cell")
if not name:
    raise SystemExit("picture.py: give the cell with -rd cell=NAME")
width, height = (int(number) for number in globals().get("size", "1000x660").split("x"))

view = pya.LayoutView()
view.load_layout(f"build/gds/{name}.gds", False)
view.load_layer_props(KIT)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layers, props)
    layers.next()

view.zoom_fit()
os.makedirs("doc", exist_ok=True)
view.save_image(f"doc/{name}_layout.png", width, height)
