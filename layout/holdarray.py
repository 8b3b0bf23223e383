# holdarray: per-channel select, driver and precharge slices under a common-centroid MIM array
import os
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("holdarray")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "m1": (8, 0), "via1": (19, 0),
          "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
          "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "psd": (14, 0)}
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


def nmos(w, ng=1):
    return device("nmos", model="sg13_lv_nmos", w=f"{w}u", l="0.13u", ng=str(ng))


def pmos(w, ng=1, length=0.13):
    return device("pmos", model="sg13_lv_pmos", w=f"{w}u", l=f"{length}u", ng=str(ng))


# slice rows, relative to the slice's VSS tap
Y_N, Y_P, Y_NTAP = 1.8, 5.6, 8.8
Y_GATE, Y_BAR, Y_STACK = 3.9, 5.175, 1.375


def gate_pad(x, y=Y_GATE):
    """Poly contact left of a gate finger at x (PCell origin); returns the pad centre."""
    box("poly", x + 0.10, y - 0.15, x + 0.47, y + 0.15)
    box("cont", x + 0.17, y - 0.08, x + 0.33, y + 0.08)
    box("m1", x + 0.10, y - 0.15, x + 0.40, y + 0.15)
    return x + 0.25, y


def column(x, y0, wn, wp, ng_n=1, ng_p=1):
    """N device below P device with their gates joined in poly."""
    place(nmos(wn, ng_n), x, y0 + Y_N)
    place(pmos(wp, ng_p), x, y0 + Y_P)
    right = 0.47 + 0.51 * (max(ng_n, ng_p) - 1)
    box("poly", x + 0.34, y0 + Y_N + wn / ng_n + 0.18 * (ng_n > 1), x + right, y0 + Y_P - 0.18 * (ng_p > 1))
    return gate_pad(x, y0 + Y_GATE)


def to_vss(x, y0, wn):
    box("m1", x, y0 + 0.5, x + 0.16, y0 + Y_N + wn / 2)


def to_vdd(x, y0, wp):
    box("m1", x, y0 + Y_P + wp / 2, x + 0.16, y0 + Y_NTAP + 0.5)


def output(x, y0, wn):
    box("m1", x + 0.58, y0 + Y_N + wn / 2, x + 0.74, y0 + Y_P + 0.2)


def jog(x0, x1, y):
    box("m1", x0, y - 0.13, x1, y + 0.13)


def inverter(x, y0, wn, wp):
    pad = column(x, y0, wn, wp)
    to_vss(x + 0.07, y0, wn)
    to_vdd(x + 0.07, y0, wp)
    output(x, y0, wn)
    return pad


# A input pull-up as strong as the N stack, so the driver input rises as fast as it falls
NAND_PULL_UP = 2.0


def nand(x, y0, tie=None):
    """NAND2 as two columns: B (second input, at x) and A (Q or QB, on top of the N stack)."""
    xa = x + 1.4
    pad_b = column(x, y0, 1.5, 1.0)
    pad_a = column(xa, y0, 1.5, NAND_PULL_UP)
    to_vss(x + 0.07, y0, 1.5)
    to_vdd(x + 0.07, y0, 1.0)
    to_vdd(xa + 0.07, y0, NAND_PULL_UP)
    output(xa, y0, 1.5)
    box("m1", x + 0.58, y0 + Y_STACK - 0.125, x + 0.74, y0 + Y_N + 0.75)
    box("m1", xa + 0.07, y0 + Y_STACK - 0.125, xa + 0.23, y0 + Y_N + 0.75)
    box("m1", x + 0.58, y0 + Y_STACK - 0.125, xa + 0.23, y0 + Y_STACK + 0.125)
    box("m1", x + 0.58, y0 + Y_BAR - 0.125, x + 0.74, y0 + Y_P + 0.5)
    box("m1", x + 0.58, y0 + Y_BAR - 0.125, xa + 0.74, y0 + Y_BAR + 0.125)
    if tie == "VSS":
        box("m1", x + 0.07, y0 + Y_N + 1.4, x + 0.30, y0 + Y_GATE)
    elif tie == "VDD":
        box("m1", x + 0.07, y0 + Y_GATE, x + 0.30, y0 + Y_P + 0.1)
    return pad_b, pad_a


