# Deadline layout from the SG13_dev PCells: klayout -zz -r layout/deadline.py -rd out=build/gds/deadline.gds
import pya

try:
    out
except NameError:
    out = "build/gds/deadline.gds"

# DL driver width in um (NMOS and PMOS alike), the trim of the placement
DL_WIDTH = 0.35

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("deadline")
ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1, NWELL = (layout.layer(number, 0) for number in (1, 5, 6, 8, 10, 14, 19, 31))

# One row with NMOS hanging from the channel and PMOS standing on it, so that
# every gate and output crosses the same short channel. Multi-finger gates are
# joined by a poly bar on the channel side: the NMOS bars carry their contacts
# on level 1 and the PMOS bars on the st line just under the PMOS.
VSS_TOP = 0.4
NMOS_TOP = 2.0
LEVEL = {1: 2.33, 2: 2.75, 3: 3.17}
PMOS_BOTTOM = 4.05
ST_LINE = PMOS_BOTTOM - 0.33
VDD_BOTTOM, VDD_TOP = 5.5, 6.1
TOP_EDGE = VDD_TOP + 0.24
GAP = 0.3


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, x, y, metal2="h"):
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if metal2 == "h":
        rect(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        rect(cell, METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    else:
        rect(cell, METAL1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        rect(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def track(cell, y, x1, x2):
    rect(cell, METAL2, min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def drop(cell, x, y1, y2):
    rect(cell, METAL2, x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2))


def contact(cell, x, y, pad=True):
    """Gate contact: poly pad, Cont and, unless a Metal1 line passes, a Metal1 pad of minimum area."""
    rect(cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if pad:
        rect(cell, METAL1, x - 0.105, y - 0.22, x + 0.105, y + 0.22)


def line(cell, y, x1, x2):
    rect(cell, METAL1, x1, y - 0.1, x2, y + 0.1)


variants = {}


def variant(kind, w, l, ng=1):
    if (kind, w, l, ng) not in variants:
        variants[kind, w, l, ng] = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    return variants[kind, w, l, ng]


def merged(cell, layer):
    return pya.Region(cell.begin_shapes_rec(layer)).merged()


def boxes(cell, layer, shift):
    found = [polygon.bbox().to_dtype(layout.dbu).moved(shift) for polygon in merged(cell, layer).each()]
    return sorted(found, key=lambda box: box.left)


class Mos:
    """One PCell device, placed by its gate centre (x) or its Activ's left edge, with strips and fingers read from its own shapes."""

    def __init__(self, cell, kind, w, l, ng=1, x=None, left=None):
        pcell = variant(kind, w, l, ng)
        gate = merged(pcell, GATPOLY).bbox().to_dtype(layout.dbu)
        activ = merged(pcell, ACTIV).bbox().to_dtype(layout.dbu)
        dx = x - gate.center().x if x is not None else left - activ.left
        dy = NMOS_TOP - activ.top if kind == "nmos" else PMOS_BOTTOM - activ.bottom
        shift = pya.DVector(dx, dy)
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(shift)))
        self.cell, self.kind = cell, kind
        self.gate, self.activ = gate.moved(shift), activ.moved(shift)
        self.strips = boxes(pcell, METAL1, shift)
        self.fingers = boxes(pcell, GATPOLY, shift)
        self.x = self.gate.center().x
        placed.append((kind, self.activ))

    def rail(self, *indices):
        """Takes source/drain strips to the row's own rail."""
        for index in indices:
            strip = self.strips[index]
            if self.kind == "nmos":
                rect(self.cell, METAL1, strip.left, VSS_TOP, strip.right, strip.top)
            else:
                rect(self.cell, METAL1, strip.left, strip.bottom, strip.right, VDD_BOTTOM)

    def bar(self, *x_contacts):
        """Poly bar joining the fingers on the channel side, long enough for its contacts."""
        if self.kind == "nmos":
            y1, y2 = self.activ.top + 0.18, self.activ.top + 0.48
        else:
            y1, y2 = self.activ.bottom - 0.48, self.activ.bottom - 0.18
        left = min(self.fingers[0].left, *(x - 0.15 for x in x_contacts))
        right = max(self.fingers[-1].right, *(x + 0.15 for x in x_contacts))
        rect(self.cell, GATPOLY, left, y1, right, y2)
        y = (y1 + y2) / 2
        for x in x_contacts:
            rect(self.cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def poly_to(self, y):
        """Gate poly from the device's own gate end to y."""
        gate = self.gate
        end = gate.top if y > gate.center().y else gate.bottom
        rect(self.cell, GATPOLY, gate.left, end, gate.right, y)


placed = []


def width(kind, w, l, ng=1):
    return merged(variant(kind, w, l, ng), ACTIV).bbox().to_dtype(layout.dbu).width()


def gate_offset(kind, w, l):
    """Gate centre from the Activ's left edge."""
    pcell = variant(kind, w, l)
    return (merged(pcell, GATPOLY).bbox().center().x - merged(pcell, ACTIV).bbox().left) * layout.dbu


def step(left, right):
    """Gate-to-gate distance of two single-finger columns; a column is (nmos, pmos), each (w, l) or None."""
    distances = []
    for kind, a, b in zip(("nmos", "pmos"), left, right):
        if a and b:
            distances.append(GAP + width(kind, *a) - gate_offset(kind, *a) + gate_offset(kind, *b))
    return max(distances)


def shared_gate(cell, nmos, pmos):
    half = min(nmos.gate.width(), pmos.gate.width()) / 2
    rect(cell, GATPOLY, nmos.x - half, nmos.gate.top, nmos.x + half, pmos.gate.bottom)


def join(cell, lower, upper):
    """Output strip from an NMOS strip to the PMOS strip above it."""
    box = pya.DBox(min(lower.left, upper.left), lower.bottom, max(lower.right, upper.right), upper.top)
    rect(cell, METAL1, box.left, box.bottom, box.right, box.top)
    return box


def inverter(cell, wn, wp, l, x, output_east):
    """NMOS under PMOS with one gate; sources to the rails, drains joined on the east or west side."""
    n, p = Mos(cell, "nmos", wn, l, x=x), Mos(cell, "pmos", wp, l, x=x)
    source, drain = (0, 1) if output_east else (1, 0)
    n.rail(source)
    p.rail(source)
    shared_gate(cell, n, p)
    return join(cell, n.strips[drain], p.strips[drain])


def beside(strip, direction):
    """Centre of a gate contact beside an output strip (+1 east, -1 west), clear of it."""
    return strip.right + 0.33 if direction > 0 else strip.left - 0.33


def line_to_gate(cell, y, x_from, strip, direction):
    """Metal1 line on y from x_from to a gate contact beside the output strip, stopping 0.2 short of the strip."""
    x = beside(strip, direction)
    contact(cell, x, y, pad=False)
    end = strip.right + 0.2 if direction > 0 else strip.left - 0.2
    line(cell, y, min(x_from, end), max(x_from, end))
    return x


# chain stage: load inverter gates, hold PMOS and the stage inverter, west to east,
# drawn as its own cell. The output line runs west on level 1 to the DL driver's
# input contact, one stage pitch away.
STAGE_INVERTER = ((0.5, 0.13), (0.5, 0.13))
STAGE_LOAD = ((0.25, 0.13), (0.5, 0.13))
STAGE_HOLD = (None, (0.5, 0.13))
X_HOLD = -step(STAGE_HOLD, STAGE_INVERTER)
X_LOAD = X_HOLD - step(STAGE_LOAD, STAGE_HOLD)
STAGE_PITCH = -X_LOAD + step(STAGE_INVERTER, STAGE_LOAD)

stage = layout.create_cell("deadline_stage")
stage_out = inverter(stage, 0.5, 0.5, 0.13, 0.0, output_east=False)
stage_in = beside(stage_out, +1)
contact(stage, stage_in, LEVEL[1], pad=False)

load_n = Mos(stage, "nmos", 0.25, 0.13, x=X_LOAD)
load_p = Mos(stage, "pmos", 0.5, 0.13, x=X_LOAD)
load_n.rail(0, 1)
load_p.rail(0, 1)
shared_gate(stage, load_n, load_p)
contact(stage, X_LOAD, LEVEL[1], pad=False)

# hold PMOS: gate tied up to the vdd rail, drain bridged to the output inside the PMOS row
hold = Mos(stage, "pmos", 0.5, 0.13, x=X_HOLD)
hold.rail(0)
y_tie = VDD_BOTTOM - 0.3
hold.poly_to(y_tie + 0.15)
rect(stage, GATPOLY, X_HOLD - 0.15, y_tie - 0.15, X_HOLD + 0.15, y_tie + 0.15)
rect(stage, CONT, X_HOLD - 0.08, y_tie - 0.08, X_HOLD + 0.08, y_tie + 0.08)
rect(stage, METAL1, hold.strips[0].left, y_tie - 0.15, X_HOLD + 0.105, VDD_BOTTOM)
hold_drain = hold.strips[1]
rect(stage, METAL1, hold_drain.left, PMOS_BOTTOM + 0.15, stage_out.right, PMOS_BOTTOM + 0.35)

# output line: ends on the DL driver's input contact
next_in = stage_in - STAGE_PITCH
line(stage, LEVEL[1], next_in - 0.13, stage_out.left)

# the stage, one stage pitch east of the DL driver
X_FIRST = STAGE_PITCH
top.insert(pya.DCellInstArray(stage.cell_index(), pya.DTrans(pya.DVector(X_FIRST, 0))))
placed = [(kind, box.moved(pya.DVector(X_FIRST, 0))) for kind, box in placed]

X_DL = 0.0
dl_out = inverter(top, DL_WIDTH, DL_WIDTH, 0.13, X_DL, output_east=False)
contact(top, beside(dl_out, +1), LEVEL[1], pad=False)

# clock buffers east of the stage, outputs on their east side, each
# reaching the next gate on level 2 in Metal1
CLOCK = ((0.3, 0.13), (0.6, 0.13))
CLOCK_WEAK = ((0.15, 0.13), (0.3, 0.13))
X_CLKB = X_FIRST + step(STAGE_INVERTER, CLOCK)
X_CLKR = X_CLKB + step(CLOCK, CLOCK)
X_CLK3 = X_CLKR + step(CLOCK, CLOCK_WEAK)
X_CLKP = X_CLK3 + step(CLOCK_WEAK, CLOCK)
X_CLKE = X_CLKP + step(CLOCK, CLOCK)

clock_out = {}
previous = None
for name, (nmos, pmos), x in (
    ("clkb", CLOCK, X_CLKB),
    ("clkr", CLOCK, X_CLKR),
    ("clk3", CLOCK_WEAK, X_CLK3),
    ("clkp", CLOCK, X_CLKP),
    ("clke", CLOCK, X_CLKE),
):
    output = inverter(top, nmos[0], pmos[0], nmos[1], x, output_east=True)
    if previous:
        line_to_gate(top, LEVEL[2], previous.left, output, -1)
    clock_out[name] = previous = output
x_clkc = beside(clock_out["clkb"], -1)
contact(top, x_clkc, LEVEL[3])
via(top, x_clkc, LEVEL[3], "v")

# clke goes on east in Metal2 on level 2 to the en reset, clkp on level 3 to the st
# precharge. Their via pads are wider than the output strips, so each is drawn flush
# with the strip edge on the side of its Metal1 line (the line into the clke gate,
# the line out of clkp), which keeps the pad 0.18 um clear of that line.
x_clke = clock_out["clke"].left + 0.105
x_clkp = clock_out["clkp"].right - 0.105
via(top, x_clke, LEVEL[2])
via(top, x_clkp, LEVEL[3])

# en: reset NMOS under the PMOS copy of the latch input, their drains on one vertical
left_en = max(box.right for kind, box in placed) + GAP
en_r = Mos(top, "nmos", 0.3, 0.13, left=left_en)
en_p = Mos(top, "pmos", 2.0, 0.13, ng=2, left=left_en)
en_r.rail(0)
en_p.rail(0, 2)
en_line = join(top, en_r.strips[1], en_p.strips[1])
x_en = (en_line.left + en_line.right) / 2
x_en_r_gate = en_r.strips[1].left - 0.33
en_r.poly_to(LEVEL[2])
contact(top, x_en_r_gate, LEVEL[2])
via(top, x_en_r_gate, LEVEL[2])
track(top, LEVEL[2], x_clke, x_en_r_gate)
x_en_p_gate = (en_p.strips[2].left + en_p.strips[2].right) / 2
en_p.bar(x_en_p_gate)

# gate load of en and the st precharge, side by side
en_load = Mos(top, "nmos", 1.0, 0.5, left=en_r.activ.right + GAP)
en_load.rail(0, 1)
x_en_load_gate = en_load.fingers[0].center().x
en_load.bar(x_en_load_gate)
line(top, LEVEL[1], en_line.left, x_en_load_gate + 0.13)
via(top, x_en, LEVEL[1])
x_in_first = X_FIRST + stage_in
rect(top, METAL1, x_in_first - 0.105, LEVEL[1] - 0.105, x_in_first + 0.335, LEVEL[1] + 0.105)
via(top, x_in_first, LEVEL[1])
track(top, LEVEL[1], x_in_first, x_en)

pre_st = Mos(top, "pmos", 1.0, 0.13, left=en_p.activ.right + GAP)
pre_st.rail(0)
pre_st.poly_to(LEVEL[3] - 0.15)
contact(top, pre_st.x, LEVEL[3])
via(top, pre_st.x, LEVEL[3])
track(top, LEVEL[3], x_clkp, pre_st.x)

# start gate: two identical NMOS in one orientation, sources outside, st in the middle
ms_p = Mos(top, "nmos", 2.5, 0.5, ng=2, left=en_load.activ.right + GAP)
ms_n = Mos(top, "nmos", 2.5, 0.5, ng=2, left=ms_p.activ.right + GAP)
gates = {}
for device, name in ((ms_p, "prep"), (ms_n, "pren")):
    device.rail(0, 2)
    gates[name] = device.fingers[0].center().x
    device.bar(gates[name])
    # both gates rise to level 2, so that prep and pren carry the same Metal1
    rect(top, METAL1, gates[name] - 0.105, LEVEL[1] - 0.22, gates[name] + 0.105, LEVEL[2] + 0.145)

# gate load of st over the start gate
stl_left = max(pre_st.activ.right + GAP, (ms_p.activ.left + ms_n.activ.right - width("pmos", 4.0, 0.13, 4)) / 2)
stl = Mos(top, "pmos", 4.0, 0.13, ng=4, left=stl_left)
stl.rail(0, 1, 2, 3, 4)
stl.bar(stl.fingers[0].left - 0.2, stl.fingers[-1].right + 0.2)

# st line: start gate drains, precharge drain, stl and en_p gates
for strip in (ms_p.strips[1], ms_n.strips[1]):
    rect(top, METAL1, strip.left, strip.bottom, strip.right, ST_LINE)
rect(top, METAL1, pre_st.strips[1].left, ST_LINE, pre_st.strips[1].right, pre_st.strips[1].top)
line(top, ST_LINE, x_en_p_gate - 0.13, max(ms_n.strips[1].right, stl.fingers[-1].right + 0.33))

left = min(box.left for kind, box in placed)
right = max(box.right for kind, box in placed)
WEST_EDGE, EAST_EDGE = left - 0.31, right + 0.31

# prep and pren leave at the east edge on levels 1 and 2. The pren track starts
# at the prep gate too, so that both run the same length over both devices.
via(top, gates["prep"], LEVEL[1])
track(top, LEVEL[1], gates["prep"], EAST_EDGE - 0.145)
via(top, gates["pren"], LEVEL[2])
track(top, LEVEL[2], gates["prep"], EAST_EDGE - 0.145)

# body ties, rails, NWell and one pSD over the PMOS row
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{right - left + 0.2:.3f}u", "l": f"{VSS_TOP}u"})
top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(left - 0.1, 0))))
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{right - left + 0.14:.3f}u", "l": f"{VDD_TOP - VDD_BOTTOM:.2f}u"})
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(left - 0.07, VDD_BOTTOM))))
rect(top, METAL1, WEST_EDGE, 0, EAST_EDGE, VSS_TOP)
rect(top, METAL1, WEST_EDGE, VDD_BOTTOM, EAST_EDGE, VDD_TOP)
rect(top, NWELL, WEST_EDGE, PMOS_BOTTOM - 0.31, EAST_EDGE, TOP_EDGE)
pmos_top = max(box.top for kind, box in placed if kind == "pmos")
rect(top, PSD, left - 0.18, PMOS_BOTTOM - 0.3, right + 0.18, pmos_top + 0.3)

# pins: clkc and dl from the top edge
drop(top, x_clkc, LEVEL[3], TOP_EDGE)
x_dl = (dl_out.left + dl_out.right) / 2
via(top, x_dl, LEVEL[3], "v")
drop(top, x_dl, LEVEL[3], TOP_EDGE)


def label(text, layer, x, y):
    top.shapes(layout.layer(layer, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


label("prep", 10, EAST_EDGE - 0.1, LEVEL[1])
label("pren", 10, EAST_EDGE - 0.1, LEVEL[2])
label("clkc", 10, x_clkc, TOP_EDGE - 0.2)
label("dl", 10, x_dl, TOP_EDGE - 0.2)
label("vdd", 8, right - 0.3, (VDD_BOTTOM + VDD_TOP) / 2)
label("vss", 8, right - 0.3, VSS_TOP / 2)

layout.write(out)
box = top.dbbox()
print(f"deadline: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.2f} um2")
