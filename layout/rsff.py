# rsff: the Q half drawn once and placed twice, mirrored about x = 0 for QB, CLR's inverter on the axis
import os
import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rsff")
half = layout.create_cell("rsff_half")

LAYERS = {"poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "m1": (8, 0),
          "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0)}

# left half, outer edge to axis: name, nmos w, pmos w, l, fingers, place in a NAND3 stack;
# "cap" is a MOS load with both devices on their rails, "hold" a lone PMOS load on the stack node
# between its neighbours
COLUMNS = [
    ("IN", 0.5, 0.75, 0.13, 1, None),
    ("BUF", 0.5, 0.75, 0.13, 1, None),
    ("CAP0", 0.6, 0.9, 1.0, 1, "cap"),
    ("DLY1", 0.3, 0.3, 0.26, 1, None),
    ("CAP1", 0.75, 1.5, 0.8, 1, "cap"),
    ("DLY2", 0.3, 0.3, 0.26, 1, None),
    ("CAP2", 1.5, 0.75, 0.8, 1, "cap"),
    ("PULSE2", 1.0, 0.75, 0.13, 1, "foot"),
    ("PULSE_HOLD", 0, 0.75, 0.5, 1, "hold"),
    ("PULSE1", 1.0, 0.75, 0.13, 1, "middle"),
    ("PULSE0", 1.0, 0.75, 0.13, 1, "head"),
    ("LATCH2", 1.5, 1.0, 0.13, 1, "foot"),
    ("LATCH_HOLD1", 0, 1.0, 0.6, 1, "hold"),
    ("LATCH1", 1.5, 1.0, 0.13, 1, "middle"),
    ("LATCH_HOLD0", 0, 1.0, 0.6, 1, "hold"),
    ("LATCH0", 1.5, 1.0, 0.13, 1, "head"),
    ("PRE", 1.0, 1.5, 0.13, 1, None),
    ("OUT", 3.0, 4.5, 0.13, 2, None),
    ("FB", 0.75, 1.125, 0.13, 1, None),
]
SIZE = {name: (wn, wp, length, fingers) for name, wn, wp, length, fingers, stage in COLUMNS}
GAP = 0.5
AXIS_HALF = 0.405     # half the CLR inverter

# rows, bottom to top (um)
Y_N = 1.0
Y_BAR = 6.3           # joins the NAND3 pull-up drains
Y_P = 6.8
P_TOP = Y_P + 2.25
Y_NTAP = P_TOP + 0.6
RING_TOP = Y_NTAP + 1.85

# Metal2 tracks between the rows, each height shared by a net and its mirror image.
# The two feedback nets cross the axis on either side of the CLR track, so each has the
# same neighbours and the latch switches alike in both directions.
TRACK = {"in": 3.0, "dly": 3.0, "set": 3.0, "qn": 3.0, "n": 3.55, "q": 3.55,
         "start": 4.1, "fb_q": 4.65, "clr": 5.2, "fb_qb": 5.75}


class Canvas:
    def __init__(self, cell, sign=1):
        self.cell = cell
        self.sign = sign

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = self.sign * x1, self.sign * x2
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(layout.layer(*LAYERS[name])).insert(shape)

    def cut(self, name, x, y):
        self.box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via1(self, x, y):
        self.cut("via1", x, y)
        self.box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box("m2", x - 0.145, y - 0.13, x + 0.145, y + 0.13)

    def stack(self, x, y):
        self.via1(x, y)
        self.box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.cut("via2", x, y)
        self.box("m3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def track(self, x1, x2, y):
        self.box("m2", x1, y - 0.13, x2, y + 0.13)

    def gate_pad(self, x, y1, y2=None):
        """Poly contact left of the first finger of a column at x, one per height."""
        y2 = y1 if y2 is None else y2
        self.box("poly", x + 0.10, y1 - 0.15, x + 0.47, y2 + 0.15)
        self.box("m1", x + 0.10, y1 - 0.15, x + 0.40, y2 + 0.15)
        for y in {y1, y2}:
            self.box("cont", x + 0.17, y - 0.08, x + 0.33, y + 0.08)

    def place(self, cell, x, y):
        if self.sign > 0:
            trans = pya.DTrans(pya.DTrans.R0, x, y)
        else:
            trans = pya.DTrans(pya.DTrans.M90, -x, y)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))


def label(name, text, x, y):
    top.shapes(layout.layer(LAYERS[name][0], 25)).insert(pya.DText(text, x, y))


cells = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cells:
        cell = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"PCell {kind} not found: run with KLAYOUT_PATH set to the kit's klayout folder")
        cells[key] = cell
    return cells[key]


def mos(kind, w, length, fingers):
    return pcell(kind, model=f"sg13_lv_{kind}", w=f"{w:g}u", l=f"{length:g}u", ng=fingers, m=1)


def width(length, fingers):
    return 0.68 + length * fingers + 0.51 * (fingers - 1)


