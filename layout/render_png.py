import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("cell")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1000)
parser.add_argument("--height", type=int, default=0, help="0 keeps the cell's aspect ratio")
parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                     "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
args = parser.parse_args()

# VIEW
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
index = view.load_layout(args.gds, True)
if os.path.exists(args.layers):
    view.load_layer_props(args.layers)
else:
    view.add_missing_layers()

layout = view.cellview(index).layout()
cell = layout.cell(args.cell)
if cell is None:
    raise SystemExit(f"{args.gds} has no cell {args.cell}")
view.select_cell(cell.cell_index(), index)
view.max_hier()

# FRAME
bounds = cell.dbbox()
margin = bounds.width() / 40
frame = bounds.enlarged(margin, margin)
view.zoom_box(frame)
height = args.height or max(1, round(args.width * frame.height() / frame.width()))
view.save_image(args.png, args.width, height)
