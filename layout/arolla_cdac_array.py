#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# arolla_cdac_array.py  common-centroid CDAC unit array in gdstk
# ----------------------------------------------------------------------------
"""Writes the arolla_cdac_array cell: 2 x 512 cap_mim_m3_1 units, a ring of dummies and a substrate tap ring."""

import sys
from pathlib import Path

import gdstk

# kit layers
MET1, MET2, MET3, MET4 = (68, 20), (69, 20), (70, 20), (71, 20)
VIA1, VIA2, VIA3 = (68, 44), (69, 44), (70, 44)
CAPM = (89, 44)
TAP, PSDM, LICON, LI1, MCON = (65, 44), (94, 20), (66, 44), (67, 20), (67, 44)
LABEL = {MET1: (68, 5), MET3: (70, 5), MET4: (71, 5)}

# unit and grid, um
UNIT = 1.2           # capm side, the netlist's w and l
PITCH_X = 3.0        # plates of two bits 1.2 apart (capm.2b) plus a via2 zone
PITCH_Y = 2.7
GRID = 34            # 32 x 32 units inside one ring of dummies
ENCLOSURE = 0.14     # met3 around capm
VIA_ZONE = 0.44      # met3 past a run's capm nearest the buses, for its via2

# top-plate strap and bottom-plate tracks, from the capm's lower edge
STRAP = (0.21, 1.03)
TRACK_LEVELS = (0.06, 0.42, 0.78, 1.14)
TRACK_WIDTH = 0.14
BUS_WIDTH = 0.32
BUS_PITCH = 0.6
SPINE_WIDTH = 0.3

# substrate tap ring
RING_GAP = 0.2       # from the array's metal, over m1.2's 0.14
RING_WIDTH = 0.34    # tap, li1 and met1, each 0.085 around one 0.17 licon and mcon
CUT_PITCH = 0.5      # licon and mcon along the ring
PSDM_ENCLOSURE = 0.125

UNITS = {9: 210, 8: 147, 7: 76, 6: 40, 5: 20, 4: 8, 3: 6, 2: 3, 1: 1, 0: 1}

# ----------------------------------------------------------------------------
# Arrangement
# ----------------------------------------------------------------------------
# P holds the upper half and N its mirror image below, so that a P strap runs
# beside an N strap only at the centre line. Within its half every bit is
# symmetric under a turn of 180 degrees about the half's centre. The eight
# rows from the centre line are listed as (bit, units) runs from the
# bottom-plate buses, and the other eight are the same runs turned. Odd bits
# cannot be symmetric alone, so the turned copies of two units next to the
# half's centre change bit (8 to 2, 1 to 0).
FIRST_ROWS = (
    ((9, 32),),
    ((9, 32),),
    ((9, 28), (4, 4)),
    ((8, 32),),
    ((8, 32),),
    ((7, 29), (3, 3)),
    ((9, 13), (7, 9), (5, 10)),
    ((8, 10), (2, 1), (1, 1), (6, 20)),
)
TURNED = {(7, 9): 2, (7, 11): 0}


def arrangement():
    """{(row, column): bit} of one half; row 0 lies at the centre line and column 0 at the buses."""
    bits = {}
    for row, runs in enumerate(FIRST_ROWS):
        for column, bit in enumerate(bit for bit, count in runs for _ in range(count)):
            bits[row, column] = bit
            bits[15 - row, 31 - column] = TURNED.get((row, column), bit)
    found = {bit: list(bits.values()).count(bit) for bit in UNITS}
    if found != UNITS:
        raise ValueError(f"a half holds {found}, not {UNITS}")
    return bits


def runs(bits, row):
    """(bit, first column, last column) of one row, from the buses."""
    found = []
    for column in range(32):
        bit = bits[row, column]
        if found and found[-1][0] == bit:
            found[-1][2] = column
        else:
            found.append([bit, column, column])
    return found


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
# The P half is drawn, and N is its mirror image about the centre line. Grid
# column 0 and 33 and grid row 0 and 33 are the dummies. A p+ tap ring around
# the whole cell ties the substrate under it to vssa, the dummies' net.
class Shapes:
    def __init__(self):
        self.boxes = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def mirrored(self, axis):
        other = Shapes()
        other.boxes = [(layer, x0, 2 * axis - y1, x1, 2 * axis - y0) for layer, x0, y0, x1, y1 in self.boxes]
        return other


def corner(column, row):
    """Lower-left corner of the capm at a grid place."""
    return column * PITCH_X, row * PITCH_Y


def place(row, column):
    """Grid place of a unit of the P half."""
    return corner(32 - column, 17 + row)


