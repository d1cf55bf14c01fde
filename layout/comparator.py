# Comparator layout from the SG13_dev PCells: klayout -zz -r layout/comparator.py -rd out=build/gds/comparator.gds
import pya

try:
    out
except NameError:
    out = "build/gds/comparator.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("comparator")
ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1, NWELL, VIA2, METAL3, METAL4, METAL5, TOPMETAL1 = (
    layout.layer(number, 0) for number in (1, 5, 6, 8, 10, 14, 19, 31, 29, 30, 50, 67, 126))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(x, y, metal1="v", metal2="h"):
    """Via1 with its pads; "v" and "h" give the direction of each pad's 0.05 endcaps."""
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    a, b = (0.105, 0.145) if metal1 == "v" else (0.145, 0.105)
    rect(METAL1, x - a, y - b, x + a, y + b)
    a, b = (0.1, 0.145) if metal2 == "v" else (0.145, 0.1)
    rect(METAL2, x - a, y - b, x + a, y + b)


def via23(x, y, metal2="h", metal3="v"):
    rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    a, b = (0.1, 0.145) if metal2 == "v" else (0.145, 0.1)
    rect(METAL2, x - a, y - b, x + a, y + b)
    a, b = (0.1, 0.145) if metal3 == "v" else (0.145, 0.1)
    rect(METAL3, x - a, y - b, x + a, y + b)


def stack(x, y):
    """Metal1 to Metal3, with a Metal2 pad of minimum area."""
    via(x, y, "v", "v")
    via23(x, y, "v", "v")
    rect(METAL2, x - 0.24, y - 0.15, x + 0.24, y + 0.15)


def contact(x, y, metal1="v", length=0.26, across=None):
    """Gate contact: poly pad, Cont and a Metal1 pad of the given length along metal1 (0.44 stands alone)."""
    rect(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    across = across or (0.16 if length < 0.4 else 0.21)
    a, b = (across / 2, length / 2) if metal1 == "v" else (length / 2, across / 2)
    rect(METAL1, x - a, y - b, x + a, y + b)


def hline(layer, y, x1, x2, width):
    rect(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(layer, x, y1, y2, width):
    rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def m1h(y, x1, x2):
    hline(METAL1, y, x1, x2, 0.16)


def m1v(x, y1, y2):
    vline(METAL1, x, y1, y2, 0.16)


def m2h(y, x1, x2):
    hline(METAL2, y, x1 - 0.145 if x1 < x2 else x1 + 0.145, x2 + 0.145 if x1 < x2 else x2 - 0.145, 0.2)


def m2v(x, y1, y2):
    vline(METAL2, x, min(y1, y2) - 0.145, max(y1, y2) + 0.145, 0.2)


def m3v(x, y1, y2):
    vline(METAL3, x, min(y1, y2) - 0.145, max(y1, y2) + 0.145, 0.2)


def m3h(y, x1, x2):
    hline(METAL3, y, min(x1, x2) - 0.145, max(x1, x2) + 0.145, 0.2)


# equalising stubs (um) on the lighter side of each pair, sized from the extracted netlist
BALANCE = {"prep": 1.45, "pren": 0.0, "dn": 1.2, "dp": 0.0, "xa": 0.65, "xb": 0.0, "la": 0.0, "lb": 1.9}


def pcell_stack(x, y, bottom, top_layer, columns=1, rows=1):
    cell = variant("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def merged(cell, layer):
    return pya.Region(cell.begin_shapes_rec(layer)).merged()


variants = {}


def variant(kind, **params):
    key = (kind, *sorted(params.items()))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", params)
    return variants[key]


class Mos:
    """A PCell device placed by the lower left corner of its Activ, with its fingers read from its own shapes.

    Rotated devices have horizontal fingers; strips and gates are sorted along the finger axis."""

    def __init__(self, kind, w, l, ng, x, y, rotated=False):
        cell = variant(kind, w=f"{w * ng:.3f}u", l=f"{l}u", ng=ng)
        turn = pya.DTrans(pya.DTrans.R90 if rotated else pya.DTrans.R0, pya.DVector())
        activ = turn * merged(cell, ACTIV).bbox().to_dtype(layout.dbu)
        trans = pya.DTrans(pya.DVector(x - activ.left, y - activ.bottom)) * turn
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        axis = (lambda box: box.center().y) if rotated else (lambda box: box.center().x)
        self.strips = sorted((trans * p.bbox().to_dtype(layout.dbu) for p in merged(cell, METAL1).each()), key=axis)
        self.gates = sorted((trans * p.bbox().to_dtype(layout.dbu) for p in merged(cell, GATPOLY).each()), key=axis)
        self.activ = trans * merged(cell, ACTIV).bbox().to_dtype(layout.dbu)


def strip_to(strip, y):
    """Extends a vertical source/drain strip to y."""
    rect(METAL1, strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))


def strip_x(strip, x):
    """Extends a horizontal strip of a rotated device to x."""
    rect(METAL1, min(strip.left, x), strip.bottom, max(strip.right, x), strip.top)


def gate_to(gate, y):
    """Gate poly from the finger's own end to y, at the finger's width."""
    rect(GATPOLY, gate.left, gate.top if y > gate.top else gate.bottom, gate.right, y)


def bar(gates, y, height=0.3):
    """Poly bar joining fingers beyond their ends, its near edge on y's side of the fingers."""
    below = y < gates[0].bottom
    for gate in gates:
        gate_to(gate, y)
    y2 = y - height if below else y + height
    rect(GATPOLY, gates[0].left, y, gates[-1].right, y2)
    return (y + y2) / 2


def cx(box):
    return box.center().x


def cy(box):
    return box.center().y


nwells = []


def ptap(x1, y1, x2, y2):
    cell = variant("ptap1", w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x1, y1))))
    rect(METAL1, x1, y1, x2, y2)


def ntap(x1, y1, x2, y2):
    cell = variant("ntap1", w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x1, y1))))
    rect(METAL1, x1, y1, x2, y2)


