"""Generates the plot of the routed logic (doc/plots/routed_logic.png) from the flow's GDS.

Run by KLayout in batch mode from the project root:
klayout -zz -rd gds=run/flow/bench/results/asap7/bagsel_logic/base/6_final.gds
        -rd png=doc/plots/routed_logic.png -r flow/plot_routed.py
"""

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "asap7", "KLayout",
                                "asap7.lyp")
PIXELS = 600
# routing layers M2 to M7, drawing only; the cells' own layers and the fill hide the wires
SHOWN = {(20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0)}

gds_path = globals().get("gds")
png_path = globals().get("png")
if not gds_path or not png_path:
    raise SystemExit("plot_routed: give -rd gds=FILE and -rd png=FILE")
if not os.path.isfile(gds_path):
    raise SystemExit(f"plot_routed: {gds_path} is missing")

view = pya.LayoutView()
view.load_layout(gds_path, True)
view.load_layer_props(LAYER_PROPERTIES)
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layers, properties)
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png_path, PIXELS, PIXELS)
print(f"plot_routed: wrote {png_path}")
