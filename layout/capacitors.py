# MIM capacitor array

import sys

import gdstk

from nephos.sizes import mim_side

from .kit import BOUNDARY, CAPM, MET1, MET2, MET3, MET4, SIZES, VIA1, VIA2, VIA3, box, label_pins, snap, write_piece


# array of equal units
# A gap of 1.85 um keeps plates of different nets 1.2 um apart and leaves room
# for the tab of Cf, which must stay 1.34 um from the next capm.
UNIT = SIZES["cunit"]
GAP = 1.85
PITCH = UNIT + GAP
SIZE = 9
SPARES = ((1, 4), (7, 4))
PLATE = 0.2

# top contacts, straps and wires
# The pz straps sit off the middle of each side, so that no out strap lies over them.
PAD = 1.0
STRAP = 3.0
SHIFT = 3.5
WIRE = 0.85
SHIELD = 2.6

# compensation capacitors
CC = mim_side(SIZES["cc"])
CCD = mim_side(SIZES["ccd"])

# cuts
CUT = 0.2
CUT_PITCH = 0.4

# placement
EDGE = 2.0
ARRAY_Y = 6.0
STACK_Y = 2.0
PIN_WIDTH = 1.2
PIN_LENGTH = 2.6


# Fill a rectangle with a centred grid of cuts
def cuts(cell, layer, x0, y0, x1, y1):
    columns = int((x1 - x0 - CUT) / CUT_PITCH + 1e-6) + 1
    rows = int((y1 - y0 - CUT) / CUT_PITCH + 1e-6) + 1
    left = snap((x0 + x1 - (columns - 1) * CUT_PITCH - CUT) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * CUT_PITCH - CUT) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * CUT_PITCH
            y = bottom + row * CUT_PITCH
            box(cell, layer, x, y, x + CUT, y + CUT)


