# steer: dump and eight measure switches in one row, node A star-wired
import os
import pya

PITCH = 2.0           # device pitch along the row
STAR_WIDTH = 0.3      # every node A branch
ARRIVAL = 0.6         # spacing of the branches where they land on the star pad
SOURCE_VIA = -0.4     # where each source drops to Metal2, below the row
PAD_BOTTOM = -1.6     # lower edge of the star pad
TOP = 5.2             # G and H ports
BOTTOM = -5.4         # A port
BRANCH = 7.8          # centre-line length of every node A branch, source via to pad
RING = (-11.5, -1.1, 11.5, 4.7)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("steer")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal5": (67, 25)}


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(name, x, y, size=0.19):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(name, points, width):
    # Manhattan path drawn as boxes, each segment extended by half the width
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(pya.DText(text, pya.DTrans(x, y)))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError("PCell %s not found: run with KLAYOUT_PATH set to the kit's klayout folder" % name)
    return cell


# devices
# Two fingers each, source in the middle, drains on the outer columns.
# Positions -4..4 are the switches, the dump switch in the middle; -5 and 5 are dummies.
nmos = pcell("nmos", model="sg13_lv_nmos", w="6u", l="0.13u", ng=2, m=1)
DEVICES = {-4: "0", -3: "1", -2: "2", -1: "3", 0: "D", 1: "4", 2: "5", 3: "6", 4: "7"}

for position in range(-5, 6):
    x = position * PITCH
    top.insert(pya.DCellInstArray(nmos.cell_index(), pya.DTrans(x - 0.66, 0)))

    # gate bar joining both fingers
    box("GatPoly", x - 0.32, 3.1, x + 0.32, 3.48)
    cut("Cont", x, 3.33, 0.16)
    box("Metal1", x - 0.16, 3.19, x + 0.16, 3.49)

    if position not in DEVICES:
        for column in (-0.51, 0, 0.51):
            box("Metal1", x + column - 0.08, -0.95, x + column + 0.08, 0.2)
        box("Metal1", x - 0.13, 3.3, x + 0.13, 4.5)
        continue

    # source down and drains up on Metal1
    # Metal2 stays off the source and drain columns: run beside them, it would couple node A
    # to every hold node.
    box("Metal1", x - 0.08, -0.3, x + 0.08, 0.1)
    box("Metal1", x - 0.15, SOURCE_VIA - 0.15, x + 0.15, SOURCE_VIA + 0.15)
    cut("Via1", x, SOURCE_VIA)
    for column in (-0.51, 0.51):
        box("Metal1", x + column - 0.105, 2.9, x + column + 0.105, 4.15)
        cut("Via1", x + column, 4.0)
    box("Metal2", x - 0.615, 3.85, x + 0.615, 4.15)

    # gate up to Metal3
    box("Metal2", x - 0.145, 3.05, x + 0.145, 3.6)
    cut("Via1", x, 3.34)
    cut("Via2", x, 3.34)

    # ports: drain on Metal2 over the left column, gate on Metal3 in the middle
    wire("Metal2", [(x - 0.51, 4.0), (x - 0.51, TOP - 0.105)], 0.21)
    wire("Metal3", [(x, 3.34), (x, TOP - 0.15)], 0.3)
    name = DEVICES[position]
    label("Metal2", "VDD" if name == "D" else "H" + name, x - 0.51, TOP - 0.2)
    label("Metal3", "GD" if name == "D" else "G" + name, x, TOP - 0.2)

    # node A branch
    # Every branch runs down on Metal2, across on Metal3 and back up on Metal4 into the
    # star pad. Branches from the inner devices dip deeper, so all nine have one length.
    arrival = position * ARRIVAL
    across = abs(position) * (PITCH - ARRIVAL)
    depth = (SOURCE_VIA + PAD_BOTTOM + across - BRANCH) / 2
    wire("Metal2", [(x, SOURCE_VIA), (x, depth)], STAR_WIDTH)
    if position == 0:
        box("Metal3", -0.3, depth - 0.15, 0.3, depth + 0.15)
    else:
        wire("Metal3", [(x, depth), (arrival, depth)], STAR_WIDTH)
    wire("Metal4", [(arrival, depth), (arrival, PAD_BOTTOM)], STAR_WIDTH)
    cut("Via2", x, depth)
    cut("Via3", arrival, depth)

# star pad and the A port
edge = 4 * ARRIVAL + STAR_WIDTH / 2
box("Metal4", -edge, PAD_BOTTOM, edge, PAD_BOTTOM + 0.6)
cut("Via4", 0, PAD_BOTTOM + 0.3)
box("Metal5", -0.25, BOTTOM, 0.25, PAD_BOTTOM + 0.6)
label("Metal5", "A", 0, BOTTOM + 0.2)

# substrate ring
left, bottom, right, upper = RING
width = right - left
row = pcell("ptap1", w="%gu" % width, l="0.3u")
column = pcell("ptap1", w="0.3u", l="%gu" % (upper - bottom - 0.6))
top.insert(pya.DCellInstArray(row.cell_index(), pya.DTrans(left, bottom)))
top.insert(pya.DCellInstArray(row.cell_index(), pya.DTrans(left, upper - 0.3)))
top.insert(pya.DCellInstArray(column.cell_index(), pya.DTrans(left, bottom + 0.3)))
top.insert(pya.DCellInstArray(column.cell_index(), pya.DTrans(right - 0.3, bottom + 0.3)))
box("Metal1", left, bottom, right, bottom + 0.3)
box("Metal1", left, upper - 0.3, right, upper)
box("Metal1", left, bottom, left + 0.3, upper)
box("Metal1", right - 0.3, bottom, right, upper)
label("Metal1", "VSS", left + 0.15, 2.0)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/steer.gds")
