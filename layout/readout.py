# readout: eight read-select slices on a shielded bus, the bus reset pair, and the hv follower with its bias
import os
import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("readout")

LAYERS = {"poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "psd": (14, 0), "tgo": (44, 0)}

# rows of the low-voltage part, bottom to top (um)
RAIL_LOW = (0.3, 0.8)
Y_N = 1.4            # inverter NMOS
Y_GATE = 2.45        # inverter gate pads
Y_P = 3.05           # inverter and reset PMOS
Y_JUMP = Y_P + 0.375
Y_VDD = 4.35
Y_SHIELD_LOW = 5.0
Y_BUS = 5.75         # 0.2 wide, 0.5 from either shield
Y_SHIELD_HIGH = 6.5
Y_STACK = 7.05       # read-select stacks
RAIL_HIGH = (9.3, 9.8)
TOP = RAIL_HIGH[1]

# enable tracks on Metal3, from the buffers at the far left to the hv part
Y_REN_N = 1.15
Y_REN = Y_GATE

# columns of the low-voltage part: enable buffers and reset logic, then the slices
NTAP_LEFT = 1.3
X_LOGIC = 2.8
LOGIC = ["ren", "ren_buffer", "rrst", "delay", "dummy", "reset"]
PITCH = 2.0
X_SLICE = X_LOGIC + 1.4 * len(LOGIC)
NTAP_RIGHT = X_SLICE + 7 * PITCH + 1.6
X_SPLIT = NTAP_RIGHT + 1.4   # ptap column between the two parts

# hv part
# The follower's well keeps 2.2 um from the buried layer under the VDD tie (NBL.d).
X_FOLLOW = NTAP_RIGHT + 3.7  # follower active, left edge
X_OFF = X_FOLLOW + 11.4
X_CASCODE = X_OFF + 2.0
X_IDLE = X_CASCODE + 2.5
X_MIRROR_WELL = X_IDLE + 2.8
MIRROR_GAP = 0.48    # between the two mirror halves and the diode
Y_OUT = 6.5          # Metal2 OUT line
Y_DIODE = 7.38       # Metal2 pdiode line
Y_IBUF = 1.75        # Metal2 joining the two IBUF sources
Y_VDD_HV = 3.5       # Metal3 VDD to MN_IDLE, under the follower
Y_MIRROR = 3.0
RING_LOW = (1.66, 2.21)
RING_HIGH = (7.75, 8.3)
TGO_Y = (1.1, 8.9)


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, x1, x2, y, width=0.3):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width=0.16):
    box(name, x - width / 2, y1, x + width / 2, y2)


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(x, y):
    square("cont", x, y, 0.16)
    square("poly", x, y, 0.3)
    square("m1", x, y, 0.26)


def via1(x, y):
    square("via1", x, y, 0.19)
    square("m1", x, y, 0.29)
    square("m2", x, y, 0.29)


def via2(x, y):
    square("via2", x, y, 0.19)
    square("m2", x, y, 0.29)
    square("m3", x, y, 0.29)


def stack_via(x, y):
    via1(x, y)
    square("m2", x, y, 0.4)
    via2(x, y)


def label(name, text, x, y):
    top.shapes(layout.layer(LAYERS[name][0], 25)).insert(pya.DText(text, pya.DTrans(x, y)))


cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"PCell {name} not found: run with KLAYOUT_PATH set to the kit's klayout folder")
        cells[key] = cell
    return cells[key]


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def gate_span(cell):
    """x range and bottom of the first gate finger of an unrotated MOS PCell."""
    polys = [shape.dbbox() for shape in cell.shapes(layout.layer(*LAYERS["poly"])).each()]
    first = min(polys, key=lambda b: b.left)
    return first.left, first.right, first.bottom


def lv(kind, w, l=0.13, ng=1):
    return pcell(kind, model=f"sg13_lv_{kind}", w=f"{w:g}u", l=f"{l:g}u", ng=ng, m=1)


def tap(kind, x1, y1, x2, y2):
    place(pcell(kind, w=f"{x2 - x1:g}u", l=f"{y2 - y1:g}u"), x1, y1)
    box("m1", x1, y1, x2, y2)