def driver(x, y0):
    pad = column(x, y0, 2.5, 4.5, ng_n=2, ng_p=3)
    for finger in (0.07, 1.09):
        to_vss(x + finger, y0, 1.25)
        to_vdd(x + finger, y0, 1.5)
    output(x, y0, 1.25)
    box("m1", x + 1.60, y0 + Y_BAR - 0.125, x + 1.76, y0 + Y_P + 0.5)
    box("m1", x + 0.58, y0 + Y_BAR - 0.125, x + 1.76, y0 + Y_BAR + 0.125)
    return pad, (x + 0.66, y0 + 4.5)


# PRE pair length: the longest that restores an over-range node within one slot at ss, 125 C and
# 1.08 V, because a shorter pair leaks more at ff and 125 C
PRE_LENGTH = 0.4
PRE_PITCH = 0.38 + PRE_LENGTH
# the hold tap, the bottom device's middle diffusion, stays midway between two column taps
HOLD_TAP_X = 3.69


def precharge(x, y0):
    """PRE pair and its dummy at one pitch: top (x) from VDD to pre_mid, bottom from pre_mid to H,
    dummy (every diffusion on pre_mid) right of the bottom device."""
    middle, far = 0.07 + PRE_PITCH, 0.07 + 2 * PRE_PITCH
    xb, xd = x + HOLD_TAP_X - middle - 0.08, x + 5.32
    for device_x in (x, xb, xd):
        place(pmos(4, 2, PRE_LENGTH), device_x, y0 + Y_P)
    gate_end = 0.34 + PRE_PITCH + PRE_LENGTH

    # pair gates
    box("poly", x - 0.1, y0 + Y_BAR - 0.16, xb + gate_end, y0 + Y_P - 0.18)
    box("cont", x + 0.0, y0 + Y_BAR - 0.08, x + 0.16, y0 + Y_BAR + 0.08)
    box("m1", x - 0.05, y0 + Y_BAR - 0.13, x + 0.21, y0 + Y_BAR + 0.13)

    # dummy gate, contact on the right towards the late inverter
    box("poly", xd + 0.34, y0 + Y_BAR - 0.16, xd + gate_end + 0.44, y0 + Y_P - 0.18)
    box("cont", xd + gate_end + 0.18, y0 + Y_BAR - 0.08, xd + gate_end + 0.34, y0 + Y_BAR + 0.08)
    box("m1", xd + gate_end + 0.13, y0 + Y_BAR - 0.13, xd + gate_end + 0.39, y0 + Y_BAR + 0.13)

    # pre_mid: bottom outer diffusions and all of the dummy's, one Metal1 comb
    for finger in (0.07, far):
        to_vdd(x + finger, y0, 2.0)
    for finger in (xb + 0.07, xb + far, xd + 0.07, xd + middle, xd + far):
        box("m1", finger, y0 + Y_P + 1.0, finger + 0.16, y0 + Y_P + 2.55)
    box("m1", xb + 0.07, y0 + Y_P + 2.3, xd + far + 0.16, y0 + Y_P + 2.55)
    via("m1", "m2", x + middle + 0.08, y0 + Y_P + 0.4)
    via("m1", "m2", xb + 0.15, y0 + Y_P + 0.4)
    box("m2", x + middle + 0.08, y0 + Y_P + 0.25, xb + 0.15, y0 + Y_P + 0.55)

    via("m1", "m4", xb + middle + 0.08, y0 + Y_P + 1.0)
    return (x + 0.08, y0 + Y_BAR), (xd + gate_end + 0.26, y0 + Y_BAR), (xb + middle + 0.08, y0 + Y_P + 1.0)


def stack_hold(x, y0, stack_x):
    """PMOS load, 1 by 0.6 um, gate on the NAND stack node, source, drain and well on VDD: inverted
    while the node sits at VSS, so a falling WSEL cannot kick it below VSS. Its gate reaches the
    stack node on Metal2 under the driver."""
    place(pmos(1.0, 1, 0.6), x, y0 + Y_P)
    box("poly", x + 0.34, y0 + Y_GATE - 0.15, x + 0.94, y0 + Y_P)
    box("cont", x + 0.56, y0 + Y_GATE - 0.08, x + 0.72, y0 + Y_GATE + 0.08)
    box("m1", x + 0.49, y0 + Y_GATE - 0.15, x + 0.79, y0 + Y_GATE + 0.15)
    box("m1", x + 0.56, y0 + Y_STACK, x + 0.72, y0 + Y_GATE)
    for finger in (0.07, 1.05):
        to_vdd(x + finger, y0, 1.0)
    via("m1", "m2", stack_x, y0 + Y_STACK)
    via("m1", "m2", x + 0.64, y0 + Y_STACK)
    box("m2", stack_x, y0 + Y_STACK - 0.15, x + 0.64, y0 + Y_STACK + 0.15)


