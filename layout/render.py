"""PNG of a GDS cell, drawn with KLayout's layer properties of the kit."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=700)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.3")
view.load_layout(args.gds)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = int(args.width * box.height() / box.width())
view.save_image_with_options(args.png, args.width, height, 0, 1, 0, db.DBox(), False)
