# SKY130 layers and drawing on the grid

import gdstk

from nephos.sizes import core_sizes

# device sizes, shared with the generator of the schematic
SIZES = core_sizes()

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


# Put a port's pin shape and label on a met2 rectangle
def label(cell, net, x0, y0, x1, y1):
    box(cell, MET2_PIN, x0, y0, x1, y1)
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))


# Label the first pin of every net
def label_pins(cell, pins):
    for net, shapes in pins.items():
        label(cell, net, *shapes[0])


# Write one piece alone, labelled, for its own DRC and LVS
def write_piece(draw, argv):
    if len(argv) != 1:
        raise SystemExit("usage: python -m layout.PIECE OUT.gds")
    library = gdstk.Library()
    cell, pins = draw(library, labels=True)
    library.write_gds(argv[0])
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {cell.name} to {argv[0]}, {x1 - x0:.3f} x {y1 - y0:.3f} um")
    for net, shapes in pins.items():
        print(net, shapes)