# slice columns right of the PRE stage, the same in channel and dump slices
X_LATE, X_WSEL, X_NAND, X_DRIVER, X_HOLD = 9.6, 11.0, 13.8, 16.6, 19.4


def draw_slice(x, y0, kind, k=0):
    """A slice: "channel" k, "dump" (its NAND and driver, with QB and the select input high) or "loads" (QB dummies)."""
    if kind == "loads":
        return [("QB", nand(x + n * 2.8, y0, tie="VSS")[1]) for n in range(7)], None
    pins, hold = [], None
    if kind == "channel":
        pre_in = inverter(x, y0, 0.5, 0.75)
        bar, dummy_gate, hold = precharge(x + 1.5, y0)
        jog(x + 0.58, bar[0] + 0.1, bar[1])
        # late inverter, fed on Metal1 under the pair, driving the dummy gate
        late = inverter(x + X_LATE, y0, 1.0, 1.5)
        jog(x + 0.58, late[0] + 0.1, late[1])
        jog(dummy_gate[0] - 0.13, x + X_LATE + 0.74, dummy_gate[1])
        pins.append((f"PRE_LATE{k}", (x + X_LATE + 0.66, y0 + 4.5)))
        wsel_in = inverter(x + X_WSEL, y0, 0.5, 0.75)
        wsel_buf = inverter(x + X_WSEL + 1.4, y0, 0.5, 0.75)
        jog(x + X_WSEL + 0.58, wsel_buf[0] + 0.1, wsel_buf[1])
        pins += [(f"PRE{k}", pre_in), (f"WSEL{k}", wsel_in)]
    pad_b, pad_a = nand(x + X_NAND, y0, tie=None if kind == "channel" else "VDD")
    if kind == "channel":
        jog(x + X_WSEL + 1.98, pad_b[0] + 0.1, pad_b[1])
        stack_hold(x + X_HOLD, y0, x + X_NAND + 1.105)
    gate, out = driver(x + X_DRIVER, y0)
    jog(x + X_NAND + 1.98, gate[0] + 0.1, gate[1])
    pins += [("Q", pad_a), (f"G{k}", out)] if kind == "channel" else [("QB", pad_a), ("GD", out)]
    return pins, hold


# Signal tracks under the slices, top down, each with its pitch to the track above (VSS is a shield).
# Q, QB and GD each run between shields, because each has a neighbour that would switch the other way.
# The G lines switch one at a time, so they need no shield between them, only room.
# Every WSEL and PRE line runs between shields too. Side by side, two neighbours rising together
# lifted a line that its driver held high up to 0.2 V above VDD.
# PRE_LATE, which times the trim plates, leaves at the left edge beside the hold buses.
G_PITCH, SHIELD_PITCH, INPUT_PITCH = 1.5, 1.5, 0.6
TRACKS = ([("G0", 0.0)] + [(f"G{k}", G_PITCH) for k in range(1, 8)]
          + [(name, SHIELD_PITCH) for name in ("VSS", "GD", "VSS", "Q", "VSS", "QB", "VSS")]
          + [(name, INPUT_PITCH) for kind in ("WSEL", "PRE", "PRE_LATE") for k in range(8)
             for name in (f"{kind}{k}", "VSS")])
TRACK_TOP, TRACK_BOTTOM = 1.0, 0.7
TRACK_DEPTH = sum(pitch for name, pitch in TRACKS)

# capacitor array: 2 x 16 units, two mirrored columns for each channel, ringed by dummies
MIM, PX, PY = 17.96, 22.6, 21.8
COLUMNS, ROWS = 18, 4
# one slice under each column, its hold tap midway between two column taps
SLICE_Y, SLICE_PITCH, SLICE_X = TRACK_BOTTOM + TRACK_DEPTH + TRACK_TOP, PX, 18.7
BUS_Y, BUS_PITCH, BUS_HALF = SLICE_Y + 12.2, 1.4, 0.2
AX, AY = 3.5, BUS_Y + 16 * BUS_PITCH + 5.0
WIDTH = AX + COLUMNS * PX + 5.0
unit = device("cmim", model="cap_cmim", w=f"{MIM}u", l=f"{MIM}u")

