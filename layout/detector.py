# Detector layout from the SG13_dev PCells: klayout -zz -r layout/detector.py -rd out=build/gds/detector.gds
import copy

import pya

try:
    out
except NameError:
    out = "build/gds/detector.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("detector")
ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1, NWELL, VIA2, METAL3, VIA3, METAL4 = (
    layout.layer(number, 0) for number in (1, 5, 6, 8, 10, 14, 19, 31, 29, 30, 49, 50))

# Two rows share the vdd rail: the captures with the ready gates between them
# below it, and above it, drawn upside down, the two conditions on the captures'
# centre line with the window, clear and arm logic west of them and the output
# gates east of them. The upper row is drawn on a channel: NMOS hang from it,
# PMOS stand on it, gates reach it in poly, strips in Metal3 from a stack at
# their channel end, and nets run along it on Metal2 levels. The lower row is
# drawn device by device.
VSS_TOP = 0.4
NMOS_BOTTOM = 0.75
STEP = 0.42
RAIL = 0.6
GAP = 0.3
SPACE = 0.21

# lower row levels, from the vss rail up
# w1 runs under the captures' tails, on the level of the window's open contact,
# which is why the tails stand higher than the other rows' NMOS. dl's contacts
# sit above the window and clear of the tail contact's Metal3, and sa's line
# clears dl's pads.
Y_OPEN = 0.74
TAIL_BOTTOM = 1.25
WINDOW_W = 1.0
TAIL_TOP = TAIL_BOTTOM + WINDOW_W - 0.15
Y_ST = TAIL_BOTTOM + 0.15
Y_ARM = TAIL_TOP + 0.4
Y_DL = Y_ARM + 0.46
Y_SA = Y_DL + 0.55
Y_LG1 = Y_SA + STEP
N_TOP = Y_LG1 + 0.35 + 1.5
STEER_W = 0.6
Y_IN = N_TOP - STEER_W - 0.4
Y_B = N_TOP + 0.26
Y_LINE = Y_B + 0.25
Y_A = Y_LINE + 0.25
P_BOTTOM = Y_A + 0.26
P_TOP = P_BOTTOM + 0.81
Y_LDG = P_TOP + 0.4
Y_PARM = Y_LDG + STEP
VDD_BOTTOM = Y_PARM + 0.4


variants = {}


def variant(kind, **params):
    key = (kind, *sorted(params.items()))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", params)
    return variants[key]


def mos_cell(kind, w, l):
    return variant(kind, w=f"{w}u", l=f"{l}u", ng=1)


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layer)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


def bbox(cell, layer):
    return pya.Region(cell.begin_shapes_rec(layer)).bbox().to_dtype(layout.dbu)


def cx(box):
    return box.center().x


def stack_width(kind, w, l, count=1):
    cell = mos_cell(kind, w, l)
    strips = boxes(cell, METAL1)
    return bbox(cell, ACTIV).width() + (strips[1].center().x - strips[0].center().x) * (count - 1)


def left_for_gate(kind, w, l, x):
    """Activ's left edge that puts a single device's gate centre at x."""
    cell = mos_cell(kind, w, l)
    return x - (cx(bbox(cell, GATPOLY)) - bbox(cell, ACTIV).left)


# lower row: devices and wires in a sheet's frame

class Sheet:
    """Shapes of a cell in the frame of its x > 0 half; sign -1 draws the mirror image."""

    def __init__(self, cell, sign=1):
        self.cell, self.sign = cell, sign

    def x(self, x):
        return self.sign * x

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = self.x(x1), self.x(x2)
        self.cell.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


class Device:
    """count fingers sharing their inner strips, Activ from left; NMOS hang from top, PMOS stand on bottom.

    Gates and strips are in the sheet's frame, left to right. A mirrored sheet places the same
    PCells unmirrored at the mirror position, which the PCells' own symmetry makes exact."""

    def __init__(self, sheet, kind, w, l, left, top=None, bottom=None, count=1):
        cell = mos_cell(kind, w, l)
        activ, gate = bbox(cell, ACTIV), bbox(cell, GATPOLY)
        strips = boxes(cell, METAL1)
        pitch = strips[1].center().x - strips[0].center().x
        width = activ.width() + pitch * (count - 1)
        dy = top - activ.top if top is not None else bottom - activ.bottom
        self.kind, self.gates, self.strips = kind, [], []
        for index in range(count):
            shift = pya.DVector(left - activ.left + pitch * index, dy)
            self.gates.append(gate.moved(shift))
            self.strips += [box.moved(shift) for box in strips][0 if index == 0 else 1:]
        self.activ = pya.DBox(left, activ.bottom + dy, left + width, activ.top + dy)
        origin = sheet.x(left) if sheet.sign > 0 else sheet.x(left + width)
        for index in range(count):
            position = pya.DVector(origin - activ.left + pitch * index, dy)
            sheet.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(position)))


def square(sheet, layer, x, y, half_x, half_y):
    sheet.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)


def hline(sheet, layer, y, x1, x2, half=None):
    half = half or (0.08 if layer == METAL1 else 0.1)
    sheet.rect(layer, min(x1, x2), y - half, max(x1, x2), y + half)


def vline(sheet, layer, x, y1, y2, half=None):
    half = half or (0.08 if layer == METAL1 else 0.1)
    sheet.rect(layer, x - half, min(y1, y2), x + half, max(y1, y2))


def via1(sheet, x, y):
    square(sheet, VIA1, x, y, 0.095, 0.095)
    square(sheet, METAL2, x, y, 0.145, 0.1)


def via12(sheet, x, y):
    """Via1 on a vertical Metal1 line, onto a horizontal Metal2 one."""
    square(sheet, METAL1, x, y, 0.105, 0.145)
    via1(sheet, x, y)


def via2(sheet, x, y):
    square(sheet, VIA2, x, y, 0.095, 0.095)
    square(sheet, METAL2, x, y, 0.145, 0.1)
    square(sheet, METAL3, x, y, 0.1, 0.145)


def via3(sheet, x, y, metal3=(0.1, 0.145), metal4=(0.145, 0.1)):
    """Via3 with its Metal3 and Metal4 pads, each given as half sizes."""
    square(sheet, VIA3, x, y, 0.095, 0.095)
    square(sheet, METAL3, x, y, *metal3)
    square(sheet, METAL4, x, y, *metal4)


