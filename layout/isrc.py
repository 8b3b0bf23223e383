import os
import pya

# unit order along the row, one letter a column: r reference, a always on, l range leg,
# b IBUF, p bias, d dummy; every group's centroid sits on the centre column (the p unit)
ORDER = "d a l r a l b a l b r b a p a r b r l a r l a b l a d".split()
centre = (len(ORDER) - 1) / 2
for group in "ralbp":
    columns = [i for i, unit in enumerate(ORDER) if unit == group]
    if sum(columns) != centre * len(columns):
        raise RuntimeError(f"group {group} is off centre")

PITCH = 3.2
X0 = 1.5
WIDTH = X0 + (len(ORDER) - 1) * PITCH + 5.5

# rows, bottom to top (um)
Y_SOURCE = 2.0
Y_CASCODE = 6.2
TAPS = {"p1": 0.0, "p2": 4.6, "p3": 14.4}
Y_NROW = TAPS["p3"] + 1.6
Y_PROW = Y_NROW + 6.4
Y_NTAP = Y_PROW + 2.8

# array buses above the cascodes, and the tracks between the small devices; node A runs
# last, behind a VSS shield, to keep its swing off the bias lines
BUS = {"vcas_leg": 11.1, "vcas": 11.7, "IREF": 12.3, "VSS": 12.9, "A": 13.6}
TRACK = {net: Y_NROW + 2.0 + 0.6 * k for k, net in
         enumerate(("vcas_leg", "vcas", "di_range_n", "di_range", "pbias", "RANGE"))}
Y_IREF_GATE = 1.46
Y_IBUF = 4.85
Y_RISE = 5.6

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("isrc")

NUMBERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
           "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "psd": (14, 0)}
layer = {name: layout.layer(*pair) for name, pair in NUMBERS.items()}
PIN_TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, x1, x2, y, width=0.3):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width=0.2):
    box(name, x - width / 2, y1, x + width / 2, y2)


