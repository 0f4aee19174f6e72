# renders a GDS cell to a PNG with the kit's layer colours
import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--cell")
parser.add_argument("--width", type=int, default=600)
parser.add_argument("--box", help="x0,y0,x1,y1 in um")
parser.add_argument("--top", type=float, help="height in um of a strip along the cell's top edge")
parser.add_argument("--layers", help="comma-separated layer/datatype pairs to show")
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layout = view.cellview(index).layout()
cell = layout.cell(args.cell) if args.cell else layout.top_cell()
view.select_cell(cell.cell_index(), index)
view.max_hier()
if args.layers:
    shown = set(args.layers.split(","))
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = f"{props.source_layer}/{props.source_datatype}" in shown
        view.set_layer_properties(node, props)
        node.next()
box = cell.dbbox()
if args.box:
    box = db.DBox(*[float(value) for value in args.box.split(",")])
elif args.top:
    box = db.DBox(box.left, box.top - args.top, box.right, box.top)
view.zoom_box(box)
height = max(1, int(args.width * box.height() / box.width()))
view.save_image(args.png, args.width, height)