# ---------------------------------------------------------------------------
# input pair: two columns of horizontal 3 um fingers, dummy A A B B dummy on
# the left and dummy B B A A dummy on the right, the right column one finger
# pitch higher so that the four drain stubs into the channel between them sit
# on four different levels. A is xinp (pren), B is xinn (prep).
PAIR_W, PAIR_L = 3.0, 0.2
X1, YP = 2.5, 2.75
CHANNEL = 1.9
X2 = X1 + PAIR_W + CHANNEL
left = Mos("pmos", PAIR_W, PAIR_L, 6, X1, YP, rotated=True)
PITCH_P = cy(left.gates[1]) - cy(left.gates[0])
right = Mos("pmos", PAIR_W, PAIR_L, 6, X2, YP + PITCH_P, rotated=True)
X_PREN, X_PREP = X1 + PAIR_W + 0.45, X2 - 0.45
X_CENTRE = (X_PREN + X_PREP) / 2

# drains into the channel
for column, edge in ((left, X1 + PAIR_W), (right, X2)):
    for index in (2, 4):
        strip = column.strips[index]
        net_is_pren = (column is left) == (index == 2)
        x = X_PREN if net_is_pren else X_PREP
        strip_x(strip, x + (0.145 if edge < x else -0.145))
        via(x, cy(strip), metal1="h", metal2="v")
drain_low = min(cy(left.strips[2]), cy(right.strips[2]))

# tail: a Metal2 bus down the middle of each column, joined above the pair in Metal1
Y_TAIL = right.activ.top + 0.45
for column in (left, right):
    x = cx(column.activ)
    for index in (0, 1, 3, 5, 6):
        via(x, cy(column.strips[index]), metal1="h", metal2="v")
    m2v(x, cy(column.strips[0]), Y_TAIL)
    via(x, Y_TAIL, metal1="h", metal2="v")

# gate contacts on the outer sides, dummies tied to their tail strips
INPUT_PADS = {}
for column, side in ((left, -1), (right, 1)):
    edge = column.activ.left if side < 0 else column.activ.right
    x_contact = edge + side * 0.26
    for first, last in ((1, 2), (3, 4)):
        for gate in column.gates[first:last + 1]:
            rect(GATPOLY, edge + side * 0.11, cy(gate) - 0.15, edge + side * 0.41, cy(gate) + 0.15)
            rect(CONT, x_contact - 0.08, cy(gate) - 0.08, x_contact + 0.08, cy(gate) + 0.08)
        rect(GATPOLY, edge + side * 0.11, cy(column.gates[first]) - 0.15, edge + side * 0.41, cy(column.gates[last]) + 0.15)
        m1v(x_contact, cy(column.gates[first]) - 0.13, cy(column.gates[last]) + 0.13)
        net = "inp" if (column is left) == (first == 1) else "inn"
        INPUT_PADS[net, side] = (x_contact, (cy(column.gates[first]) + cy(column.gates[last])) / 2)
    for gate, strip in ((column.gates[0], column.strips[0]), (column.gates[5], column.strips[6])):
        rect(GATPOLY, edge + side * 0.11, cy(gate) - 0.15, edge + side * 0.41, cy(gate) + 0.15)
        rect(CONT, x_contact - 0.08, cy(gate) - 0.08, x_contact + 0.08, cy(gate) + 0.08)
        towards = 1 if cy(strip) > cy(gate) else -1
        m1v(x_contact, cy(gate) - towards * 0.13, cy(strip) + towards * 0.08)
        rect(METAL1, x_contact - side * 0.08, strip.bottom, edge - side * 0.05, strip.top)

# inputs: inp rises on the left to the lower left pads and on the right to the
# upper right pads, inn the mirror image; both cross under the pair in Metal1
X_L1, X_L2 = X1 - 0.76, X1 - 1.26
X_R1, X_R2 = right.activ.right + 0.76, right.activ.right + 1.26
Y_INP, Y_INN = YP - 1.4, YP - 2.4
for net, x_near, x_far, y_track in (("inp", X_L1, X_R2, Y_INP), ("inn", X_R1, X_L2, Y_INN)):
    near_side = -1 if x_near < X_CENTRE else 1
    x_pad, y_pad = INPUT_PADS[net, near_side]
    m1h(y_pad, x_near, x_pad)
    via(x_near, y_pad, metal1="h", metal2="v")
    m2v(x_near, 0.145, y_pad)
    x_pad, y_pad = INPUT_PADS[net, -near_side]
    m1h(y_pad, x_far, x_pad)
    via(x_far, y_pad, metal1="h", metal2="v")
    m2v(x_far, y_track, y_pad)
    for x in (x_near, x_far):
        via(x, y_track, metal1="h", metal2="v")
    m1h(y_track, x_near, x_far)
    rect(METAL1, min(x_near, x_far) - 0.145, y_track - 0.105, max(x_near, x_far) + 0.145, y_track + 0.105)


# tail switch, current source, keep-alive and bias diode at the right of the
# pair, all in the pair's well (band 1; band 2 is the second stage, band 3 the
# latch PMOS, band 4 the latch NMOS, and R12 to R34 are the channels between)
XS = X_R2 + 1.2
switch = Mos("pmos", 2.0, 0.13, 4, XS, Y_TAIL - 0.26 - 2.0)
for strip in switch.strips[1::2]:
    strip_to(strip, Y_TAIL + 0.08)
m1h(Y_TAIL, 0.2, switch.strips[3].right)
Y_SWITCH_GATE = bar(switch.gates, switch.activ.bottom - 0.25)
X_SWITCH_GATE = cx(switch.activ)
contact(X_SWITCH_GATE, Y_SWITCH_GATE, "h", 0.44)

source = Mos("pmos", 5.0, 0.5, 8, switch.activ.right + 0.5, 1.0)
Y_VC = switch.activ.bottom + 0.45
for strip in switch.strips[0::2] + source.strips[1::2]:
    via(cx(strip), Y_VC)
m2h(Y_VC, cx(switch.strips[0]), cx(source.strips[7]))

keep = Mos("pmos", 0.5, 1.0, 1, XS + 0.3, Y_TAIL + 0.35)
strip_to(keep.strips[0], Y_TAIL)
Y_VDD1 = Y_TAIL + 1.54
X_BRIDGE = X_CENTRE + 6.36
ntap(X_BRIDGE - 0.2, Y_VDD1, source.activ.right + 1.9, Y_VDD1 + 0.6)
for strip in source.strips[0::2] + [keep.strips[1]]:
    strip_to(strip, Y_VDD1)
