# Detector layout from the SG13_dev PCells: klayout -zz -r layout/detector.py -rd out=build/gds/detector.gds
import pya

try:
    out
except NameError:
    out = "build/gds/detector.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("detector")
ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1, NWELL = (layout.layer(number, 0) for number in (1, 5, 6, 8, 10, 14, 19, 31))

# One row with NMOS on the vss rail, PMOS under the vdd rail and a channel between
# them. Gate contacts and horizontal Metal2 tracks sit on the channel levels, and
# Metal1 runs vertically except for set_b (level 7) and a few gate-to-gate links.
VSS_TOP = 0.4
NMOS_BOTTOM = 0.75
LEVEL = {1: 2.15, 2: 2.57, 3: 2.99, 4: 3.41, 5: 3.83, 6: 4.25, 7: 4.75}
PMOS_BOTTOM = 5.15
OVER_PMOS = {1: 5.35, 2: 5.77}
VDD_BOTTOM, VDD_TOP = 6.35, 6.95
GAP = 0.3
CENTRE_GAP = 0.3


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(x, y, metal2="h"):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    if metal2 == "h":
        rect(METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    else:
        rect(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def track(level, x1, x2):
    y = LEVEL[level] if isinstance(level, int) else level
    rect(METAL2, min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def drop(x, y1, y2):
    rect(METAL2, x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.1)


def contact(x, y, pad=True):
    """Gate contact: poly pad, Cont and, unless a Metal1 line passes, a Metal1 pad of minimum area."""
    rect(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if pad:
        rect(METAL1, x - 0.105, y - 0.22, x + 0.105, y + 0.22)


variants = {}


def variant(kind, w, l):
    if (kind, w, l) not in variants:
        variants[kind, w, l] = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": 1})
    return variants[kind, w, l]


def merged(cell, layer):
    return pya.Region(cell.begin_shapes_rec(layer)).merged()


def half_width(kind, w, l):
    return merged(variant(kind, w, l), ACTIV).bbox().to_dtype(layout.dbu).width() / 2


def step(left, right):
    """Gate-to-gate distance of two columns of separate islands; a column is (nmos, pmos), each (w, l) or None."""
    return GAP + max(half_width(kind, *a) + half_width(kind, *b)
                     for kind, a, b in zip(("nmos", "pmos"), left, right) if a and b)


class Mos:
    """One PCell device placed by its gate centre, with its strips and gate read from its own shapes."""

    def __init__(self, kind, w, l, x, side=1):
        cell = variant(kind, w, l)
        gate = merged(cell, GATPOLY).bbox().to_dtype(layout.dbu)
        activ = merged(cell, ACTIV).bbox().to_dtype(layout.dbu)
        shift = pya.DVector(x - gate.center().x, (NMOS_BOTTOM if kind == "nmos" else PMOS_BOTTOM) - activ.bottom)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(shift)))
        self.gate, self.activ = gate.moved(shift), activ.moved(shift)
        strips = sorted((polygon.bbox().to_dtype(layout.dbu).moved(shift) for polygon in merged(cell, METAL1).each()),
                        key=lambda box: box.left)
        # inner is the strip towards the row's centre line on this device's side
        self.inner, self.outer = strips if side > 0 else strips[::-1]
        self.x = x


def strip_to(strip, y):
    """Extends a source/drain strip vertically to y (a rail, a level or another strip)."""
    rect(METAL1, strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))


def join(lower, upper):
    """Output strip from an NMOS strip to the PMOS strip above it."""
    box = pya.DBox(min(lower.left, upper.left), lower.bottom, max(lower.right, upper.right), upper.top)
    rect(METAL1, box.left, box.bottom, box.right, box.top)
    return box


def centre(strip):
    return strip.center().x


def clear_of(strip, direction):
    """Centre of a contact pad on the given side (+1 right, -1 left) of a strip that rises past it."""
    return strip.right + 0.285 if direction > 0 else strip.left - 0.285


def line_to_gate(start, strip, y):
    """Metal1 line on y from a strip to a gate contact that stops 0.2 short of the output strip beyond the gate."""
    direction = 1 if centre(strip) > centre(start) else -1
    end = strip.left - 0.2 if direction > 0 else strip.right + 0.2
    contact(end - direction * 0.13, y, pad=False)
    rect(METAL1, start.left if direction > 0 else start.right, y - 0.1, end, y + 0.1)


def poly_line(device, y):
    """Gate poly from the device's own gate end to y, at the gate's width."""
    rect(GATPOLY, device.gate.left, device.gate.top if device.activ.bottom < y else device.gate.bottom,
         device.gate.right, y)


def shared_gate(nmos, pmos):
    width = min(nmos.gate.width(), pmos.gate.width())
    rect(GATPOLY, nmos.x - width / 2, nmos.gate.top, nmos.x + width / 2, pmos.gate.bottom)


nmos_devices, pmos_devices = [], []


def nmos(w, l, x, side=1):
    device = Mos("nmos", w, l, x, side)
    nmos_devices.append(device)
    return device


def pmos(w, l, x, side=1):
    device = Mos("pmos", w, l, x, side)
    pmos_devices.append(device)
    return device


def to_vss(*strips):
    for strip in strips:
        strip_to(strip, VSS_TOP)


def to_vdd(*strips):
    for strip in strips:
        strip_to(strip, VDD_BOTTOM)


# column positions of the right half (half_n); the left half (half_p) is its mirror image
LO = ((1.0, 0.3), (0.15, 1.0))
STACK = ((0.6, 0.13), (0.6, 0.13))
FEEDBACK = ((0.6, 0.13), (0.15, 0.3))
CLOCKED = ((0.5, 0.13), (0.2, 0.13))
SET = ((0.4, 0.13), (0.8, 0.13))
strip_centres = sorted(polygon.bbox().center().x for polygon in merged(variant("nmos", 0.6, 0.13), METAL1).each())
PITCH = (strip_centres[1] - strip_centres[0]) * layout.dbu

X_LO = CENTRE_GAP / 2 + half_width("pmos", 0.15, 1.0)
X_EV1 = X_LO + max(step(LO, (STACK[0], None)), step(LO, STACK) - PITCH)
X_EV2, X_EV3 = X_EV1 + PITCH, X_EV1 + 2 * PITCH
X_FB = X_EV3 + step(STACK, FEEDBACK)
X_CLK = X_FB + step(FEEDBACK, CLOCKED)
X_SET = X_CLK + step(CLOCKED, SET)


def half(side):
    """Low-threshold inverter and capture of one decision. side = -1 draws half_p, +1 half_n."""
    def at(x):
        return side * x

    lo_n = nmos(1.0, 0.3, at(X_LO), side)
    lo_p = pmos(0.15, 1.0, at(X_LO), side)
    ev1, ev2, ev3 = (nmos(0.6, 0.13, at(x), side) for x in (X_EV1, X_EV2, X_EV3))
    fb_p1 = pmos(0.6, 0.13, at(X_EV2), side)
    fb_p2 = pmos(0.6, 0.13, at(X_EV3), side)
    fb_n1 = nmos(0.6, 0.13, at(X_FB), side)
    fb_pw = pmos(0.15, 0.3, at(X_FB), side)
    fb_n2 = nmos(0.5, 0.13, at(X_CLK), side)
    pre = pmos(0.2, 0.13, at(X_CLK), side)
    set_n = nmos(0.4, 0.13, at(X_SET), side)
    set_p = pmos(0.8, 0.13, at(X_SET), side)

    to_vss(lo_n.outer, ev3.outer, fb_n2.outer, set_n.inner)
    to_vdd(lo_p.outer, fb_p1.inner, fb_pw.outer, pre.outer, set_p.inner)

    # lo: the Metal1 jog on level 1 leaves the crossing to the narrower PMOS strip
    strip_to(lo_n.inner, LEVEL[1] + 0.08)
    strip_to(lo_p.inner, LEVEL[1] - 0.08)
    rect(METAL1, min(lo_n.inner.left, lo_p.inner.left), LEVEL[1] - 0.08, max(lo_n.inner.right, lo_p.inner.right), LEVEL[1] + 0.08)

    # out on level 1. The lo contact sits at the outer edge of its gate to leave
    # room for the crossing, and ev1's is moved off the set_b strip beside it.
    shared_gate(lo_n, lo_p)
    x_lo = lo_n.gate.right + 0.11 if side > 0 else lo_n.gate.left - 0.11
    contact(x_lo, LEVEL[1])
    via(x_lo, LEVEL[1])
    poly_line(ev1, LEVEL[1])
    x_ev1 = clear_of(ev1.inner, side)
    contact(x_ev1, LEVEL[1])
    via(x_ev1, LEVEL[1])
    track(1, x_lo, x_ev1)

    # clear on level 3
    poly_line(ev2, LEVEL[3])
    contact(at(X_EV2), LEVEL[3])
    via(at(X_EV2), LEVEL[3])

    # dlb on level 4
    shared_gate(ev3, fb_p2)
    contact(at(X_EV3), LEVEL[4])
    via(at(X_EV3), LEVEL[4])

    # set on level 5: fb_p1 alone, fb_n1 with fb_pw, and the inverter's output
    poly_line(fb_p1, LEVEL[5])
    contact(at(X_EV2), LEVEL[5])
    via(at(X_EV2), LEVEL[5])
    shared_gate(fb_n1, fb_pw)
    contact(clear_of(fb_n1.inner, side), LEVEL[5])
    via(clear_of(fb_n1.inner, side), LEVEL[5])
    join(set_n.outer, set_p.outer)
    via(centre(set_n.outer), LEVEL[5])
    track(5, at(X_EV2), centre(set_n.outer))

    # clkr on level 6
    shared_gate(fb_n2, pre)
    contact(at(X_CLK), LEVEL[6])
    via(at(X_CLK), LEVEL[6])

    # set_b on level 7, in Metal1, ending on the set inverter's gate
    for strip in (ev1.inner, fb_n1.inner):
        strip_to(strip, LEVEL[7] + 0.1)
    for strip in (fb_p2.outer, fb_pw.inner, pre.inner):
        strip_to(strip, LEVEL[7] - 0.1)
    shared_gate(set_n, set_p)
    line_to_gate(ev1.inner, set_n.outer, LEVEL[7])

    # fbn
    rect(METAL1, centre(fb_n1.outer), NMOS_BOTTOM + 0.1, centre(fb_n2.inner), NMOS_BOTTOM + 0.4)
    return lo_p, set_n


left_lo, left_set = half(-1)
right_lo, right_set = half(+1)

# plo and nlo cross at the centre line. Both run on level 3 over the out tracks,
# so that outp and outn see the same coupling; only plo takes level 2 to get past.
left_tap, right_tap = centre(left_lo.inner), centre(right_lo.inner)
X_JOG = right_tap + 0.55
via(left_tap, LEVEL[2])
track(2, left_tap, X_JOG)
via(X_JOG, LEVEL[2])
via(X_JOG, LEVEL[3])
rect(METAL1, X_JOG - 0.105, LEVEL[2], X_JOG + 0.105, LEVEL[3])
track(3, X_JOG, X_EV2)
via(right_tap, LEVEL[3])
track(3, -X_EV2, right_tap)

# outp and outn rise from the bottom edge, between their two gate contacts
X_OUT = X_EV1 - 0.5
for x in (-X_OUT, X_OUT):
    drop(x, 0.1, LEVEL[1])

# clock buffers at the left end: clkb, clkr, dlb
buffers, x, previous = {}, -X_SET, SET
for name, wn, wp in (("dlb", 0.4, 0.8), ("clkr", 0.2, 0.4), ("clkb", 0.15, 0.3)):
    column = ((wn, 0.13), (wp, 0.13))
    x, previous = x - step(previous, column), column
    n, p = nmos(wn, 0.13, x, -1), pmos(wp, 0.13, x, -1)
    to_vss(n.outer)
    to_vdd(p.outer)
    buffers[name] = join(n.inner, p.inner)
    shared_gate(n, p)

TOP_EDGE = VDD_TOP + 0.24
pins = {}
for pin, name in (("dl", "dlb"), ("clkc", "clkb")):
    pins[pin] = x = clear_of(buffers[name], -1)
    contact(x, LEVEL[7])
    via(x, LEVEL[7], "v")
    drop(x, LEVEL[7], TOP_EDGE - 0.1)

# clkb to the clkr inverter in Metal1 on level 5
line_to_gate(buffers["clkb"], buffers["clkr"], LEVEL[5])

# dlb and clkr run on past their last contacts to the outer end of half_n, so
# that the set tracks of the two captures, between them on level 5, see the
# same coupling
X_HALF_END = X_SET + 0.4
x_dlb_out = centre(buffers["dlb"])
via(x_dlb_out, LEVEL[4])
track(4, x_dlb_out, X_HALF_END)
x_clkr_out = centre(buffers["clkr"])
via(x_clkr_out, LEVEL[6])
track(6, x_clkr_out, X_HALF_END)

# ready and decision at the right end: dummy, NOR of setn and setp, rdy, bit_b, bit
DUMMY = ((0.15, 0.13), (0.3, 0.13))
NOR = ((0.3, 0.13), (0.6, 0.13))
DRIVER = ((0.25, 0.13), (0.5, 0.13))
X_DUMMY = X_SET + step(SET, DUMMY)
X_NOR_N = X_DUMMY + step(DUMMY, NOR)
X_NOR_P = X_NOR_N + PITCH
X_RDY = X_NOR_P + step(NOR, DRIVER)
X_BIT_B = X_RDY + step(DRIVER, DUMMY)
X_BIT = X_BIT_B + step(DUMMY, DRIVER)

dummy_n, dummy_p = nmos(0.15, 0.13, X_DUMMY), pmos(0.3, 0.13, X_DUMMY)
to_vss(dummy_n.inner, dummy_n.outer)
to_vdd(dummy_p.inner, dummy_p.outer)
shared_gate(dummy_n, dummy_p)
contact(X_DUMMY, LEVEL[4])
via(X_DUMMY, LEVEL[4], "v")

rdy_n2, rdy_n1 = nmos(0.3, 0.13, X_NOR_N), nmos(0.3, 0.13, X_NOR_P)
rdy_p2, rdy_p1 = pmos(0.6, 0.13, X_NOR_N), pmos(0.6, 0.13, X_NOR_P)
to_vss(rdy_n2.inner, rdy_n1.outer)
to_vdd(rdy_p1.outer)
shared_gate(rdy_n2, rdy_p2)
shared_gate(rdy_n1, rdy_p1)
x_setn, x_setp = clear_of(rdy_n2.outer, -1), clear_of(rdy_n1.inner, +1)
contact(x_setn, LEVEL[4])
via(x_setn, LEVEL[4], "v")
contact(x_setp, LEVEL[5])
via(x_setp, LEVEL[5], "v")

# rdy_b in Metal1 on level 7
strip_to(rdy_n2.outer, LEVEL[7] + 0.1)
strip_to(rdy_p2.inner, LEVEL[7] - 0.1)
rdo_n, rdo_p = nmos(0.25, 0.13, X_RDY), pmos(0.5, 0.13, X_RDY)
to_vss(rdo_n.inner)
to_vdd(rdo_p.inner)
rdy_out = join(rdo_n.outer, rdo_p.outer)
shared_gate(rdo_n, rdo_p)
line_to_gate(rdy_p2.inner, rdy_out, LEVEL[7])

bit_b_n, bit_b_p = nmos(0.15, 0.13, X_BIT_B), pmos(0.3, 0.13, X_BIT_B)
to_vss(bit_b_n.inner)
to_vdd(bit_b_p.inner)
bit_b_out = join(bit_b_n.outer, bit_b_p.outer)
shared_gate(bit_b_n, bit_b_p)
x_bit_b = clear_of(bit_b_out, -1)
contact(x_bit_b, LEVEL[5])
via(x_bit_b, LEVEL[5], "v")

bio_n, bio_p = nmos(0.25, 0.13, X_BIT), pmos(0.5, 0.13, X_BIT)
to_vss(bio_n.inner)
to_vdd(bio_p.inner)
bit_out = join(bio_n.outer, bio_p.outer)
shared_gate(bio_n, bio_p)
line_to_gate(bit_b_out, bit_out, LEVEL[3])

# setp and setn leave their inverters over the PMOS and drop to their gates
setp_x, setn_x = centre(left_set.outer), centre(right_set.outer)
via(setp_x, OVER_PMOS[2])
via(setn_x, OVER_PMOS[1])
track(OVER_PMOS[2], setp_x, x_bit_b)
track(OVER_PMOS[1], setn_x, x_setn)
for x in (x_setp, x_bit_b):
    drop(x, LEVEL[5], OVER_PMOS[2])
for x in (X_DUMMY, x_setn):
    drop(x, LEVEL[4], OVER_PMOS[1])

# body ties, rails, NWell and one pSD over the PMOS row
left = min(device.activ.left for device in nmos_devices + pmos_devices)
right = max(device.activ.right for device in nmos_devices + pmos_devices)
EAST_EDGE = right + 0.31
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{right - left + 0.2:.3f}u", "l": f"{VSS_TOP}u"})
top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(left - 0.1, 0))))
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{right - left + 0.14:.3f}u", "l": f"{VDD_TOP - VDD_BOTTOM:.2f}u"})
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(left - 0.07, VDD_BOTTOM))))
rect(METAL1, left - 0.1, 0, right + 0.1, VSS_TOP)
rect(METAL1, left - 0.07, VDD_BOTTOM, right + 0.07, VDD_TOP)
rect(NWELL, left - 0.31, PMOS_BOTTOM - 0.31, right + 0.31, TOP_EDGE)
pmos_top = max(device.activ.top for device in pmos_devices)
rect(PSD, min(device.activ.left for device in pmos_devices) - 0.18, PMOS_BOTTOM - 0.3,
     max(device.activ.right for device in pmos_devices) + 0.18, pmos_top + 0.3)

# rdy and bit leave at the east edge
x_rdy_out, x_bit_out = centre(rdy_out), centre(bit_out)
via(x_rdy_out, LEVEL[1])
rect(METAL2, x_rdy_out - 0.145, LEVEL[1] - 0.1, EAST_EDGE, LEVEL[1] + 0.1)
via(x_bit_out, LEVEL[2])
rect(METAL2, x_bit_out - 0.6, LEVEL[2] - 0.1, EAST_EDGE, LEVEL[2] + 0.1)


def label(text, layer, x, y):
    top.shapes(layout.layer(layer, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


label("outp", 10, -X_OUT, 0.2)
label("outn", 10, X_OUT, 0.2)
label("dl", 10, pins["dl"], TOP_EDGE - 0.2)
label("clkc", 10, pins["clkc"], TOP_EDGE - 0.2)
label("rdy", 10, EAST_EDGE - 0.1, LEVEL[1])
label("bit", 10, EAST_EDGE - 0.1, LEVEL[2])
label("vdd", 8, right - 0.3, (VDD_BOTTOM + VDD_TOP) / 2)
label("vss", 8, right - 0.3, VSS_TOP / 2)

layout.write(out)
box = top.dbbox()
print(f"detector: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.2f} um2")