def column(x, wp=0.75, nmos=True):
    """PMOS over a 0.5 um NMOS, gates joined in poly with a pad at the left; returns the pad's x."""
    pmos = lv("pmos", wp)
    place(pmos, x, Y_P)
    left, right, bottom = gate_span(pmos)
    if nmos:
        place(lv("nmos", 0.5), x, Y_N)
    box("poly", x + left, Y_N + 0.68 if nmos else Y_GATE, x + right, Y_P + bottom)
    box("poly", x + 0.10, Y_GATE - 0.15, x + right, Y_GATE + 0.15)
    box("cont", x + 0.17, Y_GATE - 0.08, x + 0.33, Y_GATE + 0.08)
    box("m1", x + 0.10, Y_GATE - 0.15, x + 0.40, Y_GATE + 0.15)
    return x + 0.25


def inverter(x):
    pad = column(x)
    vwire("m1", x + 0.15, RAIL_LOW[1], Y_N + 0.25)
    vwire("m1", x + 0.15, Y_P + 0.375, Y_VDD)
    via1(x + 0.15, Y_VDD)
    vwire("m1", x + 0.66, Y_N + 0.25, Y_P + 0.375)
    return pad, x + 0.66


def jog(x1, x2):
    box("m1", x1, Y_GATE - 0.13, x2, Y_GATE + 0.13)


def control(name, x):
    vwire("m2", x, 0, Y_GATE, 0.2)
    via1(x, Y_GATE)
    label("m2", name, x, 0.15)


# ---------------------------------------------------------------- enable buffers and reset pair
x_logic = {name: X_LOGIC + 1.4 * i for i, name in enumerate(LOGIC)}

pad, ren_n = inverter(x_logic["ren"])
control("REN", pad)
pad, ren = inverter(x_logic["ren_buffer"])
jog(ren_n - 0.08, pad + 0.15)
stack_via(ren_n, Y_JUMP)
vwire("m3", ren_n, Y_REN_N, Y_JUMP, 0.3)
stack_via(ren, Y_JUMP)
vwire("m3", ren, Y_REN, Y_JUMP, 0.3)

pad, rrst_n = inverter(x_logic["rrst"])
control("RRST", pad)
pad, rrst = inverter(x_logic["delay"])
jog(rrst_n - 0.08, pad + 0.15)

# MP_RESET_DUMMY and MP_RESET side by side, same orientation, drains up to the bus
x = x_logic["dummy"]
dummy = lv("pmos", 0.15)
place(dummy, x, Y_P)
left, right, bottom = gate_span(dummy)
box("poly", x + left, Y_GATE, x + right, Y_P + bottom)
box("poly", x + 0.10, Y_GATE - 0.15, x + right, Y_GATE + 0.15)
box("cont", x + 0.17, Y_GATE - 0.08, x + 0.33, Y_GATE + 0.08)
box("m1", x + 0.10, Y_GATE - 0.15, x + 0.40, Y_GATE + 0.15)
jog(rrst - 0.08, x + 0.40)
box("m1", x + 0.07, Y_P + 0.02, x + 0.23, Y_P + 0.65)
box("m1", x + 0.64, Y_P + 0.02, x + 0.80, Y_P + 0.65)
box("m1", x + 0.07, Y_P + 0.45, x + 0.80, Y_P + 0.65)
vwire("m1", x + 0.72, Y_P + 0.45, Y_BUS)
via1(x + 0.72, Y_BUS)
bus_start = x + 0.62

x = x_logic["reset"]
reset_pad = column(x, wp=0.3, nmos=False)
vwire("m1", x + 0.15, Y_P + 0.15, Y_VDD)
via1(x + 0.15, Y_VDD)
vwire("m1", x + 0.66, Y_P + 0.15, Y_BUS)
via1(x + 0.66, Y_BUS)

# di_rrst_n over the delay inverter and the dummy on Metal2
via1(rrst_n, Y_JUMP)
hwire("m2", rrst_n, reset_pad + 0.1, Y_JUMP)
vwire("m2", reset_pad, Y_GATE, Y_JUMP + 0.15, 0.2)
via1(reset_pad, Y_GATE)