gate_to(keep.gates[0], keep.activ.top + 0.45)
Y_VB_KEEP = keep.activ.top + 0.3
contact(cx(keep.gates[0]), Y_VB_KEEP, "h", 0.32, 0.29)

diode = Mos("pmos", 1.0, 0.5, 1, source.activ.right + 0.55, 5.0)
strip_to(diode.strips[1], Y_VDD1)
gate_to(diode.gates[0], diode.activ.bottom - 0.45)
Y_DIODE = diode.activ.bottom - 0.3
contact(cx(diode.gates[0]), Y_DIODE, "h")
strip_to(diode.strips[0], Y_DIODE - 0.08)
m1h(Y_DIODE, cx(diode.strips[0]), cx(diode.gates[0]))

# vb: gates of the source, the keep-alive and the diode, collected on the right
X_VB = diode.activ.right + 0.55
Y_VB_SOURCE = bar(source.gates, source.activ.bottom - 0.25)
contact(cx(source.activ), Y_VB_SOURCE, "h", 0.44)
via(cx(source.activ), Y_VB_SOURCE, "h", "h")
via(cx(keep.gates[0]), Y_VB_KEEP, "h", "h")
via(cx(diode.strips[0]), cy(diode.activ))
m2h(cy(diode.activ), cx(diode.strips[0]), X_VB)
m2v(X_VB, Y_VB_SOURCE, Y_VB_KEEP)

nwells.append((X1 - 0.9, YP - 0.4, XS - 0.5, Y_TAIL))
nwells.append((XS - 0.5, 0.55, X_VB + 0.45, Y_VDD1 + 0.84))
rect(PSD, XS - 0.18, source.activ.bottom - 0.3, diode.activ.right + 0.18, keep.activ.top + 0.3)

# bias resistor: the long NMOS with its gate at vdd, turned upright right of
# the band 1 well, drain (vb) at the bottom, source on its own tie
resistor = Mos("nmos", 0.3, 12.0, 1, X_VB + 0.9, 0.6, rotated=True)
low, high = resistor.strips
TIE_X = resistor.activ.right + 0.55
ptap(TIE_X, 0.6, TIE_X + 0.4, resistor.activ.top)
rect(METAL1, high.left, high.bottom, TIE_X + 0.1, high.top)
rect(METAL1, low.left - 0.05, low.bottom - 0.1, low.right + 0.05, low.top + 0.1)
via(cx(low), cy(low), "h", "h")
m2h(Y_VB_SOURCE, cx(source.activ), cx(low))
Y_VDD_GATE = diode.activ.top + 0.45
X_VDD_GATE = resistor.activ.left - 0.3
rect(GATPOLY, X_VDD_GATE - 0.15, Y_VDD_GATE - 0.15, resistor.gates[0].left + 0.05, Y_VDD_GATE + 0.15)
contact(X_VDD_GATE, Y_VDD_GATE, "h", 0.26, 0.16)
m1h(Y_VDD_GATE, cx(diode.strips[1]), X_VDD_GATE)

# ---------------------------------------------------------------------------
# second stage and preamp resets above the pair. The prep and pren tracks run
# between two vss ties at equal distances, so that both see the same
# neighbours; the tail join stays below the lower tie.
TRACK_GAP = 0.92
Y_PREN, Y_PREP = Y_TAIL + 1.9, Y_TAIL + 2.9
Y_VSS2 = Y_PREP + 0.08 + TRACK_GAP
Y_SHIELD = Y_PREN - 0.08 - TRACK_GAP - 0.4
ptap(0.2, Y_VSS2, X_CENTRE + 4.3, Y_VSS2 + 0.4)
ptap(0.2, Y_SHIELD, X_CENTRE + 4.3, Y_SHIELD + 0.4)
for y in (Y_SHIELD + 0.2, Y_VSS2 + 0.35):
    pcell_stack(X_CENTRE, y, "Metal1", "Metal4", 1, 2)
    rect(METAL2, X_CENTRE - 0.15, y - 0.3, X_CENTRE + 0.15, y + 0.3)
    rect(METAL3, X_CENTRE - 0.15, y - 0.3, X_CENTRE + 0.15, y + 0.3)
Y_BAND2 = Y_VSS2 + 1.05
PITCH = 0.51

# two islands dn | xmip | vss | xmin | dp, their drains under the gate bars of
# the latch inputs
DN_X = (X_CENTRE - 5 * PITCH, X_CENTRE + 0.79)
islands = [Mos("nmos", 4.0, 0.5, 2, x - 0.15, Y_BAND2) for x in DN_X]
for island in islands:
    strip_to(island.strips[1], Y_VSS2 + 0.4)
resets = Mos("nmos", 1.5, 0.13, 2, 0.6, Y_BAND2)
strip_to(resets.strips[1], Y_VSS2 + 0.4)

X_END = cx(islands[1].gates[1])
for net, y in (("pren", Y_PREN), ("prep", Y_PREP)):
    m1h(y, 0.0, X_END)
    index = 1 if net == "pren" else 0
    strip = resets.strips[0 if net == "pren" else 2]
    points = [cx(strip)] + [cx(island.gates[index]) for island in islands]
    points.append(X_PREN if net == "pren" else X_PREP)
    for x in points:
        via(x, y, "h", "v")
    for island in islands:
        gate = island.gates[index]
        gate_to(gate, Y_BAND2 - 0.4)
        contact(cx(gate), Y_BAND2 - 0.25, "v", 0.44)
        via(cx(gate), Y_BAND2 - 0.25)
        m2v(cx(gate), y, Y_BAND2 - 0.25)
    via(cx(strip), cy(strip))
    m2v(cx(strip), y, cy(strip))
    m2v(X_PREN if net == "pren" else X_PREP, drain_low - 0.2, y)
    m1h(y, X_END, X_END + BALANCE[net])
Y_CLKB_RESET = bar(resets.gates, resets.activ.top + 0.3)
contact(cx(resets.strips[1]), Y_CLKB_RESET, "h", 0.44)