# Channel of each active column, left to right. Each channel holds a mirrored pair of columns,
# and channels written one after another sit at opposite depths, so a bowl-shaped gradient
# does not order gain by channel.
COLUMN_CHANNELS = (0, 2, 4, 6, 7, 5, 3, 1, 1, 3, 5, 7, 6, 4, 2, 0)


def tie_dummy(x, y, side):
    """Short a dummy's top plate to its own bottom plate through a tab on the ring's outer side."""
    cx, cy = x + MIM / 2, y + MIM / 2
    dx, dy = {"bottom": (0, -1), "top": (0, 1), "left": (-1, 0), "right": (1, 0)}[side]
    ex, ey = cx + dx * (MIM / 2 + 2.0), cy + dy * (MIM / 2 + 2.0)
    if dx:
        box("m5", cx, ey - 1.0, ex + dx * 0.6, ey + 1.0)
        box("tm1", cx, ey - 1.0, ex + dx * 1.0, ey + 1.0)
    else:
        box("m5", ex - 1.0, cy, ex + 1.0, ey + dy * 0.6)
        box("tm1", ex - 1.0, cy, ex + 1.0, ey + dy * 1.0)
    box("topvia1", ex - 0.21, ey - 0.21, ex + 0.21, ey + 0.21)


taps = []
for j in range(COLUMNS):
    for i in range(ROWS):
        x, y = AX + j * PX, AY + i * PY
        place(unit, x, y)
        dummy = j in (0, COLUMNS - 1) or i in (0, ROWS - 1)
        if dummy:
            tie_dummy(x, y, "bottom" if i == 0 else "top" if i == ROWS - 1 else "left" if j == 0 else "right")
        # bottom plates joined across the gaps
        if j < COLUMNS - 1:
            box("m5", x + MIM, y + 8.1, x + PX, y + 10.1)
        if i < ROWS - 1:
            for sx in (2.0, 14.2):
                box("m5", x + sx, y + MIM, x + sx + 2.0, y + PY)
    x, cx = AX + j * PX, AX + j * PX + MIM / 2
    if j < COLUMNS - 1:
        # TM1 ground strip between columns, so every top plate sees VSS at its sides
        gx = x + MIM + (PX - MIM) / 2
        box("tm1", gx - 0.82, AY, gx + 0.82, AY + (ROWS - 1) * PY + MIM)
        for i in range(ROWS):
            box("topvia1", gx - 0.21, AY + i * PY + 8.89, gx + 0.21, AY + i * PY + 9.31)
    if 0 < j < COLUMNS - 1:
        # active column: bridge the two units, step down to Metal4 below the lower one.
        # Column taps reach the lowest bus and slice taps the highest, whatever their own bus,
        # so every hold net carries the same Metal4 over the same ground plane.
        y1 = AY + PY
        box("tm1", cx - 1.0, y1 + MIM - 0.5, cx + 1.0, y1 + PY + 0.5)
        box("tm1", cx - 1.0, y1 - 2.14, cx + 1.0, y1 + 0.5)
        box("topvia1", cx - 0.21, y1 - 1.72, cx + 0.21, y1 - 1.30)
        box("m5", cx - 0.5, y1 - 1.82, cx + 0.5, y1 - 1.2)
        box("via4", cx - 0.095, y1 - 1.605, cx + 0.095, y1 - 1.415)
        box("m4", cx - 0.25, y1 - 1.3, cx + 0.25, BUS_Y - BUS_HALF)
        taps.append((COLUMN_CHANNELS[j - 1], cx))

# slices along the bottom edge of the array: eight channels, the dump side, the QB loads
ports = []
for k, kind in enumerate(["channel"] * 8 + ["dump", "loads"]):
    pins, hold = draw_slice(SLICE_X + k * SLICE_PITCH, SLICE_Y, kind, k)
    ports += pins
    if hold:
        taps.append((k, hold[0]))
        box("m4", hold[0] - 0.25, hold[1], hold[0] + 0.25, BUS_Y + 16 * BUS_PITCH + BUS_HALF)

