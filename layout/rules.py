#!/usr/bin/env python3
"""LU.b substrate-tie distance and wide-metal spacing of SG13G2 layouts."""

import math
import sys

import klayout.db as db

# layer, datatype
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B = 20.0

# rule, layer, line wider than, parallel run above, space (um)
WIDE_SPACE = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_SPACE += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
WIDE_SPACE.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class CheckError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, one expected")
    return layout, tops[0]


def units(length, dbu):
    count = round(length / dbu)
    if abs(count * dbu - length) > 1e-9:
        raise CheckError(f"{length} um is not on the {dbu} um database grid")
    return count


def inside(radius, angle):
    """Grid point nearest the circle in the direction of angle, never outside it."""
    x, y = radius * math.cos(angle), radius * math.sin(angle)
    if abs(x) < abs(y):
        x = round(x)
        y = math.copysign(math.isqrt(radius**2 - x**2), y)
    else:
        y = round(y)
        x = math.copysign(math.isqrt(radius**2 - y**2), x)
    return db.Vector(int(x), int(y))


def outward(direction, radius):
    """Normal of the given length on the left of an edge, which is outside the material."""
    scale = radius / math.hypot(direction.x, direction.y)
    return db.Vector(round(-direction.y * scale), round(direction.x * scale))


def grown(ties, radius):
    """Ties grown by a round pen: strips outside the edges, and arcs at the convex corners."""
    # The arc vertices lie inside the circle and the chords sag by at most a quarter unit,
    # so N+ seen at an angle from a tie corner can be flagged up to about one database
    # unit early. Beside a horizontal or vertical edge the growth is exact. A strip and
    # the arcs at its ends share their corner points, which leaves no sliver between them.
    step = 2 * math.acos(1 - 0.25 / radius)
    pieces = ties.dup()
    for polygon in ties.each():
        for contour in range(polygon.holes() + 1):
            corners = list(polygon.each_point_hull() if contour == 0 else polygon.each_point_hole(contour - 1))
            for before, corner, after in zip(corners[-1:] + corners[:-1], corners, corners[1:] + corners[:1]):
                incoming, outgoing = corner - before, after - corner
                normal_in, normal_out = outward(incoming, radius), outward(outgoing, radius)
                pieces.insert(db.Polygon([corner, after, after + normal_out, corner + normal_out]))
                if incoming.vprod(outgoing) >= 0:
                    continue

                # outward normals turn clockwise round a convex corner
                start = math.atan2(normal_in.y, normal_in.x)
                sweep = (start - math.atan2(normal_out.y, normal_out.x)) % (2 * math.pi)
                count = math.ceil(sweep / step)
                arc = [corner + inside(radius, start - sweep * k / count) for k in range(1, count)]
                pieces.insert(db.Polygon([corner, corner + normal_in, *arc, corner + normal_out]))
    return pieces


class Cell:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.name = top.name
        self.dbu = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def um(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"


def lu_b(cell):
    """Largest distance from N+ outside a well to a substrate tie, and the N+ beyond LU_B."""
    activ = cell.region(ACTIV)
    if activ.is_empty():
        raise CheckError("no Activ in the cell")
    psd = cell.region(PSD)

    # PWell:block leaves no p-well, so N+ and P+ over it are neither checked nor counted
    # as ties, as in the kit's own pwell derivation.
    wells = cell.region(NWELL) + cell.region(PWELL_BLOCK)
    nplus = activ - psd - cell.region(NSD_BLOCK) - wells
    ties = (activ & psd) - wells
    if nplus.is_empty():
        raise CheckError("no N+ Activ outside a well")
    if ties.is_empty():
        return math.inf, nplus

    def beyond(part, distance):
        near = ties.interacting(part.sized(distance))
        return part - grown(near, distance)

    # Smallest growth of the ties that covers every part of the N+. Each step works on
    # the N+ left uncovered by the last growth that fell short, and on the ties within
    # reach of it, which keeps the search fast on large cells.
    limit = units(LU_B, cell.dbu)
    span = (nplus + ties).bbox()
    reach = 2 * math.hypot(span.width(), span.height())
    over = beyond(nplus, limit)
    low, high, part, rest = 0, limit, nplus, over
    while not rest.is_empty():
        if high > reach:
            raise CheckError("the tie growth does not cover the N+ within the cell's extent")
        low, high, part = high, 2 * high, rest
        rest = beyond(part, high)
    while high - low > 1:
        middle = (low + high) // 2
        rest = beyond(part, middle)
        if rest.is_empty():
            high = middle
        else:
            low, part = middle, rest
    return high * cell.dbu, over


def wide_space(cell):
    """Edge pairs closer than the space a wide line needs, with their rules."""
    metals = {name: cell.region(layer) for name, layer in METALS.items()}
    if metals["Metal1"].is_empty():
        raise CheckError("no Metal1 in the cell")

    found = []
    for rule, name, width, run, space in WIDE_SPACE:
        metal = metals[name]
        half = units(width / 2, cell.dbu)
        wide = metal.sized(-half).sized(half)
        limit = units(space, cell.dbu)
        longer = units(run, cell.dbu) + 1

        # The wide parts are checked against the rest of the metal and against each other
        # in two steps. A single check of the metal against its own wide parts loses pairs
        # to shielding by the coincident edges of the overlapping inputs.
        pairs = wide.separation_check(metal - wide, limit, False, db.Metrics.Euclidian, None, longer, None)
        pairs += wide.space_check(limit, False, db.Metrics.Euclidian, None, longer, None)
        found += [(rule, width, space, pair) for pair in pairs.each()]
    return found


def check(path):
    """Prints the figures and violations of one layout, and returns whether it is clean."""
    layout, top = load(path)
    cell = Cell(layout, top)
    clean = True

    # LU.b
    try:
        distance, beyond = lu_b(cell)
        print(f"{cell.name}.lu_b_um = {distance:.3f}")
        if distance == math.inf:
            print(f"{cell.name}: LU.b no substrate tie in the cell")
        for polygon in beyond.each():
            box = polygon.bbox()
            print(f"{cell.name}: LU.b N+ farther than {LU_B:g} um from a substrate tie, "
                  f"{cell.um(box.p1)} to {cell.um(box.p2)}")
            clean = False
    except CheckError as error:
        print(f"{cell.name}.lu_b_um = none")
        print(f"{cell.name}: LU.b cannot run, {error}")
        clean = False

    # wide-metal spacing
    try:
        found = wide_space(cell)
        print(f"{cell.name}.wide_space_violations = {len(found)}")
        for rule, width, space, pair in found:
            print(f"{cell.name}: {rule} space {pair.distance() * cell.dbu:.3f} um beside a line wider "
                  f"than {width:g} um, {space:g} um needed, at {cell.um(pair.bbox().center())}")
            clean = False
    except CheckError as error:
        print(f"{cell.name}.wide_space_violations = none")
        print(f"{cell.name}: wide-metal spacing cannot run, {error}")
        clean = False

    return clean


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    clean = True
    for path in paths:
        try:
            clean &= check(path)
        except CheckError as error:
            print(f"error: {error}")
            clean = False
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