# ---------------------------------------------------------------------------
# latch inputs: one row of strips k = -7..7 around the centre, dummy A A B B
# B B A A A A B B dummy (A is xpa on dn, B is xpb on dp), gates joined by poly
# bars under each group; the precharge devices stand apart at both ends
ISLAND_TOP = islands[0].activ.top
Y_J_DN, Y_J_DP = ISLAND_TOP + 0.4, ISLAND_TOP + 1.4
Y_P1 = ISLAND_TOP + 2.35
Y_P1_GATE = Y_P1 - 0.35
p1 = Mos("pmos", 4.0, 0.13, 14, X_CENTRE - 7 * PITCH - 0.15, Y_P1)
P1_NETS = dict(zip(range(-7, 8), "vdd vdd xa vdd xb vdd xb vdd xa vdd xa vdd xb vdd vdd".split()))


def k_x(k):
    return X_CENTRE + k * PITCH


strip_k = {k: p1.strips[k + 7] for k in range(-7, 8)}
groups = [(p1.gates[1:3], DN_X[0]), (p1.gates[3:7], cx(islands[0].strips[2])),
          (p1.gates[7:11], DN_X[1]), (p1.gates[11:13], cx(islands[1].strips[2]))]
for gates, x in groups:
    bar(gates, Y_P1 - 0.2)
    contact(x, Y_P1_GATE, "v", 0.26, 0.16)
for gate, k in ((p1.gates[0], -7), (p1.gates[-1], 7)):
    bar([gate], Y_P1 - 0.2)
    contact(cx(gate), Y_P1_GATE, "h", 0.26, 0.16)
    strip_to(strip_k[k], Y_P1_GATE - 0.08)
    rect(METAL1, min(cx(gate), cx(strip_k[k])), Y_P1_GATE - 0.08, max(cx(gate), cx(strip_k[k])), Y_P1_GATE + 0.08)

# dn and dp rise from the second stage drains to the bar contacts and are
# joined in Metal2 on two levels
for island in islands:
    for strip, y_join in ((island.strips[0], Y_J_DN), (island.strips[2], Y_J_DP)):
        strip_to(strip, Y_P1_GATE)
        via(cx(strip), y_join, "v", "h")

precharge = [Mos("pmos", 4.0, 0.13, 1, x, Y_P1) for x in (p1.activ.left - 0.3 - 0.81, p1.activ.right + 0.3)]
drain_pre = [precharge[0].strips[0], precharge[1].strips[1]]
source_pre = [precharge[0].strips[1], precharge[1].strips[0]]
m2h(Y_J_DN, cx(drain_pre[0]), DN_X[1])
m2h(Y_J_DP, cx(islands[0].strips[2]), cx(drain_pre[1]))
for strip, y_join, net in zip(drain_pre, (Y_J_DN, Y_J_DP), ("dn", "dp")):
    strip_to(strip, Y_J_DN - 0.145 - BALANCE[net])
    via(cx(strip), y_join, "v", "h")
for strip, k in zip(source_pre, (-7, 7)):
    strip_to(strip, Y_P1_GATE - 0.08)
    rect(METAL1, min(cx(strip), cx(strip_k[k])), Y_P1_GATE - 0.08, max(cx(strip), cx(strip_k[k])), Y_P1_GATE + 0.08)

# clkd reaches the precharge gates on poly branches below the row, outside the
# drains, and runs across under the row in Metal3
Y_CLKD_ROW = (Y_J_DN + Y_J_DP) / 2
X_CLKD_PRE = []
for device, side in zip(precharge, (-1, 1)):
    gate = device.gates[0]
    gate_to(gate, Y_CLKD_ROW)
    x = cx(gate) + side * 0.88
    rect(GATPOLY, min(x, cx(gate)) - 0.15, Y_CLKD_ROW - 0.15, max(x, cx(gate)) + 0.15, Y_CLKD_ROW + 0.15)
    contact(x, Y_CLKD_ROW, "v", 0.44)
    via(x, Y_CLKD_ROW, "v", "h")
    via23(x, Y_CLKD_ROW, "h", "h")
    rect(METAL2, x - 0.1, Y_CLKD_ROW - 0.36, x + 0.1, Y_CLKD_ROW + 0.36)
    X_CLKD_PRE.append(x)
m3h(Y_CLKD_ROW, X_CLKD_PRE[0], X_CLKD_PRE[1])

# vdd strap over the row, from the well tie on the left to the vdd bridge on the right
Y_VDD3 = Y_P1 + 2.0
for k, net in P1_NETS.items():
    if net == "vdd":
        via(cx(strip_k[k]), Y_VDD3, "v", "h")
for strip in source_pre:
    via(cx(strip), Y_VDD3, "v", "h")

# cross PMOS: xa A la A xa (xcrpa, gates lb) and xb B lb B xb (xcrpb, gates la)
# islands at k = -6, -2, 2, 6; their source strips sit on the latch input
# drains or beside them, and Metal1 bars join each island's pair in the gap
Y_J_XA, Y_J_XB = p1.activ.top + 0.35, p1.activ.top + 1.35
Y_P2 = Y_J_XB + 0.35
P2_K = (-6, -2, 2, 6)
p2 = [Mos("pmos", 3.0, 0.13, 2, k_x(k) - 0.66, Y_P2) for k in P2_K]
for index, (island, k) in enumerate(zip(p2, P2_K)):
    net = "xa" if index % 2 == 0 else "xb"
    y_bar = Y_J_XA if net == "xa" else Y_J_XB
    for strip in (island.strips[0], island.strips[2]):
        strip_to(strip, y_bar - 0.15)
    rect(METAL1, island.strips[0].left, y_bar - 0.15, island.strips[2].right, y_bar + 0.15)
    for kk in (k - 1, k + 1):
        if P1_NETS[kk] == net:
            strip_to(strip_k[kk], Y_P2)
X_XA, X_XB = k_x(-8) - 0.02, k_x(8) + 0.02
for x in (k_x(-5), k_x(1)):
    via(x, Y_J_XA, "v", "h")
for x in (k_x(-1), k_x(5)):
    via(x, Y_J_XB, "v", "h")