def contact(x, length, k):
    """Centre of the k-th contact column of a device at x."""
    return x + 0.15 + k * (length + 0.38)


# column positions, worked out from the axis outwards
left = {}
x = -AXIS_HALF - GAP
for name, wn, wp, length, fingers, stage in reversed(COLUMNS):
    x -= width(length, fingers)
    left[name] = x
    x -= GAP
EDGE = x - 0.8                  # outer edge of the ring
RING_IN = EDGE + 0.3
WELL_EDGE = RING_IN + 0.65


def out(name):
    return contact(left[name], SIZE[name][2], 1)


def pad(name):
    return left[name] + 0.25


def rails(canvas, x, wn, wp, length, fingers, every=2):
    for k in range(0, fingers + 1, every):
        xc = contact(x, length, k)
        if wn:
            canvas.box("m1", xc - 0.08, 0.2, xc + 0.08, Y_N + wn / fingers / 2)
        canvas.box("m1", xc - 0.08, Y_P + wp / fingers / 2, xc + 0.08, Y_NTAP + 0.2)


def column(canvas, x, wn, wp, length, fingers):
    canvas.place(mos("nmos", wn, length, fingers), x, Y_N)
    canvas.place(mos("pmos", wp, length, fingers), x, Y_P)
    spread = 0.51 * (fingers - 1)
    joined = 0.18 if fingers > 1 else 0.0
    canvas.box("poly", x + 0.34, Y_N + wn / fingers + joined, x + 0.34 + length + spread, Y_P - joined)


# the half: devices
stacked = [name for name, wn, wp, length, fingers, stage in COLUMNS if stage in ("foot", "middle", "head")]
h = Canvas(half)
for index, (name, wn, wp, length, fingers, stage) in enumerate(COLUMNS):
    x = left[name]
    if stage == "hold":
        # its gate pad sits on the Metal1 bar that joins the stack devices either side
        bar = Y_N + COLUMNS[index + 1][1] / 2
        h.place(mos("pmos", wp, length, fingers), x, Y_P)
        h.box("poly", x + 0.34, bar, x + 0.34 + length, Y_P)
        h.gate_pad(x, bar)
        rails(h, x, 0, wp, length, fingers, every=1)
        continue
    column(h, x, wn, wp, length, fingers)
    if stage == "cap":
        rails(h, x, wn, wp, length, fingers, every=1)
        continue
    drain = contact(x, length, 1)
    if stage in (None, "foot"):
        rails(h, x, wn, wp, length, fingers)
    else:
        # pull-ups to VDD, pull-downs in series with the stack device before
        xc = contact(x, length, 0)
        h.box("m1", xc - 0.08, Y_P + wp / 2, xc + 0.08, Y_NTAP + 0.2)
        before = out(stacked[stacked.index(name) - 1])
        h.box("m1", before - 0.08, Y_N + wn / 2 - 0.15, xc + 0.08, Y_N + wn / 2 + 0.15)
    if stage in ("foot", "middle"):
        h.box("m1", drain - 0.08, Y_BAR - 0.13, drain + 0.08, Y_P + 0.2)
    else:
        h.box("m1", drain - 0.08, Y_N + 0.2, drain + 0.08, Y_P + 0.2)
    if stage == "head":
        foot = out(stacked[stacked.index(name) - 2])
        h.box("m1", foot - 0.08, Y_BAR - 0.13, drain + 0.08, Y_BAR + 0.13)



def jog(source, target, y):
    h.box("m1", out(source) - 0.08, y - 0.13, pad(target), y + 0.13)


# the half: gate pads and wiring, in signal order
h.gate_pad(left["IN"], TRACK["in"])
h.track(EDGE, pad("IN"), TRACK["in"])
h.via1(pad("IN"), TRACK["in"])

for name in ("BUF", "CAP0", "DLY1", "CAP1", "DLY2"):
    h.gate_pad(left[name], TRACK["n"])
jog("IN", "BUF", TRACK["n"])
h.via1(out("IN"), TRACK["n"])
h.track(out("IN"), pad("DLY1"), TRACK["n"])
h.via1(pad("CAP0"), TRACK["n"])
h.via1(pad("DLY1"), TRACK["n"])
# d1 runs on Metal1 through its load's gate pad
jog("DLY1", "DLY2", TRACK["n"])

h.via1(out("BUF"), TRACK["start"])
h.track(out("BUF"), pad("PULSE0"), TRACK["start"])
h.via1(out("DLY2"), TRACK["dly"])
h.track(out("DLY2"), pad("PULSE1"), TRACK["dly"])
h.gate_pad(left["CAP2"], TRACK["dly"])
h.via1(pad("CAP2"), TRACK["dly"])
h.gate_pad(left["PULSE2"], TRACK["clr"])
h.gate_pad(left["PULSE1"], TRACK["dly"])
h.via1(pad("PULSE1"), TRACK["dly"])
h.gate_pad(left["PULSE0"], TRACK["start"])
h.via1(pad("PULSE0"), TRACK["start"])

