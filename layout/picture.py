# Picture of the drawn leaves side by side
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["isrc", "steer", "rsff", "holdarray", "readout", "trimdac"]
GAP = 5.0
WIDTH = 1000

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
parser = argparse.ArgumentParser(description="draw the leaf blocks side by side into one PNG")
parser.add_argument("--gds", default=os.path.join(root, "build", "gds"), help="folder holding BLOCK.gds")
parser.add_argument("--out", default=os.path.join(root, "doc", "layout_core.png"))
args = parser.parse_args()

paths = [os.path.join(args.gds, block + ".gds") for block in BLOCKS]
missing = [path for path in paths if not os.path.isfile(path)]
if missing:
    sys.exit("picture: missing " + ", ".join(missing) + " (run each block's layout script first)")

# blocks in one layout
# Each block is read into its own layout and copied over, because the blocks share PCell
# variant names (nmos, ptap1) with different parameters.
core = db.Layout()
core.dbu = 0.001
top = core.create_cell("core")
x = 0.0
for block, path in zip(BLOCKS, paths):
    source = db.Layout()
    source.read(path)
    cells = [cell for cell in source.top_cells() if cell.name == block] or list(source.top_cells())
    if len(cells) != 1:
        sys.exit("picture: %s has no single top cell" % path)
    cell = core.create_cell(block)
    cell.copy_tree(cells[0])
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP

# rendering
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(core, False)
view.active_cellview_index = index
view.select_cell(top.cell_index(), index)
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
else:
    print("picture: %s not found, default layer colours" % properties)
view.max_hier()
view.zoom_fit()

box = top.dbbox()
height = max(1, round(WIDTH * box.height() / box.width()))
os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
view.save_image(args.out, WIDTH, height)
print("picture: wrote %s (%d x %d px, %.0f x %.0f um)" % (args.out, WIDTH, height, box.width(), box.height()))