# Draw one square MIM on its met3 plate, with a met4 pad at the middle of each side
def mim(lib, name, side):
    cell = lib.new_cell(name)
    box(cell, CAPM, 0, 0, side, side)
    box(cell, MET3, -PLATE, -PLATE, side + PLATE, side + PLATE)

    # Keep met4 off the rest of the top plate, because Magic counts met4 over
    # met3 there as wiring capacitance that the capm would shield in silicon.
    low = side / 2 - PAD / 2
    high = side / 2 + PAD / 2
    for pad in ((0, low, PAD, high), (side - PAD, low, side, high),
                (low, 0, high, PAD), (low, side - PAD, high, side)):
        box(cell, MET4, *pad)
        x0, y0, x1, y1 = pad
        cuts(cell, VIA3, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    return cell


# Bring a met4 wire down to a met2 pin through met3
def stack(cell, x, top):
    half = PIN_WIDTH / 2
    box(cell, MET4, x - WIRE / 2, STACK_Y + 1.0, x + WIRE / 2, top)
    box(cell, MET4, x - half, STACK_Y + 1.0, x + half, STACK_Y + 1.6)
    cuts(cell, VIA3, x - half + 0.1, STACK_Y + 1.1, x + half - 0.1, STACK_Y + 1.5)
    box(cell, MET3, x - half, STACK_Y, x + half, STACK_Y + 1.6)
    cuts(cell, VIA2, x - half + 0.1, STACK_Y + 0.1, x + half - 0.1, STACK_Y + 0.5)
    box(cell, MET2, x - half, 0, x + half, STACK_Y + 0.6)
    return (snap(x - half), 0, snap(x + half), PIN_LENGTH)


# Run a met2 wire from a height down to a pin
def drop(cell, x, top):
    half = PIN_WIDTH / 2
    box(cell, MET2, x - 0.2, PIN_LENGTH - 0.5, x + 0.2, top)
    box(cell, MET2, x - half, 0, x + half, PIN_LENGTH)
    return (snap(x - half), 0, snap(x + half), PIN_LENGTH)


def corner(column, row):
    return EDGE + column * PITCH, ARRAY_Y + row * PITCH


def role(column, row):
    if (column, row) == (4, 4):
        return "cf"
    if column in (0, SIZE - 1) or row in (0, SIZE - 1) or (column, row) in SPARES:
        return "dummy"
    return "cpz"


def gap_x(column):
    return corner(column, 0)[0] + UNIT + GAP / 2


# Span the gap above or right of a unit, or only the part of it clear for cuts
def gap(column, row, vertical, width, shift=0.0, clear=False):
    x, y = corner(column, row)
    inset = 0.3 if clear else -0.5
    side = 0.1 if clear else 0.0
    middle = (x if vertical else y) + UNIT / 2 + shift
    along = (y if vertical else x) + UNIT
    lower = (along + inset, middle - width / 2 + side)
    upper = (along + GAP - inset, middle + width / 2 - side)
    if vertical:
        return (lower[1], lower[0], upper[1], upper[0])
    return (lower[0], lower[1], upper[0], upper[1])


def draw(lib, labels=False):
    top = lib.new_cell("csa_cap")
    unit = mim(lib, "cap_unit", UNIT)
    cc = mim(lib, "cap_cc", CC)
    ccd = mim(lib, "cap_ccd", CCD)
    pins = {}

    # check the array against the sizes
    units = sum(role(column, row) == "cpz" for column in range(SIZE) for row in range(SIZE))
    if units != SIZES["cpz_units"]:
        raise SystemExit(f"the MIM array holds {units} Cpz units, the sizes ask for {SIZES['cpz_units']}")

    # place the units
    for column in range(SIZE):
        for row in range(SIZE):
            top.add(gdstk.Reference(unit, corner(column, row)))

    # strap neighbours of one kind, leaving room for the wires of xf, out and vss
    for column in range(SIZE):
        for row in range(SIZE):
            kind = role(column, row)
            for vertical in (False, True):
                other = (column, row + 1) if vertical else (column + 1, row)
                if max(other) >= SIZE or kind != role(*other) or kind == "cf":
                    continue
                under_xf = not vertical and column == 4 and 1 <= row <= 3
                open_ring = not vertical and row == 0 and column in (2, 4, 6)
                plate = not under_xf
                contact = not (under_xf or open_ring)
                shift = 0.0 if kind == "dummy" else -SHIFT
                if plate:
                    box(top, MET3, *gap(column, row, vertical, STRAP, shift))
                if contact:
                    box(top, MET4, *gap(column, row, vertical, PAD))
                if plate and contact and kind == "dummy":
                    cuts(top, VIA3, *gap(column, row, vertical, PAD, clear=True))

    # bring the bottom plate of Cf out through a tab, then down on met1
    x, y = corner(4, 4)
    middle = gap_x(3)
    box(top, MET3, x - PLATE, y - 0.45, x + 1.0, y)
    box(top, VIA2, x - 0.115, y - 0.365, x + 0.085, y - 0.165)
    box(top, VIA2, x + 0.285, y - 0.365, x + 0.485, y - 0.165)
    box(top, MET2, middle - 0.3, y - 0.45, x + 0.57, y - 0.08)
    box(top, VIA1, middle - 0.075, y - 0.34, middle + 0.075, y - 0.19)
    box(top, MET1, middle - 0.16, STACK_Y - 0.1, middle + 0.16, y - 0.105)
    box(top, VIA1, middle - 0.075, STACK_Y, middle + 0.075, STACK_Y + 0.15)
    box(top, MET2, middle - PIN_WIDTH / 2, 0, middle + PIN_WIDTH / 2, PIN_LENGTH)
    pins["in"] = [(snap(middle - PIN_WIDTH / 2), 0, snap(middle + PIN_WIDTH / 2), PIN_LENGTH)]

    # Cover the met1 run of in with a vss shield on met2, tied to the ring
    # below the cuts of its strap, so that the input sees no pz plate edge.
    box(top, MET2, middle - SHIELD / 2, PIN_LENGTH + 0.3, middle + SHIELD / 2, y - 0.75)
    strap = gap(3, 0, False, STRAP, clear=True)
    cuts(top, VIA2, middle - 0.4, strap[1], middle + 0.4, strap[1] + 0.7)

    # run the top plate of Cf down beside it on met4
    middle = gap_x(4)
    box(top, MET4, x + UNIT - PAD / 2, y + UNIT / 2 - PAD / 2, middle + WIRE / 2, y + UNIT / 2 + PAD / 2)
    pins["xf"] = [stack(top, middle, y + UNIT / 2 + PAD / 2)]

    # take out and pz from the first inner row, vss from the ring
    pins["out"] = [stack(top, gap_x(2), gap(2, 1, False, PAD)[3])]
    for net, column, row, shift in (("pz", 5, 1, -SHIFT), ("vss", 6, 0, 0.0)):
        x0, y0, x1, y1 = gap(column, row, False, STRAP, shift, clear=True)
        cuts(top, VIA2, x0, y0, x1, y1)
        box(top, MET2, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        pins[net] = [drop(top, gap_x(column), y1)]

    # place the compensation capacitors beside the array, plates on the ring
    right = corner(SIZE - 1, 0)[0] + UNIT
    left = right + GAP
    upper = ARRAY_Y + CC + GAP
    top.add(gdstk.Reference(cc, (left, ARRAY_Y)))
    top.add(gdstk.Reference(ccd, (left, upper)))
    for row in (0, 2):
        box(top, MET3, *gap(SIZE - 1, row, False, STRAP))
    pins["xa"] = [stack(top, left + CC / 2, ARRAY_Y + PAD)]

    # run xda under the larger capacitor and down past the smaller one
    middle = left + CC + 1.9
    low = upper - GAP / 2 - WIRE / 2
    box(top, MET4, left + CCD / 2 - PAD / 2, low, left + CCD / 2 + PAD / 2, upper + PAD)
    box(top, MET4, left + CCD / 2 - PAD / 2, low, middle + WIRE / 2, low + WIRE)
    pins["xda"] = [stack(top, middle, low + WIRE)]

    # outline
    width = left + CCD + EDGE
    height = corner(0, SIZE - 1)[1] + UNIT + EDGE
    box(top, BOUNDARY, 0, 0, width, height)

    if labels:
        label_pins(top, pins)

    return top, pins


if __name__ == "__main__":
    write_piece(draw, sys.argv[1:])
