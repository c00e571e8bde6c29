# Feedback and pole-zero resistors

import sys

import gdstk

from .kit import BOUNDARY, LI, LICON, MCON, MET1, MET2, NPC, POLY, POLY_RES, PSDM, RPM, SIZES, TAP, VIA1, box, label_pins, snap, write_piece


# heads, straps and ring
HEAD = 2.08
STRAP = 0.5
TAP_WIDTH = 0.41
EDGE = 1.5

# feedback line
RF_COUNT = SIZES["rf_legs"]
RF_WIDTH = SIZES["rf_width"]
RF_LENGTH = SIZES["rleg"]
RF_PITCH = 1.2
RF_GAP = 16.0

# pole-zero resistor
RPZ_WIDTH = SIZES["leg_width"]
RPZ_LENGTH = SIZES["leg"]
RPZ_HALF = SIZES["half"]
RPZ_COUNT = SIZES["rpz_legs"]
RPZ_PITCH = 1.4

# margins to the outline
FIELD = 3.0
BOTTOM = 2.8


# Draw one res_high_po leg centred on x, its body starting at y; each
# 0.19 x 2.0 um contact starts at the body's end and the head's poly runs
# 0.08 um past it, as in the kit's own res_high_po, so that poly encloses the
# contact by at least 0.08 um and the nitride cut (0.095 um past the poly) by
# at least 0.175 um
def leg(cell, x, y, width, length):
    half = width / 2
    top = y + length
    box(cell, POLY, x - half, y - HEAD, x + half, top + HEAD)
    box(cell, POLY_RES, x - half, y, x + half, top)
    box(cell, NPC, x - half - 0.095, y - HEAD - 0.095, x + half + 0.095, top + HEAD + 0.095)
    for end in (y - 2.0, top):
        box(cell, LICON, x - 0.095, end, x + 0.095, end + 2.0)
    box(cell, LI, x - half, y - HEAD, x + half, y + 0.08)
    box(cell, LI, x - half, top - 0.08, x + half, top + HEAD)


# Join heads with local interconnect
def strap(cell, x0, x1, y):
    box(cell, LI, x0, y, x1, y + STRAP)


# Drop from local interconnect to met2
def via_stack(cell, x, y):
    box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, MET1, x - 0.175, y - 0.3, x + 0.175, y + 0.3)
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