def pad(sheet, x, y, via=False, metal1=True):
    """Gate contact with a Metal1 pad, unless a horizontal Metal1 line covers it, and Via1 when asked."""
    square(sheet, GATPOLY, x, y, 0.15, 0.15)
    square(sheet, CONT, x, y, 0.08, 0.08)
    if metal1:
        square(sheet, METAL1, x, y, 0.155, 0.155)
    if via:
        via1(sheet, x, y)


def gate_to(sheet, gate, y, x=None, via=False):
    """Poly from a gate's end to a contact at y, jogged sideways to x."""
    centre = cx(gate)
    x = centre if x is None else x
    if y > gate.top:
        sheet.rect(GATPOLY, gate.left, gate.top, gate.right, y)
    else:
        sheet.rect(GATPOLY, gate.left, y, gate.right, gate.bottom)
    sheet.rect(GATPOLY, min(x, centre) - 0.15, y - 0.15, max(x, centre) + 0.15, y + 0.15)
    pad(sheet, x, y, via)
    return x


def gate_column(sheet, n_gate, p_gate, y, x=None):
    """An NMOS gate joined to the PMOS gate above it in a poly column, contacted at y under a Metal1 line."""
    left = min(n_gate.left, p_gate.left)
    right = max(n_gate.right, p_gate.right)
    sheet.rect(GATPOLY, left, n_gate.top, right, p_gate.bottom)
    centre = (left + right) / 2
    x = centre if x is None else x
    sheet.rect(GATPOLY, min(x, centre) - 0.15, y - 0.15, max(x, centre) + 0.15, y + 0.15)
    pad(sheet, x, y, metal1=False)
    return x


def extend(sheet, strip, y):
    """Metal1 of a strip carried on to y."""
    sheet.rect(METAL1, strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))


def to_vss(sheet, strip):
    extend(sheet, strip, VSS_TOP - 0.01)


def to_vdd(sheet, strip):
    extend(sheet, strip, VDD_BOTTOM + 0.01)


def strip_via(sheet, strip, kind, metal3=False):
    """Via1, and Via2 when asked, on the band-side end of a strip; the pads run into the device for area."""
    x = cx(strip)
    if kind == "nmos":
        y, inward = strip.top - 0.15, -1
    else:
        y, inward = strip.bottom + 0.15, 1
    sheet.rect(METAL1, x - 0.105, y - 0.145 * inward, x + 0.105, y + 0.3 * inward)
    square(sheet, VIA1, x, y, 0.095, 0.095)
    sheet.rect(METAL2, x - 0.145, y - 0.15 * inward, x + 0.145, y + 0.35 * inward)
    if metal3:
        via2(sheet, x, y)
    return x, y