h.via1(out("PULSE0"), TRACK["set"])
h.track(out("PULSE0"), pad("LATCH0"), TRACK["set"])
h.gate_pad(left["LATCH2"], TRACK["clr"])
h.gate_pad(left["LATCH1"], TRACK["fb_q"], TRACK["fb_qb"])
h.gate_pad(left["LATCH0"], TRACK["set"])
h.via1(pad("LATCH0"), TRACK["set"])

h.gate_pad(left["PRE"], TRACK["n"])
jog("LATCH0", "PRE", TRACK["n"])
for name in ("OUT", "FB"):
    h.gate_pad(left[name], TRACK["qn"])
jog("PRE", "OUT", TRACK["qn"])
h.via1(out("PRE"), TRACK["qn"])
h.track(out("PRE"), pad("FB"), TRACK["qn"])
h.via1(pad("FB"), TRACK["qn"])

# Q leaves downwards on Metal3 from the driver's drain
h.stack(out("OUT"), TRACK["q"])
h.box("m3", out("OUT") - 0.15, 0.0, out("OUT") + 0.15, TRACK["q"] + 0.15)

# top: both halves, Q on the left and QB mirrored on the right
t = Canvas(top)
t.place(half, 0, 0)
Canvas(top, -1).place(half, 0, 0)

# CLR inverter on the axis
x = -AXIS_HALF
column(t, x, 0.5, 0.75, 0.13, 1)
rails(t, x, 0.5, 0.75, 0.13, 1)
clr_n = contact(x, 0.13, 1)
t.box("m1", clr_n - 0.08, Y_N + 0.2, clr_n + 0.08, Y_P + 0.2)
t.gate_pad(x, TRACK["in"])
t.stack(x + 0.25, TRACK["in"])
t.box("m3", x + 0.1, 0.0, x + 0.4, TRACK["in"] + 0.15)
t.via1(clr_n, TRACK["clr"])
t.track(pad("PULSE2"), -pad("LATCH2"), TRACK["clr"])

# CLR gates START's pulse and QB's latch, and their mirror images are tied to VDD
for sign, cleared, tied, own, fed in ((1, "PULSE2", "LATCH2", "fb_q", "fb_qb"),
                                      (-1, "LATCH2", "PULSE2", "fb_qb", "fb_q")):
    side = Canvas(top, sign)
    side.via1(pad(cleared), TRACK["clr"])
    side.box("m1", left[tied] + 0.07, TRACK["clr"], left[tied] + 0.30, Y_P + 0.2)
    side.via1(out("FB"), TRACK[own])
    side.via1(pad("LATCH1"), TRACK[fed])
    side.track(out("FB"), -pad("LATCH1"), TRACK[own])

# supplies: ntap rail, VSS ring, one n-well and one pSD over the p row
outer = round(-2 * EDGE, 3)
inner = round(-2 * (WELL_EDGE + 0.3), 3)
t.box("nwell", WELL_EDGE, Y_P - 0.31, -WELL_EDGE, Y_NTAP + 1.24)
t.box("psd", left["IN"] - 0.18, Y_P - 0.3, -left["IN"] + 0.18, P_TOP + 0.3)
t.place(pcell("ntap1", w=f"{inner:g}u", l="1u"), WELL_EDGE + 0.3, Y_NTAP)
t.box("m1", WELL_EDGE + 0.3, Y_NTAP + 0.1, -WELL_EDGE - 0.3, Y_NTAP + 0.9)

# The sides stop short of the rows: tap contacts would otherwise meet closer than Cnt.b at the corners.
row = pcell("ptap1", w=f"{outer:g}u", l="0.3u")
upright = pcell("ptap1", w="0.3u", l=f"{round(RING_TOP - 1.1, 3):g}u")
for x, y, cell in ((EDGE, 0, row), (EDGE, RING_TOP - 0.3, row), (EDGE, 0.55, upright), (-EDGE - 0.3, 0.55, upright)):
    t.place(cell, x, y)
for x in (EDGE, -EDGE - 0.3):
    t.box("psd", x - 0.03, -0.03, x + 0.33, RING_TOP + 0.03)
t.box("m1", EDGE, 0, -EDGE, 0.3)
t.box("m1", EDGE, RING_TOP - 0.3, -EDGE, RING_TOP)
t.box("m1", EDGE, 0, EDGE + 0.3, RING_TOP)
t.box("m1", -EDGE - 0.3, 0, -EDGE, RING_TOP)

# ports
label("m1", "VSS", 0, 0.15)
label("m1", "VDD", 0, Y_NTAP + 0.5)
label("m2", "START", EDGE + 0.15, TRACK["in"])
label("m2", "STOP", -EDGE - 0.15, TRACK["in"])
label("m3", "CLR", -AXIS_HALF + 0.25, 0.15)
label("m3", "Q", out("OUT"), 0.15)
label("m3", "QB", -out("OUT"), 0.15)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/rsff.gds")