m2h(Y_J_XA, X_XA - BALANCE["xa"], k_x(1))
m2h(Y_J_XB, k_x(-1), X_XB + BALANCE["xb"])
# the reset risers start half way between the joins, after an equal Metal2 step
Y_RISER = (Y_J_XA + Y_J_XB) / 2
for x, y in ((X_XA, Y_J_XA), (X_XB, Y_J_XB)):
    m2v(x, y, Y_RISER)
    via(x, Y_RISER, "v", "v")

# band 3 well tie on the left, and the vdd strap out to the bridge
Y_TIE3 = Y_P2 + 0.5
X_TIE3 = 0.9
ntap(X_TIE3 - 0.5, Y_TIE3, X_TIE3 + 0.5, Y_TIE3 + 1.0)
via(X_TIE3, Y_TIE3 + 0.5, "v", "v")
m2v(X_TIE3, Y_VDD3, Y_TIE3 + 0.5)
hline(METAL2, Y_VDD3, X_TIE3 - 0.1, X_BRIDGE + 0.1, 0.3)
via23(X_BRIDGE, Y_VDD3, "h", "v")
nwells.append((0.2, ISLAND_TOP + 0.45, X_BRIDGE + 0.3, Y_P2 + 3.35))

# ---------------------------------------------------------------------------
# R34: la and lb buses in Metal2 between the cross PMOS and the cross NMOS,
# everything else vertical in Metal1
P2_TOP = Y_P2 + 3.0
Y_LB = P2_TOP + 0.9
Y_LA = Y_LB + 1.5
Y_N = Y_LA + 0.85
# la: long Metal1 risers from the cross PMOS, short Metal2 stubs down from the
# cross NMOS; lb the other way round, so both nets see the same layers and
# lengths, and no two Metal1 lines of different nets run side by side
LA_RISERS, LB_RISERS, LA_STUBS, LB_STUBS = [], [], [], []
for group, island in enumerate(p2):
    side = -1 if group % 2 == 0 else 1
    near = bar(island.gates, island.activ.top + 0.25)
    x_contact = cx(island.strips[0 if side < 0 else 2])
    rect(GATPOLY, min(x_contact - 0.15, island.gates[0].left), island.activ.top + 0.25,
         max(x_contact + 0.15, island.gates[1].right), island.activ.top + 0.55)
    contact(x_contact, near, "v", 0.44, 0.21 if side < 0 else 0.16)
    centre = island.strips[1]
    if side < 0:
        LB_STUBS.append((x_contact, near))
        LA_RISERS.append((cx(centre), P2_TOP - 0.2))
    else:
        LA_RISERS.append((x_contact, near))
        LB_STUBS.append((cx(centre), P2_TOP - 0.2))

n_cross = [Mos("nmos", 6.0, 0.3, 2, k_x(k) + 2 * PITCH - 0.83, Y_N) for k in (-6, 2)]
Y_N_GATE = Y_N - 0.3
for index, island in enumerate(n_cross):
    for gate in island.gates:
        gate_to(gate, Y_N - 0.45)
        contact(cx(gate), Y_N_GATE, "v", 0.26, 0.16)
    la_strip, lb_strip = island.strips[0], island.strips[2]
    LA_STUBS.append((cx(la_strip), Y_N + 0.2))
    LB_RISERS.append((cx(lb_strip), Y_N + 0.2))
    # the la gate's via steps 0.3 towards the island's centre, clear of the lb strip beside it
    gate = island.gates[1]
    x = cx(gate) - 0.3
    rect(METAL1, x - 0.105, Y_N_GATE - 0.2, cx(gate), Y_N_GATE + 0.09)
    LA_STUBS.append((x, Y_N_GATE - 0.055))
    LB_RISERS.append((cx(island.gates[0]), Y_N_GATE))

# latch resets between the two cross NMOS islands: la | vss | lb
latch_reset = Mos("nmos", 0.5, 0.13, 2, X_CENTRE - 0.66, Y_N)
LA_STUBS.append((cx(latch_reset.strips[0]), Y_N + 0.25))
LB_RISERS.append((cx(latch_reset.strips[2]), Y_N + 0.25))

# cross PMOS sources to their resets beside the cross NMOS: the source rises
# to the vss rail, the gate is contacted above the drain, which the riser
# enters from below
Y_VSS4 = Y_N + 6.35
resets_x = []
for x_drain, side, y_from in ((X_XA, -1, Y_RISER), (X_XB, 1, Y_RISER)):
    device = Mos("nmos", 0.5, 0.13, 1, x_drain - 0.66 if side < 0 else x_drain - 0.15, Y_N)
    source_strip = device.strips[0] if side < 0 else device.strips[1]
    m1v(x_drain, y_from, device.activ.top)
    strip_to(source_strip, Y_VSS4)
    gate = device.gates[0]
    y_contact = device.activ.top + 0.4
    gate_to(gate, y_contact + 0.15)
    rect(GATPOLY, min(gate.left, x_drain - 0.15), y_contact - 0.15, max(gate.right, x_drain + 0.15), y_contact + 0.15)
    contact(x_drain, y_contact, "h", 0.32, 0.29)
    resets_x.append((x_drain, y_contact))

gates = latch_reset.gates
gate_to(gates[0], Y_N + 0.75)
gate_to(gates[1], Y_N + 0.75)
X_RESET_CONTACTS = (cx(latch_reset.strips[0]) - 0.3, cx(latch_reset.strips[2]) + 0.3)
rect(GATPOLY, X_RESET_CONTACTS[0] - 0.15, Y_N + 0.75, X_RESET_CONTACTS[1] + 0.15, Y_N + 1.05)
for x in X_RESET_CONTACTS:
    contact(x, Y_N + 0.9, "h", 0.32, 0.29)
strip_to(latch_reset.strips[1], Y_VSS4)
for island in n_cross:
    strip_to(island.strips[1], Y_VSS4)

# output buffers at the right end: xoutn, then xblb and xbla sharing their
# sources, then xoutp, each finger's gate running from its PMOS up to its NMOS
# through R34. xblb sits left of xbla, so that the la and lb buses come out
# equally long.
X_BUF = X_XB + 1.6
Y_BUF_P = Y_P2 + 2.0
Y_VDD_BUF = Y_BUF_P - 0.5
buffer_p = [Mos("pmos", 1.0, 0.13, 1, X_BUF, Y_BUF_P), Mos("pmos", 1.0, 0.13, 2, X_BUF + 1.02, Y_BUF_P),
            Mos("pmos", 1.0, 0.13, 1, X_BUF + 2.55, Y_BUF_P)]