def path(sheet, layer, points, half=0.1):
    """A wire through points, each segment carried half a width past its ends."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        sheet.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# capture: cross pair over the tail and keepers over the cross pair in the
# middle; steering, loads, precharge, split gate and set inverter on each side.
# Each node's drains meet on one Metal1 line through the band between the NMOS
# and PMOS, its gates sit on one Metal1 line along the band, and it reaches the
# other side's cross gates on a short crossover. Only the band carries a and b,
# and nothing runs along it. The b side is the mirror image of the a side but
# for the crossovers, one above the other, and the split gate's series NMOS.
capture = layout.create_cell("detector_capture")
core = Sheet(capture)
cross = Device(core, "nmos", 1.5, 0.13, -stack_width("nmos", 1.5, 0.13, 2) / 2, top=N_TOP, count=2)
keeper = Device(core, "pmos", 0.2, 0.13, -stack_width("pmos", 0.2, 0.13, 2) / 2, bottom=P_BOTTOM, count=2)
tail = Device(core, "nmos", 0.35, 0.13, -stack_width("nmos", 0.35, 0.13, 2) / 2, bottom=TAIL_BOTTOM, count=2)
vline(core, METAL1, cx(cross.strips[1]), tail.strips[1].top, cross.strips[1].bottom)
to_vdd(core, keeper.strips[1])
via2(core, 0.0, Y_ARM)
vline(core, METAL3, 0.0, Y_ARM, Y_PARM)
via3(core, 0.0, Y_PARM)


def capture_half(sign):
    """One side of the capture in its own frame: a for sign 1, b for sign -1.

    The set inverter's PMOS and the split gate's PMOS share the node's gate and
    vdd, so they stand one above the other on one poly column."""
    s = Sheet(capture, sign)
    steer = Device(s, "nmos", STEER_W, 0.13, cross.activ.right + SPACE, top=N_TOP)
    window = Device(s, "nmos", WINDOW_W, 0.13, tail.activ.right + SPACE, bottom=TAIL_BOTTOM, count=2)
    split_n = Device(s, "nmos", 0.2, 0.3, steer.activ.right + SPACE, top=N_TOP)
    inverter_n = Device(s, "nmos", 0.3, 0.3, split_n.activ.right + SPACE, top=N_TOP)
    load = Device(s, "pmos", 0.2, 0.13, keeper.activ.right + SPACE, bottom=P_BOTTOM)
    precharge = Device(s, "pmos", 0.4, 0.13, load.activ.right + SPACE, bottom=P_BOTTOM)
    x_column = cx(inverter_n.gates[0])
    inverter_p = Device(s, "pmos", 0.2, 0.3, left_for_gate("pmos", 0.2, 0.3, x_column), bottom=P_BOTTOM)
    split_p = Device(s, "pmos", 0.15, 0.3, left_for_gate("pmos", 0.15, 0.3, x_column),
                     bottom=inverter_p.activ.top + SPACE)

    # the node: drains bridged in pairs and joined through the band, clear of
    # the other crossover's contact and of the steering gate
    x_node = 0.75
    s.rect(METAL1, cross.strips[2].left, N_TOP - 0.16, steer.strips[0].right, N_TOP)
    s.rect(METAL1, keeper.strips[2].left, P_BOTTOM, load.strips[0].right, P_BOTTOM + 0.16)
    vline(s, METAL1, x_node, N_TOP - 0.16, P_BOTTOM + 0.16)
    extend(s, precharge.strips[1], Y_LINE - 0.08)

    # crossover to the other side's cross gates, its contact moved toward the
    # middle to shorten the run beside the other crossover
    y_cross = Y_A if sign > 0 else Y_B
    x_cross = gate_column(s, cross.gates[0], keeper.gates[0], y_cross, -0.14)
    hline(s, METAL1, y_cross, x_cross - 0.13, x_node)

    # the node's gates: split gate's NMOS, and the column of the set inverter
    # and the split gate's PMOS, its contact moved off the inverter's output
    gate = split_n.gates[0]
    s.rect(GATPOLY, gate.left, gate.top, gate.right, Y_LINE + 0.15)
    pad(s, cx(gate), Y_LINE, metal1=False)
    x_inverter = gate_column(s, inverter_n.gates[0], inverter_p.gates[0], Y_LINE, x_column - 0.05)
    gate = inverter_p.gates[0]
    s.rect(GATPOLY, gate.left, gate.top, gate.right, split_p.gates[0].bottom)
    hline(s, METAL1, Y_LINE, x_node - 0.08, x_inverter + 0.13)
    output = (inverter_n.strips[1], inverter_p.strips[1])
    s.rect(METAL1, min(box.left for box in output), N_TOP - 0.1, max(box.right for box in output), P_BOTTOM + 0.1)
    to_vdd(s, inverter_p.strips[0])
    to_vss(s, inverter_n.strips[0])

    # steering input, to a Metal3 stub over the steering source
    x_stub = cx(steer.strips[1]) + 0.07
    x_in = gate_to(s, steer.gates[0], Y_IN, cx(steer.gates[0]) - 0.16, via=True)
    hline(s, METAL2, Y_IN, x_in - 0.25, x_stub)
    via2(s, x_stub, Y_IN)
    vline(s, METAL3, x_stub, Y_IN, VDD_BOTTOM)

    # window's half of the steering tail: vss, st and sa strips from the middle
    # out, open's gate inside dl's; st and sa join the other half on Metal2
    to_vss(s, window.strips[0])
    via12(s, cx(window.strips[1]), Y_ST)
    hline(s, METAL2, Y_ST, 0.0, cx(window.strips[1]) + 0.145)
    for strip in (window.strips[2], steer.strips[1]):
        extend(s, strip, Y_SA)
        via12(s, cx(strip), Y_SA)
    hline(s, METAL2, Y_SA, 0.0, cx(window.strips[2]) + 0.145)

    # open's gate runs down to a poly line under the tail; dl's contact stands
    # above the window, moved off the sa strip, and climbs to dl's Metal4 over
    # pads of the minimum area turned away from sa
    gate = window.gates[0]
    s.rect(GATPOLY, gate.left, Y_OPEN - 0.075, gate.right, gate.bottom)
    s.rect(GATPOLY, 0.0, Y_OPEN - 0.075, gate.right, Y_OPEN + 0.075)
    x_dl = gate_to(s, window.gates[1], Y_DL, cx(window.gates[1]) - 0.285, via=True)
    s.rect(METAL2, x_dl - 0.145, Y_DL - 0.4, x_dl + 0.145, Y_DL + 0.1)
    square(s, VIA2, x_dl, Y_DL, 0.095, 0.095)
    s.rect(METAL3, x_dl - 0.145, Y_DL - 0.4, x_dl + 0.145, Y_DL + 0.1)
    via3(s, x_dl, Y_DL)

    # tail gate
    s.rect(GATPOLY, tail.gates[1].left, tail.gates[1].top, tail.gates[1].right, Y_ARM)
    s.rect(GATPOLY, 0.0, Y_ARM - 0.15, 0.6, Y_ARM + 0.15)
    pad(s, 0.45, Y_ARM, via=True)
    hline(s, METAL2, Y_ARM, 0.0, 0.45)
    to_vss(s, tail.strips[2])

    # loads and precharge, gated from lines above the PMOS
    to_vdd(s, load.strips[1])
    gate_to(s, load.gates[0], Y_LDG, cx(load.gates[0]) - 0.16, via=True)
    to_vdd(s, precharge.strips[0])
    x_arm = gate_to(s, precharge.gates[0], Y_PARM, cx(precharge.gates[0]) + 0.16, via=True)
    s.rect(METAL2, x_arm - 0.145, Y_PARM - 0.1, x_arm + 0.145, Y_PARM + 0.4)
    square(s, VIA2, x_arm, Y_PARM, 0.095, 0.095)
    via3(s, x_arm, Y_PARM, metal3=(0.145, 0.25))
    hline(s, METAL4, Y_PARM, 0.0, x_arm + 0.145)

    # split gate: parallel PMOS to ldg above, series NMOS through lg1 below; on
    # the a side ldg climbs from the NMOS on Metal2 over the precharge's vdd
    extend(s, split_p.strips[1], Y_LDG)
    via12(s, cx(split_p.strips[1]), Y_LDG)
    hline(s, METAL2, Y_LDG, 0.0, cx(split_p.strips[1]))
    extend(s, split_n.strips[1], Y_LG1)
    via12(s, cx(split_n.strips[1]), Y_LG1)
    hline(s, METAL2, Y_LG1, 0.0, cx(split_n.strips[1]))
    if sign > 0:
        strip = split_n.strips[0]
        s.rect(METAL1, strip.left - 0.025, strip.top - 0.45, strip.right + 0.025, strip.top - 0.005)
        square(s, VIA1, cx(strip), strip.top - 0.15, 0.095, 0.095)
        vline(s, METAL2, cx(strip), strip.top - 0.3, Y_LDG)
    else:
        # The series NMOS's source reaches vss beside the window's sa strip.
        strip = split_n.strips[0]
        x = window.strips[2].right + 0.29
        y = Y_LG1 + 0.45
        s.rect(METAL1, strip.left, y - 0.08, strip.right, strip.top)
        s.rect(METAL1, strip.left, y - 0.08, x + 0.08, y + 0.08)
        vline(s, METAL1, x, VSS_TOP - 0.01, y + 0.08)
    return {"in": x_stub, "set": max(box.right for box in output), "dl": x_dl, "arm": x_arm,
            "edge": max(inverter_n.activ.right, inverter_p.activ.right)}


CAPTURE = capture_half(1)
capture_half(-1)

# open's contact, under the tail's drain between its vss strips, onto w1's
# Metal3 over a Metal2 pad of the minimum area
pad(core, 0.0, Y_OPEN, via=True)
core.rect(METAL2, -0.145, Y_OPEN - 0.345, 0.145, Y_OPEN + 0.155)
via2(core, 0.0, Y_OPEN)

# ready gates between the captures: the rdy nor on setp and setn in the middle,
# bit_b's inverter on setp to the west and its dummy on setn to the east
lower = Sheet(top)
ready_n = Device(lower, "nmos", 0.3, 0.13, -stack_width("nmos", 0.3, 0.13, 2) / 2, top=N_TOP, count=2)
ready_p = Device(lower, "pmos", 0.6, 0.13, -stack_width("pmos", 0.6, 0.13, 2) / 2, bottom=P_BOTTOM, count=2)
to_vss(lower, ready_n.strips[0])
to_vss(lower, ready_n.strips[2])
to_vdd(lower, ready_p.strips[0])
X_RDY_B_LOW = cx(ready_n.strips[1])
strip_via(lower, ready_n.strips[1], "nmos", metal3=True)
x, y = strip_via(lower, ready_p.strips[2], "pmos", metal3=True)
hline(lower, METAL3, y, X_RDY_B_LOW - 0.1, x + 0.1)

MIDDLE = {}
for sign in (1, -1):
    half = Sheet(top, sign)
    inverter_n = Device(half, "nmos", 0.15, 0.13, ready_n.activ.right + SPACE, top=N_TOP)
    inverter_p = Device(half, "pmos", 0.3, 0.13, left_for_gate("pmos", 0.3, 0.13, cx(inverter_n.gates[0])),
                        bottom=P_BOTTOM)
    gate_column(half, inverter_n.gates[0], inverter_p.gates[0], Y_LINE)
    gate_column(half, ready_n.gates[1], ready_p.gates[1], Y_LINE)
    to_vss(half, inverter_n.strips[1])
    to_vdd(half, inverter_p.strips[1])
    if sign > 0:
        to_vss(half, inverter_n.strips[0])
        to_vdd(half, inverter_p.strips[0])
    else:
        x_n, y_n = strip_via(half, inverter_n.strips[0], "nmos", metal3=True)
        x_p, y_p = strip_via(half, inverter_p.strips[0], "pmos", metal3=True)
        MIDDLE["bit_b"] = -(x_n + x_p) / 2
        half.rect(METAL3, min(x_n, x_p) - 0.115, y_n - 0.145, max(x_n, x_p) + 0.115, y_p)
    MIDDLE["edge"] = max(inverter_n.activ.right, inverter_p.activ.right)

X_CAP = MIDDLE["edge"] + GAP + CAPTURE["edge"]
CAPP = pya.DTrans(pya.DVector(-X_CAP, 0))
CAPN = pya.DTrans(pya.DTrans.M90, pya.DVector(X_CAP, 0))
for trans in (CAPP, CAPN):
    top.insert(pya.DCellInstArray(capture.cell_index(), trans))

# set lines into the ready gates
for sign in (1, -1):
    half = Sheet(top, sign)
    hline(half, METAL1, Y_LINE, cx(ready_n.gates[1]) - 0.13, X_CAP - CAPTURE["set"] + 0.1)


# upper row

class Row:
    """A row's frame, with the channel level of each of its nets (None: joined in Metal3 alone)."""

    def __init__(self, nmos_height, pmos_height, plan):
        self.n_top = NMOS_BOTTOM + nmos_height
        self.plan = plan
        self.p_bottom = self.level(max(level for level in plan.values() if level)) + 0.4
        self.vdd_bottom = self.p_bottom + pmos_height + 0.4

    def level(self, number):
        return self.n_top + 0.4 + STEP * (number - 1)