# Draw the substrate ring inside the given box
def ring(cell, x0, y0, x1, y1):
    inner = (x0 + TAP_WIDTH, y0 + TAP_WIDTH, x1 - TAP_WIDTH, y1 - TAP_WIDTH)
    for layer in (TAP, LI):
        box(cell, layer, x0, y0, x1, inner[1])
        box(cell, layer, x0, inner[3], x1, y1)
        box(cell, layer, x0, inner[1], inner[0], inner[3])
        box(cell, layer, inner[2], inner[1], x1, inner[3])

    # place contacts along each side
    middle = TAP_WIDTH / 2
    count = int((x1 - x0 - 1.0) / 0.68)
    for index in range(count):
        x = x0 + 0.5 + 0.68 * index + 0.085
        for y in (y0 + middle, y1 - middle):
            box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    count = int((y1 - y0 - 1.0) / 0.68)
    for index in range(count):
        y = y0 + 0.5 + 0.68 * index + 0.085
        for x in (x0 + middle, x1 - middle):
            box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def draw(lib, labels=False):
    # Draw flat, because Magic finds a precision resistor only where its poly, marker
    # and implants lie in one cell.
    cell = gdstk.Cell("csa_res")
    lib.add(cell)

    # place legs, with dummies at both ends and a gap in the middle
    left = [FIELD + RF_PITCH * index for index in range(RF_COUNT // 2 + 1)]
    start = left[-1] + RF_GAP
    right = [start + RF_PITCH * index for index in range(RF_COUNT // 2 + 1)]
    width = right[-1] + FIELD
    height = BOTTOM + RF_LENGTH + 2 * HEAD + BOTTOM
    rf = left[1:] + right[:-1]
    dummies = (left[0], right[-1])
    box(cell, BOUNDARY, 0, 0, width, height)

    # draw feedback legs and dummies
    body = BOTTOM + HEAD
    lower = BOTTOM
    upper = height - BOTTOM - STRAP
    for x in rf + list(dummies):
        leg(cell, x, body, RF_WIDTH, RF_LENGTH)

    # strap the serpentine at the outer ends of the heads, odd legs turning at the top
    half = RF_WIDTH / 2
    for index in range(RF_COUNT - 1):
        y = upper if index % 2 == 0 else lower
        strap(cell, rf[index] - half, rf[index + 1] + half, y)

    # put the pole-zero legs at the centroid, the last one half length
    middle = snap(height / 2)
    rpz = [snap(left[-1] + (RF_GAP - RPZ_COUNT * RPZ_PITCH) / 2 + RPZ_PITCH * index)
           for index in range(RPZ_COUNT + 1)]
    base = middle - RPZ_LENGTH / 2
    for x in rpz[:-1]:
        leg(cell, x, base, RPZ_WIDTH, RPZ_LENGTH)
    leg(cell, rpz[-1], base, RPZ_WIDTH, RPZ_HALF)
    half = RPZ_WIDTH / 2
    for index in range(RPZ_COUNT):
        y = base + RPZ_LENGTH + HEAD - STRAP if index % 2 == 0 else base - HEAD
        strap(cell, rpz[index] - half, rpz[index + 1] + half, y)

    # cover the whole array with the implants
    box(cell, PSDM, EDGE, EDGE, width - EDGE, height - EDGE)
    box(cell, RPM, dummies[0] - RF_WIDTH / 2 - 0.2, lower - 0.2,
        dummies[1] + RF_WIDTH / 2 + 0.2, height - lower + 0.2)

    # tie the dummies to the substrate ring
    outer = EDGE + 0.125
    ring(cell, outer, outer, width - outer, height - outer)
    for y in (lower, upper):
        strap(cell, outer, dummies[0], y)
        strap(cell, dummies[1], width - outer, y)

    # bring xf and in down to their pins
    pins = {}
    reach = 3.0

    def pin(net, x, top):
        pins[net] = [(snap(x - 0.5), 0.0, snap(x + 0.5), reach)]
        box(cell, MET2, x - 0.5, 0, x + 0.5, reach)
        box(cell, MET2, x - 0.25, 0, x + 0.25, top)

    landing = lower + 0.6
    via_stack(cell, rf[0], landing)
    pin("xf", rf[0], landing + 0.3)
    via_stack(cell, rf[-1], landing)
    pin("in", rf[-1], landing + 0.3)

    # drop out straight from the first pole-zero head
    drop = base - HEAD + 0.6
    via_stack(cell, rpz[0], drop)
    pin("out", rpz[0], drop + 0.3)

    # lead pz off the half leg sideways and drop it beside the leg
    rise = base + RPZ_HALF + HEAD - 0.6
    side = rpz[-1] + 1.2
    via_stack(cell, rpz[-1], rise)
    box(cell, MET2, rpz[-1] - 0.25, rise - 0.25, side + 0.25, rise + 0.25)
    pin("pz", side, rise + 0.25)

    # land vss on the bottom of the ring
    tie = (rpz[0] + side) / 2
    box(cell, MCON, tie - 0.085, outer + 0.12, tie + 0.085, outer + 0.29)
    box(cell, MET1, tie - 0.3, outer, tie + 0.3, outer + TAP_WIDTH)
    box(cell, VIA1, tie - 0.075, outer + 0.13, tie + 0.075, outer + 0.28)
    pin("vss", tie, reach)

    # label the pins
    if labels:
        label_pins(cell, pins)

    return cell, pins


if __name__ == "__main__":
    write_piece(draw, sys.argv[1:])