buffer_n = [Mos("nmos", 0.5, 0.13, ng, device.activ.left, Y_N) for ng, device in zip((1, 2, 1), buffer_p)]
for device_p, device_n in zip(buffer_p, buffer_n):
    for gate_p, gate_n in zip(device_p.gates, device_n.gates):
        rect(GATPOLY, gate_p.left, gate_p.top, gate_p.right, gate_n.bottom)
sources = [(buffer_p[0].strips[1], buffer_n[0].strips[1]), (buffer_p[1].strips[1], buffer_n[1].strips[1]),
           (buffer_p[2].strips[0], buffer_n[2].strips[0])]
for strip_p, strip_n in sources:
    strip_to(strip_p, Y_VDD_BUF)
    strip_to(strip_n, Y_VSS4)
BUFFER_GATES = {"lb": (cx(buffer_p[1].gates[0]), Y_LB), "la": (cx(buffer_p[1].gates[1]), Y_LA)}
for x, y_bus in BUFFER_GATES.values():
    contact(x, y_bus, "v", 0.26, 0.16)
    rect(METAL1, x - 0.105, y_bus - 0.3, x + 0.105, y_bus + 0.13)
    via(x, y_bus, "v", "h")

for risers, stubs, y_bus, net in ((LA_RISERS, LA_STUBS, Y_LA, "la"), (LB_RISERS, LB_STUBS, Y_LB, "lb")):
    for x, y in risers:
        m1v(x, y, y_bus)
        via(x, y_bus, "v", "h")
    for x, y in stubs:
        via(x, y, "v", "v")
        m2v(x, y, y_bus)
        if any(abs(x - xr) < 0.01 for xr, _ in risers):
            # a stub under a riser of its own net: join their Metal1 so that no notch is left
            vline(METAL1, x, y, y_bus, 0.21)
    xs = [x for x, _ in risers + stubs] + [BUFFER_GATES[net][0]]
    m2h(y_bus, min(xs), max(xs) + BALANCE[net])

# buffer outputs in Metal3 from the PMOS drain to the NMOS drain
Y_OUT_P, Y_OUT_N = Y_BUF_P + 0.75, Y_N + 0.25
for strip_p, strip_n in ((buffer_p[1].strips[0], buffer_n[1].strips[0]), (buffer_p[1].strips[2], buffer_n[1].strips[2]),
                         (buffer_p[0].strips[0], buffer_n[0].strips[0]), (buffer_p[2].strips[1], buffer_n[2].strips[1])):
    stack(cx(strip_p), Y_OUT_P)
    stack(cx(strip_n), Y_OUT_N)
    m3v(cx(strip_p), Y_OUT_P, Y_OUT_N)
# obb to xoutn and oba to xoutp, in Metal1 on the jog level
Y_INTER = (Y_LA + Y_LB) / 2
for strip, gate in ((buffer_p[1].strips[0], buffer_p[0].gates[0]), (buffer_p[1].strips[2], buffer_p[2].gates[0])):
    stack(cx(strip), Y_INTER)
    contact(cx(gate), Y_INTER, "h", 0.26, 0.16)
    m1h(Y_INTER, cx(strip), cx(gate))

# clock chain right of the buffers, one column each, sources on the left:
# clkb, clkd1, clkd2, clkd, clkr1, clkr2, clkr
CLOCK = ((1.0, 2.0), (0.3, 0.6), (0.3, 0.6), (0.5, 1.0), (0.3, 0.6), (0.3, 0.6), (0.5, 1.0))
X_CLK0 = buffer_p[2].activ.right + 0.9
clock_p, clock_n = [], []
for index, (wn, wp) in enumerate(CLOCK):
    x = X_CLK0 + index * 1.02
    clock_p.append(Mos("pmos", wp, 0.13, 1, x, Y_BUF_P))
    clock_n.append(Mos("nmos", wn, 0.13, 1, x, Y_N))
clock_out = []
for index, (device_p, device_n) in enumerate(zip(clock_p, clock_n)):
    rect(GATPOLY, device_p.gates[0].left, device_p.gates[0].top, device_p.gates[0].right, device_n.gates[0].bottom)
    strip_to(device_p.strips[0], Y_VDD_BUF)
    strip_to(device_n.strips[0], Y_VSS4)
    x = cx(device_p.strips[1])
    y_n = device_n.activ.bottom + 0.15
    stack(x, device_p.activ.top - 0.2)
    stack(x, y_n)
    rect(METAL1, x - 0.105, y_n - 0.145, x + 0.105, y_n + 0.3)
    m3v(x, device_p.activ.top - 0.2, y_n)
    if index < len(CLOCK) - 1:
        stack(x, Y_INTER)
    clock_out.append(x)
for index, device_p in enumerate(clock_p):
    gate = device_p.gates[0]
    x = cx(gate) - 0.52
    rect(GATPOLY, x - 0.15, Y_INTER - 0.15, gate.right, Y_INTER + 0.15)
    contact(x, Y_INTER, "h", 0.26, 0.16)
    if index:
        m1h(Y_INTER, clock_out[index - 1], x)
X_CLKC = cx(clock_p[0].gates[0]) - 0.52
stack(X_CLKC, Y_INTER)
rect(METAL1, X_CLKC - 0.22, Y_INTER - 0.105, X_CLKC + 0.22, Y_INTER + 0.105)