class Canvas:
    """A cell drawn in a row's frame, placed in the top cell by trans."""

    def __init__(self, cell, row, trans=pya.DTrans()):
        self.cell, self.row, self.trans = cell, row, trans

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(layer).insert(self.trans * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, cell, shift):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), self.trans * pya.DTrans(shift)))


class Stack:
    """Devices in a row sharing their inner strips, centred on centre; gates and strips left to right."""

    def __init__(self, canvas, kind, w, l, count, centre):
        cell = mos_cell(kind, w, l)
        activ, gate = bbox(cell, ACTIV), bbox(cell, GATPOLY)
        strips = boxes(cell, METAL1)
        pitch = strips[1].center().x - strips[0].center().x
        width = activ.width() + pitch * (count - 1)
        row = canvas.row
        dy = row.n_top - activ.top if kind == "nmos" else row.p_bottom - activ.bottom
        self.kind, self.gates, self.strips = kind, [], []
        for index in range(count):
            shift = pya.DVector(centre - width / 2 - activ.left + pitch * index, dy)
            canvas.place(cell, shift)
            self.gates.append(gate.moved(shift))
            self.strips += [box.moved(shift) for box in strips][0 if index == 0 else 1:]
        self.activ = pya.DBox(centre - width / 2, activ.bottom + dy, centre + width / 2, activ.top + dy)


def column_width(nmos=None, pmos=None):
    return max(stack_width(kind, *spec) for kind, spec in (("nmos", nmos), ("pmos", pmos)) if spec)


def column(canvas, left, nmos=None, pmos=None):
    """An NMOS stack under a PMOS stack on one centre line; each is (w, l, count) or None."""
    width = column_width(nmos, pmos)
    centre = left + width / 2
    n = Stack(canvas, "nmos", *nmos, centre) if nmos else None
    p = Stack(canvas, "pmos", *pmos, centre) if pmos else None
    return n, p, left + width + GAP


# pins of a net: a source/drain strip, a gate, a Metal3 line drawn elsewhere at x
class Strip:
    def __init__(self, stack, index):
        self.box, self.kind = stack.strips[index], stack.kind


class Gate:
    def __init__(self, stack, index, jog=0.0):
        self.box, self.kind, self.jog = stack.gates[index], stack.kind, jog


class Line:
    def __init__(self, x):
        self.x = x


class Reach:
    """A point the Metal2 track must reach, on a pad or track drawn elsewhere."""

    def __init__(self, x):
        self.x = x


