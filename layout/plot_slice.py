# Slice layout picture

import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser(description="Draw the slice layout as a PNG.")
parser.add_argument("gds", nargs="?", default="build/slice/slice.gds")
parser.add_argument("--png", default="doc/slice_layout.png")
parser.add_argument("--width", type=int, default=1600)
args = parser.parse_args()

# Load the layout with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(args.gds)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# Hide the PCells' own annotation layers so that only the port labels show
hidden = {(63, 0), (51, 0), (52, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if (properties.source_layer, properties.source_datatype) in hidden:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

# Keep the aspect of the cell
cell = view.active_cellview().cell
bbox = cell.dbbox()
height = max(200, round(args.width * bbox.height() / bbox.width()) + 40)
view.save_image(args.png, args.width, height)
print(f"plot_slice: {bbox.width():.2f} x {bbox.height():.2f} um drawn to {args.png}")