# ---------------------------------------------------------------- read-select slices
# Each stack is turned on its side: H at the top, bus at the bottom, both gates joined by a
# poly bar on the right where the slice's inverter output comes up.
stack = lv("pmos", 1.0, 0.3, 2)
for k in range(8):
    x = X_SLICE + k * PITCH
    pad, out = inverter(x)
    control(f"RSEL{k}", pad)

    place(stack, x + 0.3, Y_STACK, 1)
    box("poly", x + 0.44, Y_STACK + 0.34, x + 0.81, Y_STACK + 1.32)
    box("cont", x + 0.58, Y_STACK + 0.75, x + 0.74, Y_STACK + 0.91)
    vwire("m1", out, Y_N + 0.25, Y_STACK + 0.96)
    box("m1", x - 0.3, Y_STACK + 0.75, x + 0.3, Y_STACK + 0.91)

    # bus end down to the bus, H end up past the stack to its port
    vwire("m1", x + 0.05, Y_BUS, Y_STACK + 0.2)
    via1(x + 0.05, Y_BUS)
    vwire("m1", x + 0.05, Y_STACK + 1.45, Y_STACK + 1.9, 0.29)
    via1(x + 0.05, Y_STACK + 1.85)
    vwire("m2", x + 0.05, Y_STACK + 1.85, TOP, 0.2)
    label("m2", f"H{k}", x + 0.05, TOP - 0.15)

# VSS teeth between the slices on Metal1 and Metal2, from the upper bus shield to the top rail
for k in range(9):
    x = X_SLICE + 0.05 + (k - 0.5) * PITCH
    vwire("m1", x, Y_SHIELD_HIGH - 0.15, RAIL_HIGH[0], 0.2)
    vwire("m2", x, Y_SHIELD_HIGH, TOP, 0.2)
    via1(x, sum(RAIL_HIGH) / 2)
    via2(x, Y_STACK + 1.0)

# ---------------------------------------------------------------- wells, VDD rail, bus and its shields
box("nwell", NTAP_LEFT - 0.24, Y_P - 0.31, NTAP_RIGHT + 0.84, Y_STACK + 1.97)
box("psd", X_LOGIC - 0.18, Y_P - 0.3, X_SLICE + 7 * PITCH + 0.99, Y_P + 1.05)
for x in (NTAP_LEFT, NTAP_RIGHT):
    tap("ntap1", x, 3.3, x + 0.6, 5.3)
    via1(x + 0.3, Y_VDD)
hwire("m2", 0, NTAP_RIGHT + 0.45, Y_VDD, 0.4)
label("m2", "VDD", 0.2, Y_VDD)

shield_start = bus_start - 0.6
shield_end = X_FOLLOW - 0.8
for y in (Y_SHIELD_LOW, Y_SHIELD_HIGH):
    hwire("m2", shield_start, shield_end, y)
    via1(X_SPLIT + 0.25, y)
for x in [shield_start + 0.3] + [X_SLICE + 0.05 + (k - 0.5) * PITCH for k in range(9)] + [X_SPLIT + 0.25]:
    via2(x, Y_SHIELD_LOW)
via2(shield_start + 0.3, Y_SHIELD_HIGH)
hwire("m2", bus_start, X_FOLLOW - 0.44, Y_BUS, 0.2)
box("m3", shield_start, Y_SHIELD_LOW - 0.15, shield_end, RAIL_HIGH[0])

# ---------------------------------------------------------------- follower in its own well, tied to OUT
# Turned on its side so that its gate bar faces the bus. Stripes from the top: OUT, VSS, OUT, VSS, OUT.
follower = pcell("pmosHV", w="32u", l="0.45u", ng=4, m=1)
place(follower, X_FOLLOW, Y_BUS + 1.81, 3)
box("poly", X_FOLLOW - 0.59, Y_BUS - 1.47, X_FOLLOW - 0.12, Y_BUS + 1.47)
contact(X_FOLLOW - 0.44, Y_BUS)
via1(X_FOLLOW - 0.44, Y_BUS)
box("m1", X_FOLLOW - 0.585, Y_BUS - 0.2, X_FOLLOW - 0.295, Y_BUS + 0.2)