def export(pin, trans):
    """The pin of a placed copy, in the frame it is placed in."""
    placed = copy.copy(pin)
    placed.box = trans * pin.box
    return placed


def strip_end(canvas, pin):
    """Metal1-Metal3 stack at the channel end of a strip; its Metal1 and Metal2 pads run into the device for area."""
    row, x = canvas.row, cx(pin.box)
    if pin.kind == "nmos":
        y, inward = row.n_top - 0.15, -1
    else:
        y, inward = row.p_bottom + 0.15, 1
    canvas.rect(METAL1, x - 0.105, y - 0.145 * inward, x + 0.105, y + 0.3 * inward)
    via1(canvas, x, y)
    canvas.rect(METAL2, x - 0.145, y - 0.15 * inward, x + 0.145, y + 0.35 * inward)
    via2(canvas, x, y)
    return y


def contact(canvas, x, y):
    """Gate contact with Via1 on top."""
    pad(canvas, x, y, via=True)


def overlapping(pins, reach=0.0):
    """Pins grouped where their boxes overlap in x, or come within reach: an NMOS strip or gate under its PMOS one."""
    groups = []
    for pin in sorted(pins, key=lambda pin: pin.box.left):
        if groups and pin.box.left < groups[-1][-1].box.right + reach:
            groups[-1].append(pin)
        else:
            groups.append([pin])
    return groups


def wire(canvas, net, *pins):
    """One net: its strips and gates brought to its channel level and joined there in Metal2.

    Without a level, an NMOS strip and the PMOS strip above it are joined in Metal3 alone."""
    level = canvas.row.plan[net]
    y = canvas.row.level(level) if level else None
    xs = []
    for group in overlapping([pin for pin in pins if isinstance(pin, Strip)], 0.25):
        ends = [strip_end(canvas, pin) for pin in group] + ([y] if y else [])
        left = min(pin.box.center().x for pin in group)
        right = max(pin.box.center().x for pin in group)
        canvas.rect(METAL3, left - 0.1, min(ends) - 0.145, right + 0.1, max(ends) + 0.145)
        if y:
            xs.append((left + right) / 2)
            via2(canvas, xs[-1], y)
    for group in overlapping([pin for pin in pins if isinstance(pin, Gate)]):
        left = max(pin.box.left for pin in group)
        right = min(pin.box.right for pin in group)
        if right - left < 0.13:
            left, right = min(pin.box.left for pin in group), max(pin.box.right for pin in group)
        ends = [pin.box.top if pin.kind == "nmos" else pin.box.bottom for pin in group]
        canvas.rect(GATPOLY, left, min(ends + [y]), right, max(ends + [y]))
        centre = (left + right) / 2
        x = centre + group[0].jog
        if group[0].jog:
            canvas.rect(GATPOLY, min(x, centre) - 0.15, y - 0.15, max(x, centre) + 0.15, y + 0.15)
        contact(canvas, x, y)
        xs.append(x)
    for pin in pins:
        if isinstance(pin, Line):
            via2(canvas, pin.x, y)
        if isinstance(pin, (Line, Reach)):
            xs.append(pin.x)
    if y is not None and len(xs) > 1:
        canvas.rect(METAL2, min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1)
    return xs


def fill(canvas, stack, index):
    """Metal1 of minimum area on an inner strip of a stack that nothing else touches."""
    strip = stack.strips[index]
    if stack.kind == "nmos":
        canvas.rect(METAL1, strip.left, strip.top - 0.6, strip.right, strip.top)
    else:
        canvas.rect(METAL1, strip.left, strip.bottom, strip.right, strip.bottom + 0.6)


def to_rail(canvas, stack, *indices):
    for index in indices:
        strip = stack.strips[index]
        if stack.kind == "nmos":
            canvas.rect(METAL1, strip.left, VSS_TOP - 0.01, strip.right, strip.top)
        else:
            canvas.rect(METAL1, strip.left, strip.bottom, strip.right, canvas.row.vdd_bottom + 0.01)


# channel plan of the upper row
# A gate contact or strip end keeps two levels from one within 0.41 um that comes
# from the other side of the channel.
# Over the conditions plo and nlo run on levels 4 and 6 with empty levels beside
# them and no other net along them. cpb and cnb leave the conditions on level 1
# with no other net beside them, which is why bit and clr sit on levels 4 and 6.
top_row = Row(1.2, 1.0, {
    "dl": 1, "w1": 1, "stage_in": 1, "stage_out": 1, "rdy": 1, "cb": 1, "clkc": 2, "out": 2,
    "dlb": 3, "armb": 3, "plo": 4, "bit": 4, "rdy_b": 5, "bit_b": 5, "arm": 5, "nlo": 6, "clr": 6,
    "clrb": 7, "c": None,
})

# window stage: inverter and its load; its input contact sits west of the gate,
# clear of the output, so that dl and w1 share a level
stage = layout.create_cell("detector_stage")
st = Canvas(stage, top_row)
STAGE = ((1.2, 0.13, 1), (0.5, 0.13, 1))
stage_n, stage_p, x = column(st, -column_width(*STAGE) / 2, *STAGE)
stage_load_n, stage_load_p, x = column(st, x, nmos=(0.25, 0.13, 1), pmos=(0.5, 0.13, 1))
STAGE_PITCH = x + column_width(*STAGE) / 2
for stack, indices in ((stage_n, (0,)), (stage_p, (0,)), (stage_load_n, (0, 1)), (stage_load_p, (0, 1))):
    to_rail(st, stack, *indices)
wire(st, "stage_out", Strip(stage_n, 1), Strip(stage_p, 1), Gate(stage_load_n, 0), Gate(stage_load_p, 0))
STAGE_IN = wire(st, "stage_in", Gate(stage_n, 0, jog=-0.4), Gate(stage_p, 0, jog=-0.4))[0]
STAGE_OUT = cx(stage_n.strips[1])
STAGE_LOAD = cx(stage_load_n.gates[0])

