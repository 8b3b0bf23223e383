# trimdac: 31 MIM strings in common centroid between shielded plate channels, the plate gates below
import os
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("trimdac")

LAYERS = {"poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0), "m1": (8, 0), "via1": (19, 0),
          "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
          "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5"]


def box(name, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(name, text, x, y):
    top.shapes(layout.layer(LAYERS[name][0], 25)).insert(pya.DText(text, x, y))


def via(lower, upper, x, y):
    """Single-cut via stack between two of Metal1..Metal5, centred on (x, y)."""
    for below, above in zip(METALS[METALS.index(lower):], METALS[METALS.index(lower) + 1:METALS.index(upper) + 1]):
        box("via" + below[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (below, above):
            half = 0.145 if metal == "m1" else 0.2
            box(metal, x - half, y - half, x + half, y + half)


def topvia(x, y):
    box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


cells = {}


def device(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cells:
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {kind} not found; run with KLAYOUT_PATH set to the kit's klayout folder")
        cells[key] = cell
    return cells[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# gate row, relative to its VSS tap (as in holdarray's slices)
Y_N, Y_P, Y_NTAP = 1.8, 5.6, 8.8
Y_STACK, Y_TRIM, Y_OFF, Y_BAR = 1.375, 3.4, 4.4, 5.175
WN, WP = 1.0, 1.5


def gate_pad(x, y):
    box("poly", x + 0.10, y - 0.15, x + 0.47, y + 0.15)
    box("cont", x + 0.17, y - 0.08, x + 0.33, y + 0.08)
    box("m1", x + 0.10, y - 0.15, x + 0.40, y + 0.15)
    return x + 0.25, y


def gate_column(x, y):
    place(device("nmos", model="sg13_lv_nmos", w=f"{WN}u", l="0.13u", ng="1"), x, Y_N)
    place(device("pmos", model="sg13_lv_pmos", w=f"{WP}u", l="0.13u", ng="1"), x, Y_P)
    box("poly", x + 0.34, Y_N + WN, x + 0.47, Y_P)
    return gate_pad(x, y)


def to_vss(x):
    box("m1", x + 0.07, 0.5, x + 0.23, Y_N + WN / 2)


def to_vdd(x):
    box("m1", x + 0.07, Y_P + WP / 2, x + 0.23, Y_NTAP + 0.5)


def output(x):
    box("m1", x + 0.58, Y_N + WN / 2, x + 0.74, Y_P + 0.2)


def inverter(x):
    pad = gate_column(x, Y_TRIM)
    to_vss(x)
    to_vdd(x)
    output(x)
    return pad, (x + 0.66, Y_OFF)


def nand(x):
    """TRIM on the bottom device (column at x), di_pre_off on top (column at x + 1.4)."""
    xa = x + 1.4
    pad_trim = gate_column(x, Y_TRIM)
    pad_off = gate_column(xa, Y_OFF)
    to_vss(x)
    to_vdd(x)
    to_vdd(xa)
    output(xa)
    box("m1", x + 0.58, Y_STACK - 0.125, x + 0.74, Y_N + WN / 2)
    box("m1", xa + 0.07, Y_STACK - 0.125, xa + 0.23, Y_N + WN / 2)
    box("m1", x + 0.58, Y_STACK - 0.125, xa + 0.23, Y_STACK + 0.125)
    box("m1", x + 0.58, Y_BAR - 0.125, x + 0.74, Y_P + 0.2)
    box("m1", x + 0.58, Y_BAR - 0.125, xa + 0.74, Y_BAR + 0.125)
    stack_hold(xa + 1.4, xa + 0.23)
    return pad_trim, pad_off, (xa + 0.66, Y_BAR)


def stack_hold(x, stack_end):
    """PMOS load, 1 by 0.6 um, gate on the NAND's stack node, source, drain and well on VDD: inverted
    while the node sits at VSS, so a falling TRIM cannot kick it below VSS."""
    place(device("pmos", model="sg13_lv_pmos", w="1.0u", l="0.6u", ng="1"), x, Y_P)
    box("poly", x + 0.34, Y_TRIM - 0.15, x + 0.94, Y_P)
    box("cont", x + 0.56, Y_TRIM - 0.08, x + 0.72, Y_TRIM + 0.08)
    box("m1", x + 0.49, Y_TRIM - 0.15, x + 0.79, Y_TRIM + 0.15)
    box("m1", x + 0.56, Y_STACK - 0.125, x + 0.72, Y_TRIM)
    box("m1", stack_end, Y_STACK - 0.125, x + 0.72, Y_STACK + 0.125)
    to_vdd(x)
    to_vdd(x + 0.98)


# Unit: three 1.15 um MIMs in a column, C1 (on H) nearest the array's middle, C3 (on the plate) outermost.
# Heights are from the outer edge of the plate's Metal5, for a row whose plates face down.
# TopMetal1 needs 1.64 um of width and of space, which sets the pitch in both directions.
MIM, WIDE = 1.15, 0.245                  # TopMetal1 reaches 0.245 past a MIM to make 1.64 um
PX = 3.28
PLATE_GAP = 0.27                        # Metal5 from a unit's inner plate to its bit plate
Y3 = 0.6                                # lower edges of C3, C2, C1
Y2 = Y3 + MIM + 1.2 + PLATE_GAP
Y1 = Y2 + MIM + 2 * WIDE + 1.64
HALF_ROW = Y1 + MIM + 1.065             # facing C1s 2.13 um apart, so a VSS top plate fits beside H
N2_TM1 = (Y3 - WIDE, Y2 + MIM + WIDE)
N1_M5 = (Y2 - 0.6, Y1 + MIM + 0.6)

# Bits by column, bottom row; the top row is its point reflection, with the dummy opposite bit 0.
# Bit 4 takes one colour of a checkerboard and the other bits the other, so no unit has a neighbour of
# its own bit. The inner nodes of neighbours couple by about 0.3 fF, and a neighbour that moves with a
# unit would raise that unit's weight.
BOTTOM = [4, 3, 4, 2, 4, 3, 4, 1, 4, 0, 4, 3, 4, 2, 4, 3]
TOP = [None if bit == 0 else bit for bit in reversed(BOTTOM)]
ACTIVE = len(BOTTOM)

# plate channels: lines from the array outwards, every plate between VSS lines
BOTTOM_LINES = ["VSS", "plate4", "VSS", "plate3", "VSS", "plate2", "VSS", "plate1", "VSS", "plate0", "VSS"]
TOP_LINES = BOTTOM_LINES[:9]
LINE_PITCH, LINE_HALF = 0.6, 0.1
FIRST_LINE = 1.4                        # below the plate's Metal5
PLANE_GAP = 0.9                         # Metal4 plane edge below the plate's Metal5

X0 = 1.5                                # left dummy column
Y_ARRAY = 18.2
Y_MID = Y_ARRAY + HALF_ROW
X_SIDE = X0 + (ACTIVE + 1) * PX + 2.0
SIDE_LINES = len(TOP_LINES)
RIGHT = X_SIDE + (SIDE_LINES - 1) * LINE_PITCH + 0.5


def mirror(row, y):
    return y if row == 0 else 2 * Y_MID - y


def rbox(name, row, x0, y0, x1, y1):
    """Box given for the bottom row, reflected about the middle for the top row."""
    box(name, x0, mirror(row, Y_ARRAY + y0), x1, mirror(row, Y_ARRAY + y1))


def line_y(row, index):
    return mirror(row, Y_ARRAY - FIRST_LINE - LINE_PITCH * index)


def column_x(column):
    """MIM left edge; column -1 and ACTIVE are the dummy columns."""
    return X0 + (column + 1) * PX


unit = device("cmim", model="cap_cmim", w=f"{MIM}u", l=f"{MIM}u")


def unit_mims(row, x):
    for y in (Y3, Y2, Y1):
        place(unit, x, mirror(row, Y_ARRAY + y) - (0 if row == 0 else MIM))


def tail(row, x, line):
    """Plate Metal5 down to Metal3 beside the array, then to its channel line."""
    cx = x + MIM / 2
    rbox("m5", row, cx - 0.25, -0.65, cx + 0.25, 0)
    drop = mirror(row, Y_ARRAY - 0.4)
    via("m3", "m5", cx, drop)
    target = line_y(row, line)
    box("m3", cx - 0.15, drop, cx + 0.15, target)
    via("m2", "m3", cx, target)


def tie_to_m5(row, x, y):
    """Top plate to the Metal5 below it, outside the MIMs."""
    topvia(x + MIM / 2, mirror(row, Y_ARRAY + y))


# active units
for row, bits in ((0, BOTTOM), (1, TOP)):
    lines = BOTTOM_LINES if row == 0 else TOP_LINES
    for column, bit in enumerate(bits):
        x = column_x(column)
        unit_mims(row, x)
        if bit is None:
            # dummy in bit 0's twin place: every plate on VSS, one Metal5 and one TopMetal1
            rbox("m5", row, x - 0.6, 0, x + MIM + 0.6, N1_M5[1])
            rbox("tm1", row, x - WIDE, N2_TM1[0], x + MIM + WIDE, Y1 + MIM + WIDE)
            tie_to_m5(row, x, (Y3 + MIM + Y2) / 2)
            tail(row, x, 0)
            continue
        rbox("m5", row, x - 0.6, N1_M5[0], x + MIM + 0.6, N1_M5[1])
        rbox("tm1", row, x - WIDE, N2_TM1[0], x + MIM + WIDE, N2_TM1[1])
        tail(row, x, lines.index(f"plate{bit}"))

# dummy columns: full units, every plate on VSS, Metal5 and the C1 top plates joined across the middle
for column in (-1, ACTIVE):
    x = column_x(column)
    box("m5", x - 0.6, Y_ARRAY, x + MIM + 0.6, mirror(1, Y_ARRAY))
    box("tm1", x - WIDE, Y_ARRAY + Y1 - WIDE, x + MIM + WIDE, mirror(1, Y_ARRAY + Y1 - WIDE))
    topvia(x + MIM / 2, Y_MID)
    for row in (0, 1):
        unit_mims(row, x)
        rbox("tm1", row, x - WIDE, N2_TM1[0], x + MIM + WIDE, N2_TM1[1])
        tie_to_m5(row, x, (Y3 + MIM + Y2) / 2)
        tail(row, x, 0)

# VSS Metal5 lines between the columns, dropped to the Metal4 plane beyond each row.
# A unit then sees VSS beside its inner plates whatever bits its neighbours carry. The load they put on
# the inner node and the plate gap above together set the unit near 0.73 fF.
for boundary in range(ACTIVE + 1):
    x = column_x(boundary - 1) + MIM + 0.6 + (PX - MIM - 1.2) / 2
    box("m5", x - 0.1, Y_ARRAY - 1.3, x + 0.1, mirror(1, Y_ARRAY - 1.3))
    for row in (0, 1):
        via("m4", "m5", x, mirror(row, Y_ARRAY - 1.1))

# H: one TopMetal1 plate over both rows of C1, cut back 1.64 um around the dummy's top plate
dbu = layout.dbu
h_plate = pya.Region(pya.DBox(column_x(0) - WIDE, Y_ARRAY + Y1 - WIDE,
                              column_x(ACTIVE - 1) + MIM + WIDE, mirror(1, Y_ARRAY + Y1 - WIDE)).to_itype(dbu))
for row, bits in ((0, BOTTOM), (1, TOP)):
    for column, bit in enumerate(bits):
        if bit is None:
            x = column_x(column)
            dummy = pya.DBox(x - WIDE, mirror(row, Y_ARRAY + N2_TM1[0]), x + MIM + WIDE, mirror(row, Y_ARRAY + Y1 + MIM + WIDE))
            h_plate -= pya.Region(dummy.enlarged(1.64, 1.64).to_itype(dbu))
top.shapes(layout.layer(*LAYERS["tm1"])).insert(h_plate)
# The dummy columns close both ends of the plate, so H is reached from above (TopVia2).
label("tm1", "H", column_x(0) + MIM / 2, Y_MID)

# channel lines, joined around the right end; plate0 and the last VSS line only below
for row, lines in ((0, BOTTOM_LINES), (1, TOP_LINES)):
    for index, name in enumerate(lines):
        y = line_y(row, index)
        right = X_SIDE + LINE_PITCH * min(index, SIDE_LINES - 1) + LINE_HALF
        box("m2", 0.2, y - LINE_HALF, right, y + LINE_HALF)
        if name == "VSS":
            via("m2", "m4", 0.5, y)
for index in range(SIDE_LINES):
    x = X_SIDE + LINE_PITCH * index
    box("m2", x - LINE_HALF, line_y(0, index), x + LINE_HALF, line_y(1, index))
    if TOP_LINES[index] == "VSS":
        via("m2", "m4", x, Y_MID)

# Metal4 VSS plane over both channels and the right end
low, high = line_y(0, len(BOTTOM_LINES) - 1) - 0.5, Y_ARRAY - PLANE_GAP
box("m4", 0, low, RIGHT, high)
box("m4", 0, mirror(1, high), RIGHT, line_y(1, SIDE_LINES - 1) + 0.5)
box("m4", X_SIDE - 0.5, high, RIGHT, mirror(1, high))

# tap rows
WIDTH = RIGHT
place(device("ptap1", w=f"{WIDTH}u", l="1u"), 0, 0)
place(device("ntap1", w=f"{WIDTH}u", l="1u"), 0, Y_NTAP)
box("nwell", 0, Y_P - 0.31, WIDTH, Y_NTAP + 1.24)
label("m1", "VSS", 1.0, 0.5)
label("m1", "VDD", 1.0, Y_NTAP + 0.5)

# gates under every other column from the third, each NAND2 output midway between two tails and
# its stack-node load beside it
GATE_COLUMN = 3
nand_x = [column_x(GATE_COLUMN + 2 * bit) + MIM / 2 - 0.42 for bit in range(5)]
inverter_x = nand_x[0] - 1.88
box("psd", inverter_x - 0.18, Y_P - 0.3, nand_x[-1] + 2.8 + 1.4, Y_P + WP + 0.3)

pre_pad, pre_off = inverter(inverter_x)
via("m1", "m3", *pre_pad)
box("m3", pre_pad[0] - 0.15, 0, pre_pad[0] + 0.15, pre_pad[1])
label("m3", "PRE_LATE", pre_pad[0], 0.15)
via("m1", "m2", *pre_off)
for bit, x in enumerate(nand_x):
    pad_trim, pad_off, out = nand(x)
    via("m1", "m3", *pad_trim)
    box("m3", pad_trim[0] - 0.15, 0, pad_trim[0] + 0.15, pad_trim[1])
    label("m3", f"TRIM{bit}", pad_trim[0], 0.15)
    via("m1", "m2", *pad_off)
    via("m1", "m3", *out)
    target = line_y(0, BOTTOM_LINES.index(f"plate{bit}"))
    box("m3", out[0] - 0.15, out[1], out[0] + 0.15, target)
    via("m2", "m3", out[0], target)
box("m2", pre_off[0], Y_OFF - 0.13, nand_x[-1] + 1.65, Y_OFF + 0.13)

# channel VSS to the tap row
box("m2", 0.35, 0.5, 0.65, line_y(0, len(BOTTOM_LINES) - 1))
via("m1", "m2", 0.5, 0.5)

os.makedirs(os.path.join("build", "gds"), exist_ok=True)
layout.write(os.path.join("build", "gds", "trimdac.gds"))