tie = X_FOLLOW + 9.45
for k in range(5):
    y = Y_BUS + 1.66 - 0.83 * k
    if k % 2:
        box("m1", X_FOLLOW + 8, y - 0.08, X_FOLLOW + 9.05, y + 0.08)
        via1(X_FOLLOW + 8.9, y)
    else:
        box("m1", X_FOLLOW + 8, y - 0.08, tie + 0.2, y + 0.08)
vwire("m2", X_FOLLOW + 8.9, 3.5, Y_BUS + 0.83, 0.2)
via1(X_FOLLOW + 8.9, 3.5)
vwire("m1", X_FOLLOW + 8.9, RAIL_LOW[1], 3.5)
tap("ntap1", tie, Y_BUS - 1.81, tie + 0.6, Y_BUS + 1.81)
box("nwell", X_FOLLOW - 0.62, Y_BUS - 2.43, tie + 1.22, Y_BUS + 2.43)
via1(tie + 0.3, Y_OUT)
vwire("m2", tie + 0.3, Y_OUT, TOP, 0.3)
label("m2", "OUT", tie + 0.3, TOP - 0.15)

# ---------------------------------------------------------------- output pull-down and bias cascode
off = pcell("nmosHV", w="2u", l="0.45u", ng=1, m=1)
place(off, X_OFF, 4.5)
vwire("m1", X_OFF + 0.15, RAIL_LOW[1], 4.6)
via1(X_OFF + 0.98, Y_OUT)
box("poly", X_OFF + 0.34, 3.85, X_OFF + 0.79, 4.4)
contact(X_OFF + 0.565, 4.03)
vwire("m1", X_OFF + 0.565, Y_REN_N, 4.03)
stack_via(X_OFF + 0.565, Y_REN_N)
hwire("m3", ren_n - 0.15, X_IDLE + 0.74, Y_REN_N)

# MN_CASC, then MN_IDLE as its copy: drains outside, source (IBUF) in the middle, gate bar below
cascode = pcell("nmosHV", w="10u", l="0.5u", ng=2, m=1)
for x in (X_CASCODE, X_IDLE):
    place(cascode, x, 2.8)
    box("poly", x + 0.34, 2.3, x + 1.72, 2.65)
    contact(x + 0.59, Y_REN)
    box("m1", x + 0.445, Y_REN - 0.145, x + 0.77, Y_REN + 0.145)
    vwire("m1", x + 1.03, Y_IBUF, 2.9)
    via1(x + 1.03, Y_IBUF)
stack_via(X_CASCODE + 0.59, Y_REN)
hwire("m3", ren - 0.15, X_CASCODE + 0.74, Y_REN)
vwire("m1", X_IDLE + 0.59, Y_REN_N, Y_REN)
stack_via(X_IDLE + 0.59, Y_REN_N)

hwire("m2", X_CASCODE + 1.03, X_IDLE + 1.03, Y_IBUF)
vwire("m2", X_CASCODE + 1.03, 0, Y_IBUF, 0.3)
label("m2", "IBUF", X_CASCODE + 1.03, 0.15)
for x in (0.15, 1.91):
    via1(X_CASCODE + x, Y_DIODE)
    stack_via(X_IDLE + x, Y_VDD_HV)

# VDD on Metal3 from the end of the low-voltage rail
stack_via(NTAP_RIGHT + 0.3, Y_VDD)
vwire("m3", NTAP_RIGHT + 0.3, Y_VDD_HV - 0.15, Y_VDD + 0.15, 0.3)
hwire("m3", NTAP_RIGHT + 0.3, X_IDLE + 1.91, Y_VDD_HV)