def via1(x, y):
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("m2", x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def via2(x, y):
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("m3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(x, y):
    via1(x, y)
    box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    via2(x, y)


def label(name, text, x, y):
    top.shapes(layout.layer(*PIN_TEXT[name])).insert(pya.DText(text, x, y))


cells = {}


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {name}: is KLAYOUT_PATH set to the kit's klayout folder?")
        cells[key] = cell
    return cells[key]


def mos(kind, w, l, x, y):
    """Place a MOS and return the x of its left and right contact columns."""
    cell = pcell(kind, {"model": f"sg13_lv_{kind}", "w": f"{w:g}u", "l": f"{l:g}u",
                        "ng": "1", "m": "1"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return x + 0.15, x + l + 0.53


def tap(kind, x1, x2, y):
    cell = pcell(kind, {"w": f"{x2 - x1:g}u", "l": "1u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x1, y)))


def gate(x, l, edge, yh):
    """Poly from the gate edge at y edge to a contact head centred at yh; returns the head's x."""
    box("poly", x + 0.34, edge, x + 0.34 + l, yh + (0.15 if yh > edge else -0.15))
    if l >= 0.3:
        xg = x + 0.34 + l / 2
    else:
        # a short gate takes its contact beside the device, clear of both contact columns
        xg = x - 0.47
        box("poly", x - 0.62, yh - 0.15, x + 0.34 + l, yh + 0.15)
    box("cont", xg - 0.08, yh - 0.08, xg + 0.08, yh + 0.08)
    box("m1", xg - 0.13, yh - 0.13, xg + 0.13, yh + 0.13)
    return xg


def slot(i):
    return X0 + i * PITCH


def to_track(x, y_from, net):
    vwire("m1", x, y_from, TRACK[net])
    via1(x, TRACK[net])


# taps
for y in TAPS.values():
    tap("ptap1", 0.3, WIDTH - 0.3, y)
tap("ntap1", 0.3, WIDTH - 0.3, Y_NTAP)
box("nwell", 0.0, Y_PROW - 0.7, WIDTH, Y_NTAP + 1.3)
for x in (0.65, WIDTH - 0.65):
    vwire("m1", x, 0.5, TAPS["p3"] + 0.5, 0.5)
VSS_TOP = {name: y + 0.9 for name, y in TAPS.items()}

# unit sources and cascodes
DRAIN = {"r": "IREF", "a": "A", "l": "A"}
CASCODE_GATE = {"r": "vcas", "a": "vcas", "l": "vcas_leg"}
spans = {name: [] for name in BUS}
legs = []
for i, unit in enumerate(ORDER):
    x = slot(i)
    source, mid = mos("nmos", 2, 2, x, Y_SOURCE)
    vwire("m1", source, VSS_TOP["p1"], Y_SOURCE + 0.1, 0.16)
    box("poly", x + 0.34, Y_IREF_GATE - 0.15, x + 2.34, Y_SOURCE)
    box("cont", x + 1.26, Y_IREF_GATE - 0.08, x + 1.42, Y_IREF_GATE + 0.08)
    if unit == "d":
        box("m1", source - 0.08, Y_IREF_GATE - 0.13, mid + 0.08, Y_IREF_GATE + 0.13)
        vwire("m1", mid, VSS_TOP["p1"], Y_SOURCE + 0.1, 0.16)
    else:
        box("m1", x + 1.09, Y_IREF_GATE - 0.145, x + 1.59, Y_IREF_GATE + 0.145)
        via1(x + 1.34, Y_IREF_GATE)
        via1(mid, Y_SOURCE + 1.75)

    xc = x + 2.38
    c_source, c_drain = mos("nmos", 4, 0.5, xc, Y_CASCODE)
    top_c = Y_CASCODE + 4.0
    yh = top_c + 0.28
    xg = gate(xc, 0.5, top_c, yh)
    if unit in DRAIN:
        vwire("m2", mid, Y_SOURCE + 1.6, Y_CASCODE + 0.4, 0.3)
        via1(c_source, Y_CASCODE + 0.25)
        vwire("m1", xg, yh, BUS[CASCODE_GATE[unit]])
        via1(xg, BUS[CASCODE_GATE[unit]])
        vwire("m1", c_drain, top_c - 0.2, BUS[DRAIN[unit]], 0.21)
        via1(c_drain, BUS[DRAIN[unit]])
        spans[CASCODE_GATE[unit]].append(xg)
        spans[DRAIN[unit]].append(c_drain)
    else:
        # dummy cascode: gate, source and drain all on the tap below
        box("m1", c_source - 0.08, yh - 0.13, c_drain + 0.08, yh + 0.13)
        for column in (c_source, c_drain):
            vwire("m1", column, VSS_TOP["p2"] - 0.1, yh, 0.16)
    if unit == "b":
        vwire("m2", mid, Y_SOURCE + 1.6, Y_IBUF + 0.15, 0.3)
        via2(mid, Y_IBUF)
        spans.setdefault("IBUF", []).append(mid)
    if unit in "lp":
        top_y = Y_RISE + 0.15 if unit == "p" else Y_CASCODE + 0.4
        vwire("m2", mid, Y_SOURCE + 1.6, top_y, 0.3)
        via2(mid, Y_RISE)
        if unit == "l":
            legs.append(mid)
        else:
            vwire("m3", mid, Y_RISE, TRACK["pbias"], 0.3)
            via2(mid, TRACK["pbias"])

# IREF: gate bus along the sources, joined to the reference drains at the right end
x_right = slot(len(ORDER) - 1) + 4.0
hwire("m2", 0.3, x_right + 0.15, Y_IREF_GATE)
hwire("m2", min(spans["IREF"]) - 0.15, x_right + 0.15, BUS["IREF"])
vwire("m3", x_right, Y_IREF_GATE - 0.15, BUS["IREF"] + 0.15, 0.3)
via2(x_right, Y_IREF_GATE)
via2(x_right, BUS["IREF"])
hwire("m2", min(spans["A"]) - 0.15, WIDTH, BUS["A"])
hwire("m2", 0.5, WIDTH - 0.5, BUS["VSS"])
for x in (0.65, WIDTH - 0.65):
    via1(x, BUS["VSS"])
for net in ("vcas", "vcas_leg"):
    hwire("m2", min(spans[net]) - 0.15, max(spans[net]) + 0.15, BUS[net])
hwire("m3", 0.3, max(spans["IBUF"]) + 0.15, Y_IBUF)


# range switch, cascode bias and leg lifts: NMOS above the third tap, PMOS below the ntap,
# all wired through the tracks between the two rows
Y_NHEAD = Y_NROW + 1.4
Y_PHEAD = Y_PROW - 0.4
SMALL = [  # name, kind, w, l, x, source, gate, drain
    ("MN_LEG_OFF", "nmos", 1, 0.13, slot(9) + 1.0, "VSS", "di_range", "vcas_leg"),
    ("MN_RANGE_IN", "nmos", 0.5, 0.13, slot(10) + 1.0, "VSS", "RANGE", "di_range_n"),
    ("MP_RANGE_IN", "pmos", 0.75, 0.13, slot(10) + 1.0, "VDD", "RANGE", "di_range_n"),
    ("MN_RANGE_BUF", "nmos", 0.5, 0.13, slot(11) + 1.0, "VSS", "di_range_n", "di_range"),
    ("MP_RANGE_BUF", "pmos", 0.75, 0.13, slot(11) + 1.0, "VDD", "di_range_n", "di_range"),
    ("MN_LEG_ON", "nmos", 1, 0.13, slot(12) + 1.0, "vcas", "di_range_n", "vcas_leg"),
    ("MP_LEG_ON", "pmos", 1, 0.13, slot(12) + 1.0, "vcas", "di_range", "vcas_leg"),
    ("MP_BIASD", "pmos", 2, 2, slot(13), "VDD", "pbias", "pbias"),
    ("MP_BIASM", "pmos", 2, 2, slot(14), "VDD", "pbias", "vcas"),
    ("MN_CASD", "nmos", 0.5, 2, slot(14), "VSS", "vcas", "vcas"),
]
SMALL += [(f"MP_LEG_LIFT{k}", "pmos", 0.5, 0.5, x - 1.03, "VDD", "di_range_n", f"s_leg{k}")
          for k, x in enumerate(legs)]

# one implant over the matched bias pair, whose own pSD edges would sit too close
box("psd", slot(13) - 0.18, Y_PROW - 0.3, slot(14) + 2.86, Y_PROW + 2.3)

ends = {net: [] for net in TRACK}
for name, kind, w, l, x, source_net, gate_net, drain_net in SMALL:
    y = Y_NROW if kind == "nmos" else Y_PROW
    inner, outer = (y + w, y) if kind == "nmos" else (y, y + w)
    left, right = mos(kind, w, l, x, y)
    xg = gate(x, l, inner, Y_NHEAD if kind == "nmos" else Y_PHEAD)
    to_track(xg, Y_NHEAD if kind == "nmos" else Y_PHEAD, gate_net)
    ends[gate_net].append(xg)
    if source_net in TRACK:
        to_track(left, inner, source_net)
        ends[source_net].append(left)
    else:
        rail = VSS_TOP["p3"] if kind == "nmos" else Y_NTAP + 0.1
        vwire("m1", left, rail, outer, 0.16)
    if drain_net in TRACK:
        to_track(right, inner, drain_net)
        ends[drain_net].append(right)
    else:
        # leg lift: the mid node comes up on Metal3 from the array
        stack(right, y + w / 2)
        vwire("m3", right, Y_RISE, y + w / 2 + 0.15, 0.3)

for net, xs in ends.items():
    x1 = 0.3 if net == "RANGE" else min(xs) - 0.15
    hwire("m2", x1, max(xs) + 0.15, TRACK[net])

# bias rails down to the cascode gate buses
for net, x in (("vcas", slot(14) + 0.8), ("vcas_leg", slot(10) + 2.6)):
    vwire("m3", x, BUS[net] - 0.15, TRACK[net] + 0.15, 0.3)
    via2(x, BUS[net])
    via2(x, TRACK[net])

# ports: IREF, IBUF and RANGE on the outer side, A towards the switches
label("m1", "VDD", 1.0, Y_NTAP + 0.5)
label("m1", "VSS", 1.0, TAPS["p1"] + 0.5)
label("m2", "IREF", 0.5, Y_IREF_GATE)
label("m3", "IBUF", 0.5, Y_IBUF)
label("m2", "RANGE", 0.5, TRACK["RANGE"])
label("m2", "A", WIDTH - 0.2, BUS["A"])

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/isrc.gds")