# tail gate after the clocks: the NOR of the outputs (series PMOS, parallel
# NMOS) and the gate that keeps the tail switch on while clkc and the NOR are
# both high (parallel PMOS, series NMOS); each input's contact sits on its own
# level in R34
X_NOR = clock_p[-1].activ.right + 0.7
X_TG = X_NOR + 2.6
nor_p, nor_n = Mos("pmos", 0.6, 0.13, 2, X_NOR, Y_BUF_P), Mos("nmos", 0.3, 0.13, 2, X_NOR, Y_N)
tg_p, tg_n = Mos("pmos", 1.0, 0.13, 2, X_TG, Y_BUF_P), Mos("nmos", 1.0, 0.13, 2, X_TG, Y_N)
GATE_CONTACTS = {}
for name, device_p, device_n, levels in (("nor", nor_p, nor_n, (-0.3, 0.3)), ("tg", tg_p, tg_n, (-0.3, 0.9))):
    for finger, (gate_p, gate_n) in enumerate(zip(device_p.gates, device_n.gates)):
        rect(GATPOLY, gate_p.left, gate_p.top, gate_p.right, gate_n.bottom)
        x, y = cx(gate_p) + (-0.8 if finger == 0 else 0.8), Y_INTER + levels[finger]
        rect(GATPOLY, min(x - 0.15, gate_p.left), y - 0.15, max(x + 0.15, gate_p.right), y + 0.15)
        contact(x, y, "h", 0.44)
        GATE_CONTACTS[name, finger] = (x, y)
strip_to(nor_p.strips[0], Y_VDD_BUF)
strip_to(nor_n.strips[1], Y_VSS4)
strip_to(tg_p.strips[1], Y_VDD_BUF)
strip_to(tg_n.strips[2], Y_VSS4)
# nr leaves the PMOS at its right strip and is joined across the NMOS's two
# drains; tgate leaves at the left strip and is joined across the PMOS's two
for device_p, device_n, p_out, joined in ((nor_p, nor_n, 2, (nor_n, 0, 2)), (tg_p, tg_n, 0, (tg_p, 0, 2))):
    x = cx(device_p.strips[p_out])
    y_p, y_n = device_p.activ.top - 0.2, device_n.activ.bottom + 0.15
    stack(x, y_p)
    stack(x, y_n)
    rect(METAL1, x - 0.105, y_n - 0.145, x + 0.105, y_n + 0.3)
    m3v(x, y_p, y_n)
    device, a, b = joined
    y = y_p if device is device_p else y_n
    for index in (a, b):
        via(cx(device.strips[index]), y, "v", "v")
        rect(METAL1, cx(device.strips[index]) - 0.105, y - 0.145, cx(device.strips[index]) + 0.105, y + 0.3)
    m2h(y, cx(device.strips[a]), cx(device.strips[b]))
X_NR, X_TGATE = cx(nor_p.strips[2]), cx(tg_p.strips[0])
# nr to the tail gate's second input on the upper level
stack(X_NR, GATE_CONTACTS["tg", 1][1])
m1h(GATE_CONTACTS["tg", 1][1], X_NR, GATE_CONTACTS["tg", 1][0])

# outp, outn and clkc reach the gate inputs in Metal4
Y_M4 = {"outp": Y_INTER - 0.9, "outn": Y_INTER + 1.0, "clkc": Y_INTER - 1.5}
m3v(X_CLKC, Y_M4["clkc"], Y_INTER)
for net, x_from, target in (("outp", cx(buffer_p[2].strips[1]), GATE_CONTACTS["nor", 0]),
                            ("outn", cx(buffer_p[0].strips[0]), GATE_CONTACTS["nor", 1]),
                            ("clkc", X_CLKC, GATE_CONTACTS["tg", 0])):
    y = Y_M4[net]
    pcell_stack(x_from, y, "Metal3", "Metal4")
    pcell_stack(target[0], target[1], "Metal1", "Metal4")
    for layer in (METAL2, METAL3):
        rect(layer, target[0] - 0.1, target[1] - 0.36, target[0] + 0.1, target[1] + 0.36)
    hline(METAL4, y, x_from - 0.145, target[0] + 0.1, 0.2)
    vline(METAL4, target[0], min(y, target[1]) - 0.1, max(y, target[1]) + 0.1, 0.2)

# clock lines: clkr in Metal2 over the cross NMOS to the latch resets, clkd in
# Metal2 to the precharge line, clkb in Metal3 to the right edge and down
Y_CLKR, Y_CLKD, Y_CLKB = Y_N + 1.35, Y_N + 1.85, Y_N + 2.35
Y_TOP = Y_VSS4 + 0.4
X_TIE_BUF = tg_p.activ.right + 0.9
X_EDGE = max(TIE_X + 1.7, X_TIE_BUF + 2.0)
X_CLKB_RIGHT, X_VSS_RIGHT = X_EDGE - 0.75, X_EDGE - 0.25
X_TGATE_RIGHT = X_CLKB_RIGHT - 0.5
X_CLKD_DOWN = X_CENTRE + 4.9
for index, y in ((6, Y_CLKR), (3, Y_CLKD), (0, Y_CLKB)):
    x = clock_out[index]
    m3v(x, clock_p[index].activ.top - 0.2, y)
    if index:
        via23(x, y, "h", "v")
m2h(Y_CLKR, clock_out[6], resets_x[0][0])
for x, y in resets_x:
    via(x, y, "h", "v")
    m2v(x, y, Y_CLKR)
for x in X_RESET_CONTACTS:
    via(x, Y_N + 0.9, "h", "v")
    m2v(x, Y_N + 0.9, Y_CLKR)
m2h(Y_CLKD, clock_out[3], X_CLKD_DOWN)
via23(X_CLKD_DOWN, Y_CLKD, "h", "v")
m3v(X_CLKD_DOWN, Y_CLKD_ROW, Y_CLKD)
m3h(Y_CLKB, clock_out[0], X_CLKB_RIGHT)
# tgate in Metal4 down the right edge to the tail switch, clear of the clkb line
Y_TGATE = Y_N + 1.0
m3v(X_TGATE, tg_p.activ.top - 0.2, Y_TGATE)
pcell_stack(X_TGATE, Y_TGATE, "Metal3", "Metal4")
hline(METAL4, Y_TGATE, X_TGATE - 0.145, X_TGATE_RIGHT + 0.1, 0.2)
vline(METAL4, X_TGATE_RIGHT, Y_SWITCH_GATE - 0.1, Y_TGATE + 0.1, 0.2)
hline(METAL4, Y_SWITCH_GATE, X_SWITCH_GATE - 0.1, X_TGATE_RIGHT + 0.1, 0.2)
pcell_stack(X_SWITCH_GATE, Y_SWITCH_GATE, "Metal1", "Metal4")
for layer in (METAL2, METAL3):
    rect(layer, X_SWITCH_GATE - 0.24, Y_SWITCH_GATE - 0.15, X_SWITCH_GATE + 0.24, Y_SWITCH_GATE + 0.15)
