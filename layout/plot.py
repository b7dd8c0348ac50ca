import argparse
import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0)}  # text, thermal and substrate markers

parser = argparse.ArgumentParser(description="Picture of a drawn GDS in the kit's layer colours.")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1200)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds, True)
view.load_layer_props(LAYER_PROPERTIES)
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in HIDDEN or node.source_datatype == 2:
        node.visible = False
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
height = round(args.width * box.height() / box.width())
view.zoom_box(box)
view.save_image(args.png, args.width, height)