# condition: the nand on the other side's inverter, the low-threshold inverter
# and the steering driver, drawn for outn east of the centre line and mirrored
# for outp. The nands meet on the centre line with the other side's inverter on
# their inner gates, and each inverter's output is on its inner strip, so plo and
# nlo run past each other only over the two inner gates.
condition = layout.create_cell("detector_condition")
co = Canvas(condition, top_row)
nand_n, nand_p, x = column(co, 0.0, nmos=(0.6, 0.13, 2), pmos=(0.4, 0.13, 2))
# The inverter's NMOS sits 0.45 um in from its PMOS's inner edge, with its gate
# within the PMOS gate, so that its output strip keeps clear of the nand's
# output strip; the two output strips meet on the level of the net.
LO = ((1.0, 0.3, 1), (0.15, 1.0, 1))
lo_n = Stack(co, "nmos", *LO[0], x + stack_width("nmos", *LO[0][:2]) / 2 + 0.45)
lo_p = Stack(co, "pmos", *LO[1], x + stack_width("pmos", *LO[1][:2]) / 2)
drive_n, drive_p, x = column(co, x + column_width(*LO) + GAP, nmos=(0.4, 0.13, 1), pmos=(0.8, 0.13, 1))
CONDITION_WIDTH = x - GAP
for stack, indices in ((nand_n, (0,)), (nand_p, (0, 2)), (lo_n, (1,)), (lo_p, (1,)), (drive_n, (0,)), (drive_p, (0,))):
    to_rail(co, stack, *indices)


def poly_column(n_gate, p_gate):
    """Poly across the channel from an NMOS gate to the PMOS gate above it."""
    left, right = max(n_gate.left, p_gate.left), min(n_gate.right, p_gate.right)
    co.rect(GATPOLY, left, n_gate.top, right, p_gate.bottom)
    return left, right


# The input joins the nand's outer gate to the inverter's gate in poly along the
# NMOS edge of the channel, with one contact for the port, so that no input
# metal runs beside plo and nlo.
nand_left, nand_right = poly_column(nand_n.gates[1], nand_p.gates[1])
lo_right = poly_column(lo_n.gates[0], lo_p.gates[0])[1]
co.rect(GATPOLY, nand_left, top_row.n_top + 0.07, lo_right, top_row.n_top + 0.27)
X_OUT = (nand_left + nand_right) / 2
pad(co, X_OUT, top_row.level(top_row.plan["out"]))
wire(co, "cb", Strip(nand_n, 2), Strip(nand_p, 1), Gate(drive_n, 0), Gate(drive_p, 0))
wire(co, "c", Strip(drive_n, 1), Strip(drive_p, 1))

# A vdd column over the nand's outer PMOS strip screens the inverter's output
# from the nand's own output, which drops from the PMOS to level 1 beside it.
# It stops short of the NMOS output's via on level 1 below it.
x = cx(nand_p.strips[2])
y = top_row.p_bottom + 0.15
co.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.3)
via1(co, x, y)
co.rect(METAL2, x - 0.145, y - 0.15, x + 0.145, y + 0.35)
via2(co, x, y)
vline(co, METAL3, x, top_row.level(top_row.plan["cb"]) + 0.355, y)

# The conditions sit on the captures' centre line, each driver's output over its
# capture's steering input.
OFFSET = X_CAP - CAPTURE["in"] - cx(drive_p.strips[1])
assert OFFSET > GAP / 2
CONDN = pya.DTrans(pya.DVector(OFFSET, 0))
CONDP = pya.DTrans(pya.DTrans.M90, pya.DVector(-OFFSET, 0))
CONDITION_EDGE = OFFSET + CONDITION_WIDTH

# upper row: the arm latch, window stage, DL's buffer and clear west of the
# conditions, the bit and rdy gates and the clear inverter east of them
Y_MIRROR = VDD_BOTTOM + top_row.vdd_bottom + RAIL
upper = Canvas(top, top_row, pya.DTrans(pya.DTrans.M0, pya.DVector(0, Y_MIRROR)))
for trans in (CONDP, CONDN):
    top.insert(pya.DCellInstArray(condition.cell_index(), upper.trans * trans))
DLB = ((0.4, 0.13, 1), (0.8, 0.13, 1))
CLEAR = ((0.4, 0.13, 2), (0.3, 0.13, 2))
CLEAR_INVERTER = ((0.3, 0.13, 1), (0.6, 0.13, 1))
OUTPUT = ((0.3, 0.13, 2), (1.0, 0.13, 2))
ARM = ((1.2, 0.13, 2), (0.8, 0.13, 2))
ARMB_WIDTH = stack_width("pmos", 0.8, 0.13) + GAP + stack_width("pmos", 0.3, 0.13)
STAGE_WEST = column_width(*STAGE) / 2
STAGE_EAST = STAGE_PITCH - STAGE_WEST - GAP

# armb's PMOS differ in width, so they are two islands, each gate joined to its
# NMOS twin by a jog at the contact
x = -CONDITION_EDGE - GAP - ARMB_WIDTH
armb_n = Stack(upper, "nmos", 0.4, 0.13, 2, x + ARMB_WIDTH / 2)
armb_p1 = Stack(upper, "pmos", 0.8, 0.13, 1, x + stack_width("pmos", 0.8, 0.13) / 2)
armb_p2 = Stack(upper, "pmos", 0.3, 0.13, 1, x + ARMB_WIDTH - stack_width("pmos", 0.3, 0.13) / 2)
x -= GAP + column_width(*ARM)
arm_n, arm_p, _ = column(upper, x, *ARM)

# dl and w1 drop to the captures' tails west of the p side's capture, so the
# stage stands off the arm latch until its output clears that capture. DL's
# buffer sits beside the stage's input with its output turned to the clear.
X_CAPTURES_WEST = -X_CAP - CAPTURE["edge"]
STAGE_X = min(x - GAP - STAGE_EAST, X_CAPTURES_WEST - 0.5 - STAGE_OUT)
top.insert(pya.DCellInstArray(stage.cell_index(), upper.trans * pya.DTrans(pya.DVector(STAGE_X, 0))))
x = STAGE_X - STAGE_WEST - GAP - column_width(*DLB)
dlb_n, dlb_p, _ = column(upper, x, *DLB)
x -= GAP + column_width(*CLEAR)
clr_n, clr_p, _ = column(upper, x, *CLEAR)