def via_array(shapes, x, y):
    for dx in (0.3, 0.7):
        for dy in (0.3, 0.7):
            shapes.box(VIA3, x + dx, y + dy, x + dx + 0.2, y + dy + 0.2)


def dummy(shapes, x, y, outward):
    """Capm tied to its own met3 plate through a met4 pad: a shorted dummy on vssa."""
    shapes.box(CAPM, x, y, x + UNIT, y + UNIT)
    inner = x + 0.16 if outward < 0 else x + UNIT - 0.36
    outer = x - 0.36 if outward < 0 else x + UNIT + 0.16
    for via in (inner, outer):
        shapes.box(VIA3, via, y + 0.16, via + 0.2, y + 0.36)
    shapes.box(MET4, min(inner, outer) - 0.065, y + 0.095, max(inner, outer) + 0.265, y + 0.425)


def ring(shapes, axis):
    """Dummies of the P half, their met3, which meets its mirror image at the centre line, and its tie to the taps."""
    left, _ = corner(0, 0)
    right, top = corner(GRID - 1, GRID - 1)
    places = [(column, GRID - 1) for column in range(GRID)]
    places += [(column, row) for column in (0, GRID - 1) for row in range(GRID // 2, GRID - 1)]
    for column, row in places:
        x, y = corner(column, row)
        dummy(shapes, x, y, -1 if column < GRID // 2 else 1)
    top_y = top + UNIT + ENCLOSURE
    shapes.box(MET3, left - VIA_ZONE, top_y - UNIT - 2 * ENCLOSURE, right + UNIT + VIA_ZONE, top_y)
    shapes.box(MET3, left - VIA_ZONE, axis, left + UNIT + ENCLOSURE, top_y)
    shapes.box(MET3, right - ENCLOSURE, axis, right + UNIT + VIA_ZONE, top_y)

    # vssa down to the tap ring: via2 and via1 between the first two dummies, met1 up to the ring
    x, y = left + 0.5 * (UNIT + PITCH_X), top + 0.5 * UNIT
    shapes.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    shapes.box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    shapes.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    shapes.box(MET1, x - 0.16, y - 0.16, x + 0.16, top_y + RING_GAP + RING_WIDTH)


def spine_x():
    """The top-plate spine runs in the gap between the dummy column and the units."""
    left, _ = corner(0, 0)
    middle = left + 0.5 * (UNIT + ENCLOSURE + PITCH_X - ENCLOSURE)
    return middle - SPINE_WIDTH / 2, middle + SPINE_WIDTH / 2


def bus_x(bit):
    """Centre of a bit's met1 bus; bit 9 is innermost."""
    right, _ = corner(GRID - 1, 0)
    return right + UNIT + 1.0 + (9 - bit) * BUS_PITCH


def half(bits):
    """The P half: units, bottom-plate runs and tracks, top-plate straps and spine, buses."""
    shapes = Shapes()
    spine_left, spine_right = spine_x()
    bus_ends = {}
    for row in range(16):
        _, y = place(row, 0)
        for level, (bit, first, last) in enumerate(runs(bits, row)):
            for column in range(first, last + 1):
                x, _ = place(row, column)
                shapes.box(CAPM, x, y, x + UNIT, y + UNIT)
                via_array(shapes, x, y)
            near, _ = place(row, first)
            far, _ = place(row, last)
            shapes.box(MET3, far - ENCLOSURE, y - ENCLOSURE, near + UNIT + VIA_ZONE, y + UNIT + ENCLOSURE)

            # via2 just past the run's end at the buses, then a met2 track under the runs nearer them
            track_y = y + TRACK_LEVELS[level]
            edge = near + UNIT
            shapes.box(VIA2, edge + 0.14, track_y - 0.1, edge + 0.34, track_y + 0.1)
            shapes.box(MET2, edge + 0.055, track_y - 0.14, edge + 0.425, track_y + 0.14)
            bus = bus_x(bit)
            shapes.box(MET2, edge + 0.055, track_y - TRACK_WIDTH / 2, bus + 0.16, track_y + TRACK_WIDTH / 2)
            shapes.box(MET2, bus - 0.16, track_y - 0.13, bus + 0.16, track_y + 0.13)
            shapes.box(VIA1, bus - 0.075, track_y - 0.075, bus + 0.075, track_y + 0.075)
            bus_ends[bit] = min(bus_ends.get(bit, track_y), track_y - 0.13)

        # top plate: a met4 strap over the row to the spine
        last, _ = corner(32, 0)
        shapes.box(MET4, spine_left, y + STRAP[0], last + UNIT, y + STRAP[1])

    _, low = place(0, 0)
    _, high = place(15, 0)
    shapes.box(MET4, spine_left, low + STRAP[0], spine_right, high + STRAP[1])

    # bottom-plate buses on met1, from their first track up to the array's upper edge
    _, top = corner(0, GRID - 1)
    for bit, end in bus_ends.items():
        centre = bus_x(bit)
        shapes.box(MET1, centre - BUS_WIDTH / 2, end, centre + BUS_WIDTH / 2, top + UNIT + ENCLOSURE)
    return shapes


def cuts(shapes, layer, x0, y0, x1, y1):
    """A row of 0.17 um cuts along a ring side, clear of its ends."""
    along = x1 - x0 > y1 - y0
    start, end = (x0, x1) if along else (y0, y1)
    middle = 0.5 * (y0 + y1) if along else 0.5 * (x0 + x1)
    count = int((end - start - 2 * RING_WIDTH) / CUT_PITCH)
    first = 0.5 * (start + end) - 0.5 * (count - 1) * CUT_PITCH
    for k in range(count):
        c = first + k * CUT_PITCH
        if along:
            shapes.box(layer, c - 0.085, middle - 0.085, c + 0.085, middle + 0.085)
        else:
            shapes.box(layer, middle - 0.085, c - 0.085, middle + 0.085, c + 0.085)


def tap_ring(shapes, x0, y0, x1, y1):
    """P+ tap ring around the array under li1, and under met1 except where the buses leave the array."""
    x0, y0, x1, y1 = x0 - RING_GAP, y0 - RING_GAP, x1 + RING_GAP, y1 + RING_GAP
    w, e = RING_WIDTH, PSDM_ENCLOSURE
    opening = bus_x(9) - BUS_WIDTH / 2 - RING_GAP
    sides = (
        ((x0 - w, y0 - w, x1 + w, y0), opening),
        ((x0 - w, y1, x1 + w, y1 + w), opening),
        ((x0 - w, y0, x0, y1), None),
        ((x1, y0, x1 + w, y1), None),
    )
    for (a, b, c, d), end in sides:
        shapes.box(TAP, a, b, c, d)
        shapes.box(PSDM, a - e, b - e, c + e, d + e)
        shapes.box(LI1, a, b, c, d)
        cuts(shapes, LICON, a, b, c, d)
        shapes.box(MET1, a, b, end or c, d)
        cuts(shapes, MCON, a, b, end or c, d)


def labels(cell, axis):
    """Port labels on metal, in the top cell."""
    spine = 0.5 * sum(spine_x())
    _, y = place(15, 0)
    _, top = corner(0, GRID - 1)
    end = top + UNIT
    for side, flip in (("p", lambda v: v), ("n", lambda v: 2 * axis - v)):
        cell.add(gdstk.Label(f"top_{side}", (spine, flip(y + 0.9)), layer=LABEL[MET4][0], texttype=LABEL[MET4][1]))
        for bit in UNITS:
            cell.add(gdstk.Label(f"b{side}{bit}", (bus_x(bit), flip(end)), layer=LABEL[MET1][0], texttype=LABEL[MET1][1]))
    x, y = corner(GRID // 2, GRID - 1)
    cell.add(gdstk.Label("vssa", (x - 0.9, y + 0.6), layer=LABEL[MET3][0], texttype=LABEL[MET3][1]))


def draw():
    bits = arrangement()
    _, top = corner(0, GRID - 1)
    axis = 0.5 * (top + UNIT)
    upper = half(bits)
    ring(upper, axis)
    taps = Shapes()
    tap_ring(taps, -VIA_ZONE, -ENCLOSURE, bus_x(0) + BUS_WIDTH / 2, top + UNIT + ENCLOSURE)
    boxes = upper.boxes + upper.mirrored(axis).boxes + taps.boxes

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("arolla_cdac_array")
    by_layer = {}
    for layer, x0, y0, x1, y1 in boxes:
        by_layer.setdefault(layer, []).append(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3))))

    # one polygon a piece of metal, tap or implant; cuts and capm stay rectangles
    for (layer, datatype), boxes in by_layer.items():
        if (layer, datatype) in (TAP, PSDM, LI1, MET1, MET2, MET3, MET4):
            boxes = gdstk.boolean(boxes, [], "or", precision=1e-3)
        for polygon in boxes:
            polygon.layer, polygon.datatype = layer, datatype
            cell.add(polygon)
    labels(cell, axis)
    return library


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/arolla_cdac_array.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    draw().write_gds(out)