# supply rails and n-well
place(device("ptap1", w=f"{WIDTH}u", l="1u"), 0, SLICE_Y)
place(device("ntap1", w=f"{WIDTH}u", l="1u"), 0, SLICE_Y + Y_NTAP)
box("nwell", 0, SLICE_Y + Y_P - 0.31, WIDTH, SLICE_Y + Y_NTAP + 1.24)
box("psd", 0, SLICE_Y + Y_P - 0.3, WIDTH, SLICE_Y + Y_P + 2.3)
label("m1", "VSS", 1.0, SLICE_Y + 0.5)
label("m1", "VDD", 1.0, SLICE_Y + Y_NTAP + 0.5)

# hold buses on Metal2: H k between VSS shields, all of them the full width
# A VSS Metal3 plane covers the stack, so no Metal4 tap sees another channel's bus.
# It opens only where a tap drops through Via3 and Via2 to its own bus.
plane = pya.Region(pya.DBox(0, BUS_Y - 1.0, WIDTH - 1.0, BUS_Y + 16 * BUS_PITCH + 1.0).to_itype(layout.dbu))
for line in range(17):
    y = BUS_Y + line * BUS_PITCH
    if line % 2:
        k = line // 2
        box("m2", 0, y - BUS_HALF, AX + COLUMNS * PX - 1.0, y + BUS_HALF)
        label("m2", f"H{k}", 0.2, y)
        for channel, tx in taps:
            if channel == k:
                via("m2", "m4", tx, y)
                plane -= pya.Region(pya.DBox(tx - 0.6, y - 0.6, tx + 0.6, y + 0.6).to_itype(layout.dbu))
    else:
        box("m2", 0, y - BUS_HALF, WIDTH - 1.0, y + BUS_HALF)
        for n in range(int(WIDTH / 10.0)):
            box("via2", 5.0 + 10.0 * n - 0.095, y - 0.095, 5.0 + 10.0 * n + 0.095, y + 0.095)
        via("m3", "m5", WIDTH - 2.0, y)
top.shapes(layout.layer(*LAYERS["m3"])).insert(plane)

# VSS spine at the right: rail, plane and bottom plates
spine = WIDTH - 2.0
box("m5", spine - 0.5, SLICE_Y + 0.2, spine + 0.5, AY + 8.1 + 2.0)
box("m5", AX + (COLUMNS - 1) * PX + MIM, AY + 8.1, spine + 0.5, AY + 10.1)
via("m1", "m5", spine, SLICE_Y + 0.5)

# signal tracks below the slices: G, GD and PRE_LATE to the left edge, Q, QB and the inputs to the
# right edge. QB runs as far left as Q, so the two see the same track and the same shields.
# Every WSEL and PRE line starts at channel 0, and every PRE_LATE line ends at channel 7, so all
# eight of a kind carry the same load.
q_from = min(p[0] for n, p in ports if n in ("Q", "QB")) - 0.2
late_to = max(p[0] for n, p in ports if n.startswith("PRE_LATE")) + 0.2
input_from = {kind: min(p[0] for n, p in ports if n.rstrip("0123456789") == kind) - 0.2 for kind in ("WSEL", "PRE")}
shields = []
y = SLICE_Y - TRACK_TOP
for name, pitch in TRACKS:
    y -= pitch
    if name == "VSS":
        box("m2", 0, y - 0.15, WIDTH - 1.0, y + 0.15)
        box("via2", spine - 0.095, y - 0.095, spine + 0.095, y + 0.095)
        shields.append(y)
        continue
    xs = [p[0] for n, p in ports if n == name]
    left = name.startswith(("G", "PRE_LATE"))
    if name.startswith("PRE_LATE"):
        x0, x1 = 0, late_to
    elif left:
        x0, x1 = 0, max(xs) + 0.2
    elif name in ("Q", "QB"):
        x0, x1 = q_from, WIDTH
    else:
        x0, x1 = input_from[name.rstrip("0123456789")], WIDTH
    box("m2", x0, y - 0.15, x1, y + 0.15)
    label("m2", name, 0.1 if left else WIDTH - 0.1, y)
    for px, py in (p for n, p in ports if n == name):
        via("m1", "m3", px, py)
        box("m3", px - 0.15, y - 0.15, px + 0.15, py)
        box("via2", px - 0.095, y - 0.095, px + 0.095, y + 0.095)

# shields tied to the VSS spine on Metal3
box("m3", spine - 0.2, min(shields) - 0.2, spine + 0.2, SLICE_Y + 0.5)

os.makedirs(os.path.join("build", "gds"), exist_ok=True)
layout.write(os.path.join("build", "gds", "holdarray.gds"))