# cpb comes down between the arm latch's two gates and cnb at the mirror
# position, between the bit and rdy gates. The bit gate stands off the
# conditions by one more gap, so that its output strip keeps clear of cn.
X_CPB = (arm_p.activ.right + armb_p1.activ.left) / 2
X_CNB = -X_CPB
bit_n, bit_p, x = column(upper, CONDITION_EDGE + 2 * GAP, *OUTPUT)
rdy_n, rdy_p, x = column(upper, max(x, X_CNB + 0.45), *OUTPUT)
clri_n, clri_p, x = column(upper, x, *CLEAR_INVERTER)
UPPER_WEST = clr_n.activ.left
UPPER_EAST = x - GAP

# upper row supplies
for stack, indices in ((dlb_n, (1,)), (dlb_p, (1,)), (clr_n, (2,)), (clr_p, (0, 2)),
                       (clri_n, (0,)), (clri_p, (0,)), (rdy_n, (1,)), (rdy_p, (0,)), (bit_n, (1,)), (bit_p, (0,)),
                       (arm_n, (2,)), (arm_p, (0, 2)), (armb_n, (2,)), (armb_p1, (0,)), (armb_p2, (1,))):
    to_rail(upper, stack, *indices)
for stack in (clr_n, armb_n):
    fill(upper, stack, 1)


def pin_of(pin, trans):
    return export(pin, trans).box.center().x


# Nets that cross to the lower row leave on Metal3 from a strip of their own or
# one that carries no via: cp, rdy_b and bit_b on the middle strip of their
# gate's PMOS, arm on its latch's outer vdd strip.
X_CP = pin_of(Strip(drive_p, 1), CONDP)
X_CN = -X_CP
X_ARM = cx(arm_p.strips[0])
X_RDY_B = cx(rdy_p.strips[1])
X_BIT_B = cx(bit_p.strips[1])

# upper row: conditions
wire(upper, "plo", export(Strip(lo_n, 0), CONDP), export(Strip(lo_p, 0), CONDP),
     export(Gate(nand_n, 0), CONDN), export(Gate(nand_p, 0), CONDN))
wire(upper, "nlo", export(Strip(lo_n, 0), CONDN), export(Strip(lo_p, 0), CONDN),
     export(Gate(nand_n, 0), CONDP), export(Gate(nand_p, 0), CONDP))
wire(upper, "cb", Line(X_CPB), Reach(pin_of(Gate(drive_p, 0), CONDP)))
wire(upper, "cb", Line(X_CNB), Reach(pin_of(Gate(drive_p, 0), CONDN)))

# window stage, DL's buffer and the arm latch's w1 gate
X_STAGE_IN = STAGE_X + STAGE_IN
X_DL = wire(upper, "dl", Gate(dlb_n, 0), Gate(dlb_p, 0), Reach(X_STAGE_IN))[0]
wire(upper, "w1", Reach(STAGE_X + STAGE_LOAD), Gate(arm_n, 0), Gate(arm_p, 0))
wire(upper, "dlb", Strip(dlb_n, 0), Strip(dlb_p, 0), Gate(clr_n, 1), Gate(clr_p, 1))

# clear, its inverter and the arm latch
X_CLKC = wire(upper, "clkc", Gate(clr_n, 0), Gate(clr_p, 0))[0]
wire(upper, "clrb", Strip(clr_n, 0), Strip(clr_p, 1), Gate(armb_n, 0, jog=-0.15), Gate(armb_p1, 0, jog=0.15))

# clrb reaches its inverter east of the conditions on a Metal3 track over the
# vss rail, from the clear's NMOS output down and up over the inverter's vss
# strip, so that nothing runs along the conditions but their own nets.
X_CLRB = (cx(clr_n.strips[0]), cx(clri_n.strips[0]))
path(upper, METAL3, [(X_CLRB[0], top_row.n_top - 0.15), (X_CLRB[0], VSS_TOP / 2), (X_CLRB[1], VSS_TOP / 2),
                     (X_CLRB[1], top_row.level(top_row.plan["clrb"]))])
wire(upper, "clrb", Line(X_CLRB[1]), Gate(clri_n, 0), Gate(clri_p, 0), Reach(X_CLRB[1] - 0.25))
wire(upper, "clr", Strip(clri_n, 1), Strip(clri_p, 1), Gate(rdy_n, 1), Gate(rdy_p, 1), Gate(bit_n, 1), Gate(bit_p, 1))
wire(upper, "arm", Strip(arm_n, 0), Strip(arm_p, 1), Gate(armb_n, 1, jog=0.15), Gate(armb_p2, 0, jog=-0.15), Line(X_ARM))
wire(upper, "armb", Strip(armb_n, 0), Strip(armb_p1, 1), Strip(armb_p2, 0), Gate(arm_n, 1), Gate(arm_p, 1))

# outputs
wire(upper, "rdy_b", Line(X_RDY_B), Gate(rdy_n, 0), Gate(rdy_p, 0), Reach(cx(rdy_p.gates[0]) - 0.25))
X_RDY = wire(upper, "rdy", Strip(rdy_n, 0), Strip(rdy_n, 2), Strip(rdy_p, 2))[0]
wire(upper, "bit_b", Line(X_BIT_B), Gate(bit_n, 0), Gate(bit_p, 0), Reach(cx(bit_p.gates[0]) - 0.25))
X_BIT = wire(upper, "bit", Strip(bit_n, 0), Strip(bit_n, 2), Strip(bit_p, 2))[0]


# Crossings between the rows run on Metal3, jogging along Metal2 lanes over
# the vdd rail, so that a jog never meets another net's Metal3. cp and cn drop
# straight onto their captures' stubs, and cpb and cnb jog a short way along the
# middle lane. rdy_b takes the top lane, bit_b the middle one.
LANES = [VDD_BOTTOM + 0.22 + STEP * index for index in range(3)]
X_CAPTURE_IN = (-X_CAP + CAPTURE["in"], -X_CAP - CAPTURE["in"], X_CAP - CAPTURE["in"], X_CAP + CAPTURE["in"])
assert abs(X_CP - X_CAPTURE_IN[0]) < 1e-6 and abs(X_CN - X_CAPTURE_IN[2]) < 1e-6


def cross(x, y_lower, y_upper):
    """Metal3 from a level of the lower row to one of the upper row (each in its own frame)."""
    vline(lower, METAL3, x, y_lower, Y_MIRROR - y_upper)


