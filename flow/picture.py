# Picture of the routed sequencer from the flow's final GDS
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 360

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
parser = argparse.ArgumentParser(description="render the routed sequencer into one PNG")
parser.add_argument("--gds", default=os.path.join(root, "build", "flow", "results", "ihp-sg13g2", "sequencer",
                                                  "ringstore", "6_final.gds"))
parser.add_argument("--out", default=os.path.join(root, "doc", "sequencer_layout.png"))
args = parser.parse_args()

if not os.path.isfile(args.gds):
    sys.exit("picture: %s is missing (run 'make flow' first)" % args.gds)

layout = db.Layout()
layout.read(args.gds)
tops = [cell for cell in layout.top_cells() if cell.name == "sequencer"]
if len(tops) != 1:
    sys.exit("picture: %s has no top cell named sequencer" % args.gds)
top = tops[0]

# rendering
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
view.active_cellview_index = index
view.select_cell(top.cell_index(), index)
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit("picture: %s is missing" % properties)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

box = top.dbbox()
height = max(1, round(SIZE * box.height() / box.width()))
os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
view.save_image(args.out, SIZE, height)
print("picture: wrote %s (%d x %d px, %.1f x %.1f um)" % (args.out, SIZE, height, box.width(), box.height()))