# clkb to the preamp resets: under the pair's tail join level, then up the left edge
Y_CLKB_LOW = Y_TAIL - 0.26
X_CLKB_RESET = cx(resets.strips[1])
m3h(Y_CLKB_LOW, X_CLKB_RESET, X_CLKB_RIGHT)
m3v(X_CLKB_RIGHT, Y_CLKB_LOW, Y_CLKB)
m3v(X_CLKB_RESET, Y_CLKB_LOW, Y_CLKB_RESET)
stack(X_CLKB_RESET, Y_CLKB_RESET)

# clkc from the top edge
ptap(0.3, Y_VSS4, X_EDGE - 0.3, Y_TOP)
m3v(X_CLKC, Y_INTER, Y_TOP - 0.4)
via23(X_CLKC, Y_TOP - 0.4, "v", "v")
rect(METAL2, X_CLKC - 0.15, Y_TOP - 0.6, X_CLKC + 0.15, Y_TOP)

# buffer and clock supplies: a vdd bar under the PMOS, fed by the bridge from
# band 1 and tied to the well at its right end
rect(METAL1, X_BRIDGE - 0.2, Y_VDD_BUF - 0.15, X_TIE_BUF + 0.08, Y_VDD_BUF + 0.15)
ntap(X_TIE_BUF - 0.5, Y_BUF_P, X_TIE_BUF + 0.5, Y_BUF_P + 1.0)
m1v(X_TIE_BUF, Y_VDD_BUF, Y_BUF_P + 0.5)
for y in (Y_VDD1 + 0.3, Y_VDD_BUF):
    stack(X_BRIDGE, y)
m3v(X_BRIDGE, Y_VDD1 + 0.3, Y_VDD_BUF)
nwells.append((X_BRIDGE - 0.2, Y_BUF_P - 0.35, X_TIE_BUF + 0.74, clock_p[0].activ.top + 0.31))
rect(PSD, X_BUF - 0.18, Y_BUF_P - 0.3, tg_p.activ.right + 0.18, clock_p[0].activ.top + 0.3)

# outputs leave in Metal2 under the buffer PMOS, equally long to the right edge
Y_OUTN, Y_OUTP = Y_VDD_BUF - 0.5, Y_VDD_BUF - 0.95
for strip, y in ((buffer_p[0].strips[0], Y_OUTN), (buffer_p[2].strips[1], Y_OUTP)):
    m3v(cx(strip), y, Y_OUT_P)
    via23(cx(strip), y, "h", "v")
m2h(Y_OUTN, cx(buffer_p[0].strips[0]), X_EDGE - 0.145)
m2h(Y_OUTP, cx(buffer_p[0].strips[0]), X_EDGE - 0.145)

# vss: band 2 rail to the top rail in Metal4 down the middle, and the bias
# tie to the top rail in Metal3 down the right edge


for y in (Y_VSS4 + 0.1,):
    pcell_stack(X_CENTRE, y, "Metal1", "Metal4", 1, 2)
    rect(METAL2, X_CENTRE - 0.15, y - 0.3, X_CENTRE + 0.15, y + 0.3)
    rect(METAL3, X_CENTRE - 0.15, y - 0.3, X_CENTRE + 0.15, y + 0.3)
rect(METAL4, X_CENTRE - 0.15, Y_SHIELD + 0.2, X_CENTRE + 0.15, Y_VSS4 + 0.1)
stack(TIE_X + 0.2, 1.0)
m3h(1.0, TIE_X + 0.2, X_VSS_RIGHT)
m3v(X_VSS_RIGHT, 1.0, Y_VSS4 + 0.2)
stack(X_VSS_RIGHT, Y_VSS4 + 0.2)

# MIM between the latch and the right edge: vb on TopMetal1 from a stack on
# the keep-alive's vb line, vss on the Metal5 plate from the right edge
X_MIM, Y_MIM = X_BRIDGE + 1.2, Y_VDD1 + 1.3
mim = variant("cmim", w="10u", l="10u")
top.insert(pya.DCellInstArray(mim.cell_index(), pya.DTrans(pya.DVector(X_MIM, Y_MIM))))
X_VB_STACK = X_MIM + 10.04 - 0.82
pcell_stack(X_VB_STACK, Y_VB_KEEP, "Metal2", "TopMetal1", 2, 2)
m2h(Y_VB_KEEP, cx(keep.gates[0]), X_VB)
rect(TOPMETAL1, X_VB_STACK - 0.82, Y_VB_KEEP - 0.82, X_VB_STACK + 0.82, Y_MIM + 0.5)
Y_PLATE_VSS = Y_MIM + 5.0
pcell_stack(X_VSS_RIGHT, Y_PLATE_VSS, "Metal3", "Metal5", 1, 2)
rect(METAL4, X_VSS_RIGHT - 0.15, Y_PLATE_VSS - 0.3, X_VSS_RIGHT + 0.15, Y_PLATE_VSS + 0.3)
rect(METAL5, X_MIM + 10.0, Y_PLATE_VSS - 0.3, X_VSS_RIGHT + 0.2, Y_PLATE_VSS + 0.3)


def label(text, layer, x, y):
    top.shapes(layout.layer(layer, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


label("inp", 10, X_L1, 0.2)
label("inn", 10, X_R1, 0.2)
label("pren", 8, 0.1, Y_PREN)
label("prep", 8, 0.1, Y_PREP)
label("outp", 10, X_EDGE - 0.2, Y_OUTP)
label("outn", 10, X_EDGE - 0.2, Y_OUTN)
label("clkc", 10, X_CLKC, Y_TOP - 0.2)
label("vdd", 8, 16.0, Y_VDD1 + 0.3)
label("vss", 8, 3.0, Y_VSS4 + 0.2)

for box in nwells:
    rect(NWELL, *box)

layout.write(out)
box = top.dbbox()
print(f"comparator: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.2f} um2")