# ---------------------------------------------------------------- bias mirror in its VDDR well
# Fingers of 4 um: six mirror fingers, the diode, six more, with a dummy at each end.
# Columns: V to VDDR (down to the ring), O to OUT (Metal2 across), D the diode drain.
half = pcell("pmosHV", w="28u", l="1u", ng=7, m=1)
diode = pcell("pmosHV", w="4u", l="1u", ng=1, m=1)
ring_left = X_MIRROR_WELL + 0.62
x_left = ring_left + 1.15
x_diode = x_left + 9.96 + MIRROR_GAP
x_right = x_diode + 1.68 + MIRROR_GAP
x_end = x_right + 9.96
ring_right = x_end + 0.6
for x, cell in ((x_left, half), (x_diode, diode), (x_right, half)):
    place(cell, x, Y_MIRROR)
box("psd", x_left - 0.18, Y_MIRROR - 0.4, x_end + 0.18, Y_MIRROR + 4.4)

columns = [(x_left + 0.15 + 1.38 * i, role) for i, role in enumerate("VVOVOVOV")]
columns += [(x_diode + 0.15, "V"), (x_diode + 1.53, "D")]
columns += [(x_right + 0.15 + 1.38 * i, role) for i, role in enumerate("VOVOVOVV")]
outs = []
for x, role in columns:
    if role == "V":
        vwire("m1", x, RING_LOW[1] - 0.05, Y_MIRROR + 0.1)
    elif role == "O":
        via1(x, Y_OUT)
        outs.append(x)
    else:
        vwire("m1", x, Y_MIRROR + 3.9, 7.3)

gates = [x_left + 0.84 + 1.38 * i for i in range(1, 7)] + [x_diode + 0.84] + [x_right + 0.84 + 1.38 * i for i in range(6)]
box("poly", gates[0] - 0.5, 7.1, gates[-1] + 0.5, 7.55)
for x in gates:
    box("cont", x - 0.08, Y_DIODE - 0.08, x + 0.08, Y_DIODE + 0.08)
box("m1", gates[0] - 0.145, Y_DIODE - 0.145, gates[-1] + 0.13, Y_DIODE + 0.145)
via1(gates[0], Y_DIODE)
hwire("m2", X_CASCODE + 0.15, gates[0], Y_DIODE)
hwire("m2", tie + 0.3, outs[-1], Y_OUT)

# dummy gates down to the ring
for x in (x_left + 0.84, x_right + 0.84 + 1.38 * 6):
    box("poly", x - 0.5, 2.43, x + 0.5, Y_MIRROR - 0.17)
    box("cont", x - 0.08, 2.5, x + 0.08, 2.66)
    box("m1", x - 0.13, RING_LOW[1] - 0.05, x + 0.13, 2.71)

# ntap ring on VDDR
tap("ntap1", ring_left, RING_LOW[0], ring_right + 0.55, RING_LOW[1])
tap("ntap1", ring_left, RING_HIGH[0], ring_right + 0.55, RING_HIGH[1])
tap("ntap1", ring_left, RING_LOW[1], ring_left + 0.55, RING_HIGH[0])
tap("ntap1", ring_right, RING_LOW[1], ring_right + 0.55, RING_HIGH[0])
well_right = ring_right + 0.55 + 0.62
box("nwell", X_MIRROR_WELL, RING_LOW[0] - 0.62, well_right, RING_HIGH[1] + 0.62)
box("tgo", X_SPLIT + 0.77, TGO_Y[0], well_right, TGO_Y[1])

WIDTH = well_right + 0.27 + 0.5
via1(ring_right + 0.275, 5.0)
hwire("m2", ring_right + 0.275, WIDTH, 5.0)
label("m2", "VDDR", WIDTH - 0.2, 5.0)

# ---------------------------------------------------------------- substrate ring
tap("ptap1", 0, RAIL_LOW[0], WIDTH, RAIL_LOW[1])
tap("ptap1", 0, RAIL_HIGH[0], WIDTH, RAIL_HIGH[1])
for x in (0, X_SPLIT, WIDTH - 0.5):
    tap("ptap1", x, RAIL_LOW[1], x + 0.5, RAIL_HIGH[0])
label("m1", "VSS", 1.0, sum(RAIL_LOW) / 2)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/readout.gds")