def jog(lane, x_lower, x_upper, y_lower, y_upper):
    """A crossing from x_lower below, along a lane, to x_upper above."""
    y = LANES[lane]
    vline(lower, METAL3, x_lower, y_lower, y)
    via2(lower, x_lower, y)
    hline(lower, METAL2, y, x_lower, x_upper, 0.1)
    via2(lower, x_upper, y)
    cross(x_upper, y, y_upper)


CB_LEVEL = top_row.level(top_row.plan["cb"])
C_END = top_row.p_bottom + 0.15
LEVEL_5 = top_row.level(5)
cross(X_CP, VDD_BOTTOM, C_END)
jog(1, X_CAPTURE_IN[1], X_CPB, VDD_BOTTOM, CB_LEVEL)
cross(X_CN, VDD_BOTTOM, C_END)
jog(1, X_CAPTURE_IN[3], X_CNB, VDD_BOTTOM, CB_LEVEL)
jog(2, X_RDY_B_LOW, X_RDY_B, N_TOP - 0.15, LEVEL_5)
jog(1, MIDDLE["bit_b"], X_BIT_B, P_BOTTOM, LEVEL_5)

# arm runs along the captures' precharge contacts on Metal4 and comes down onto
# the p side's outer one
X_ARM_LOW = -X_CAP - CAPTURE["arm"]
cross(X_ARM, Y_PARM, top_row.level(top_row.plan["arm"]))
lower.rect(METAL3, X_ARM_LOW - 0.145, Y_PARM - 0.25, X_ARM + 0.1, Y_PARM + 0.25)
hline(lower, METAL4, Y_PARM, X_ARM_LOW, X_CAP + CAPTURE["arm"])

# dl and w1 come down west of the p side's capture and run along the captures'
# window tails, each on a layer of its own: dl on Metal4 from the stage's input
# contact to a line over the tails, w1 on Metal3 from the PMOS end of the
# stage's output to a line under them.
X_DL_LOW = X_STAGE_IN
X_W1_LOW = STAGE_X + STAGE_OUT
assert X_W1_LOW < X_CAPTURES_WEST - 0.45
level = top_row.level(top_row.plan["dl"])
square(upper, VIA2, X_DL_LOW, level, 0.095, 0.095)
via3(upper, X_DL_LOW, level, metal3=(0.1, 0.36), metal4=(0.1, 0.145))
vline(lower, METAL4, X_DL_LOW, Y_DL, Y_MIRROR - level)
hline(lower, METAL4, Y_DL, X_DL_LOW - 0.1, X_CAP + CAPTURE["dl"])
vline(lower, METAL3, X_W1_LOW, Y_OPEN, Y_MIRROR - (top_row.p_bottom + 0.15))
hline(lower, METAL3, Y_OPEN, X_W1_LOW - 0.1, X_CAP)

# rails, body ties, NWell over both PMOS rows and pSD over each
# The joints of the vss rails stand clear of the clear's output strip.
X_JOINTS = (min(X_CAPTURES_WEST, UPPER_WEST) - 0.4, max(X_CAP + CAPTURE["edge"], UPPER_EAST) + 0.36)
LEFT, RIGHT = X_JOINTS[0] - 0.25, X_JOINTS[1] + 0.25
Y_TOP = Y_MIRROR
for y in (0.0, Y_TOP - VSS_TOP):
    ptap = variant("ptap1", w=f"{RIGHT - LEFT:.3f}u", l=f"{VSS_TOP}u")
    top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(LEFT, y))))
    top.shapes(METAL1).insert(pya.DBox(LEFT, y, RIGHT, y + VSS_TOP))
ntap = variant("ntap1", w=f"{RIGHT - LEFT:.3f}u", l=f"{RAIL}u")
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(LEFT, VDD_BOTTOM))))
top.shapes(METAL1).insert(pya.DBox(LEFT, VDD_BOTTOM, RIGHT, VDD_BOTTOM + RAIL))
well_bottom = P_BOTTOM - 0.31
well_top = Y_MIRROR - (top_row.p_bottom - 0.31)
top.shapes(NWELL).insert(pya.DBox(LEFT - 0.21, well_bottom, RIGHT + 0.21, well_top))
edge = X_CAP + CAPTURE["edge"]
lower.rect(PSD, -edge - 0.18, P_BOTTOM - 0.3, edge + 0.18, VDD_BOTTOM - 0.1)
upper.rect(PSD, UPPER_WEST - 0.18, top_row.p_bottom - 0.3, UPPER_EAST + 0.18, top_row.vdd_bottom - 0.1)

# vss rails joined at both ends
for x in X_JOINTS:
    top.shapes(METAL2).insert(pya.DBox(x - 0.15, 0.05, x + 0.15, Y_TOP - 0.05))
    for y in (VSS_TOP / 2, Y_TOP - VSS_TOP / 2):
        top.shapes(VIA1).insert(pya.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))


# ports, with a short Metal2 run where one ends on a single contact or via, and
# outp and outn on the Metal1 of their one contact
def port(text, canvas, net, x, length=0.0):
    y = canvas.row.level(canvas.row.plan[net])
    if length:
        canvas.rect(METAL2, x, y - 0.1, x + length, y + 0.1)
    point = canvas.trans * pya.DPoint(x + length / 2, y)
    top.shapes(layout.layer(10, 25)).insert(pya.DText(text, pya.DTrans(point.to_v())))


for text, trans in (("outp", CONDP), ("outn", CONDN)):
    point = upper.trans * trans * pya.DPoint(X_OUT, top_row.level(top_row.plan["out"]))
    top.shapes(layout.layer(8, 25)).insert(pya.DText(text, pya.DTrans(point.to_v())))
port("dl", upper, "dl", (X_DL + X_STAGE_IN) / 2)
port("clkc", upper, "clkc", X_CLKC, 0.7)
port("rdy", upper, "rdy", X_RDY, 0.7)
port("bit", upper, "bit", X_BIT, 0.7)
for text, y in (("vss", VSS_TOP / 2), ("vdd", VDD_BOTTOM + RAIL / 2)):
    top.shapes(layout.layer(8, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(RIGHT - 1.0, y))))

layout.write(out)
box = top.dbbox()
print(f"detector: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.2f} um2")
