# CSA transistor rows

import sys

import gdstk

from .kit import BOUNDARY, DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, PSDM, SIZES, TAP, VIA1, VIA2, VIA3, box, label_pins, snap, write_piece


# device rules
STRIP = 0.29
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
STRAP = 0.32
IMPLANT = 0.125
LVT_MARGIN = 0.18
ENDCAP = 0.13
CONTACT_GAP = 0.3
BAR_LOW, BAR_HIGH = 0.22, 0.55
BAR = (BAR_LOW + BAR_HIGH) / 2
TAP_HEIGHT = 0.41
ISLAND_GAP = 0.5

# Contact the drains of the folding nodes over 2 um only. Full-length contact
# strips beside the gates and source straps doubled the wiring capacitance of fold.
DRAIN_CONTACT = 2.0

# wiring
WIRE = 0.4
REACH = 0.3
PIN_WIDTH = 1.0
PIN_LENGTH = 2.0
MARGIN = 1.5

# floor plan, bottom to top
EDGE = 2.0
CASCODE_Y = 2.5
LOWER_TAP_Y = 7.0
SINK_Y = 8.4
UPPER_TAP_Y = 23.3
WELL_Y = 24.2
WELL_TAP_Y = 24.4
ROW_Y = 25.7
LOAD_Y = 30.9
FOLLOWER_TAP_Y = 36.2
PG_Y = 45.0
TOP_TAP_Y = 46.7
XDF_Y = 47.2
WELL_TOP = 47.41
HEIGHT = 50.0
ROW_GAP = 1.5
WELL_GAP = 1.5
WELL_MARGIN = 0.5

# guard rings of the input well
# The n+ ring sits RING_GAP from the input's diffusion, and the p+ ring GUARD_GAP
# outside the well, so that the next well stays 1.27 um away across the p+ ring.
RING_GAP = 0.5
RING_ENCLOSURE = 0.3
GUARD_GAP = 0.45
ARCH = 0.84


# Finger width and length of one unit, in the finger count that the rows are drawn for
def finger_size(key, fingers):
    w, l, nf = SIZES[key]
    if nf != fingers:
        raise SystemExit(f"{key} has {nf} fingers a unit, the layout draws {fingers}")
    return snap(w / nf), l


def units_of(key):
    number = SIZES[key]
    if number != int(number) or number < 1:
        raise SystemExit(f"{key} must be a whole number of units, not {number}")
    return int(number)


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Centre a line of cuts in a span and return the outer cut edges
def cuts(cell, layer, low, high, across, pitch, vertical, size=CUT):
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    start = snap((low + high - (count - 1) * pitch - size) / 2)
    for index in range(count):
        position = start + index * pitch
        if vertical:
            box(cell, layer, across - size / 2, position, across + size / 2, position + size)
        else:
            box(cell, layer, position, across - size / 2, position + size, across + size / 2)
    return start, snap(start + (count - 1) * pitch + size)


# Shapes that the trunks may join, by net
class Sheet:
    def __init__(self, cell):
        self.cell = cell
        self.straps = []
        self.bars = []
        self.tracks = []
        self.lines = []


def alternate(first, second, gates):
    return [first if index % 2 == 0 else second for index in range(gates + 1)]


def span(islands, l):
    return sum(len(gates) * (l + STRIP) + STRIP for _, gates, *_ in islands) + ISLAND_GAP * (len(islands) - 1)


# Draw vertical gates over diffusion islands, each (strip nets, gate nets[, width])
def fingers(sheet, x, y, w, l, islands, pmos, lvt=False, top=(), both=(), reach=None, short=None):
    cell = sheet.cell
    reach, short = reach or {}, short or {}
    pitch = l + STRIP
    strips, gates = [], []
    left = x
    for nets, names, *rest in islands:
        width = rest[0] if rest else w
        right = left + len(names) * pitch + STRIP
        box(cell, DIFF, left, y, right, y + width)
        strips += [(net, left + index * pitch + STRIP / 2, width) for index, net in enumerate(nets)]
        gates += [(net, left + STRIP + index * pitch, width) for index, net in enumerate(names)]
        left = right + ISLAND_GAP

    # cover all islands with one implant, leaving no narrow gaps
    right = left - ISLAND_GAP
    tallest = max(width for _, _, width in strips)
    box(cell, PSDM if pmos else NSDM, x - IMPLANT, y - IMPLANT, right + IMPLANT, y + tallest + IMPLANT)
    if lvt:
        box(cell, LVTN, x - LVT_MARGIN, y - LVT_MARGIN, right + LVT_MARGIN, y + tallest + LVT_MARGIN)

    # contact the strips
    found, spans = {}, []
    for net, centre, width in strips:
        low, high = y + 0.12, y + width - 0.12
        if net in short:
            low, high = max(low, short[net] - DRAIN_CONTACT / 2), min(high, short[net] + DRAIN_CONTACT / 2)
        first, last = cuts(cell, LICON, low, high, centre, LICON_PITCH, True)
        box(cell, LI, centre - CUT / 2, first - 0.08, centre + CUT / 2, last + 0.08)
        low, high = first - 0.05, last + 0.05
        if net in short:
            low, high = max(low, short[net] - 0.3), min(high, short[net] + 0.3)
        first, last = cuts(cell, MCON, low, high, centre, MCON_PITCH, True)
        low, high = first - 0.06, last + 0.06
        if net in reach:
            low, high = min(low, reach[net][0]), max(high, reach[net][1])
        box(cell, MET1, centre - STRAP / 2, low, centre + STRAP / 2, high)
        sheet.straps.append((net, centre, low, high))
        spans.append((low, high))
        found.setdefault(net, []).append(centre)

    # draw the gates with contacts on one end or both
    def contacted(net, up):
        return net in both or (net in top) == up

    for net, start, width in gates:
        low = y - (BAR_HIGH if contacted(net, False) else ENDCAP)
        high = y + width + (BAR_HIGH if contacted(net, True) else ENDCAP)
        box(cell, POLY, start, low, start + l, high)
        for up in (True, False):
            if contacted(net, up):
                middle = y + width + CONTACT_GAP + CUT / 2 if up else y - CONTACT_GAP - CUT / 2
                cuts(cell, LICON, start + 0.08, start + l - 0.08, middle, LICON_PITCH, False)

    # join the gates of one net along each side
    for up in (True, False):
        side = [(index, gate) for index, gate in enumerate(gates) if contacted(gate[0], up)]
        if not side:
            continue
        width = side[0][1][2]
        low, high = (y + width + BAR_LOW, y + width + BAR_HIGH) if up else (y - BAR_HIGH, y - BAR_LOW)
        middle = (low + high) / 2
        box(cell, NPC, side[0][1][1] - 0.1, middle - CUT / 2 - 0.1, side[-1][1][1] + l + 0.1, middle + CUT / 2 + 0.1)
        runs = []
        for index, (net, _, _) in side:
            if runs and runs[-1][0] == net:
                runs[-1][2] = index
            else:
                runs.append([net, index, index])
        for net, first, last in runs:
            x0, x1 = gates[first][1], gates[last][1] + l
            box(cell, LI, x0, low, x1, high)
            cuts(cell, MCON, x0 + 0.06, x1 - 0.06, middle, MCON_PITCH, False)

            # tie an end dummy to its outer strip
            for strip, at_end in ((0, first == 0), (len(strips) - 1, last == len(gates) - 1)):
                if at_end and strips[strip][0] == net:
                    centre = strips[strip][1]
                    x0, x1 = min(x0, centre - STRAP / 2), max(x1, centre + STRAP / 2)
                    box(cell, MET1, centre - STRAP / 2, min(low, spans[strip][0]),
                        centre + STRAP / 2, max(high, spans[strip][1]))
            box(cell, MET1, x0, low, x1, high)
            sheet.bars.append((net, x0, x1, middle))
    return found


# Draw a tap strip with its own met2 line
def tap(sheet, net, x0, x1, y, ntype):
    cell = sheet.cell
    box(cell, TAP, x0, y, x1, y + TAP_HEIGHT)
    box(cell, NSDM if ntype else PSDM, x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + TAP_HEIGHT + IMPLANT)
    middle = y + TAP_HEIGHT / 2
    cuts(cell, LICON, x0 + 0.12, x1 - 0.12, middle, LICON_PITCH, False)
    for layer in (LI, MET1, MET2):
        box(cell, layer, x0, y, x1, y + TAP_HEIGHT)
    cuts(cell, MCON, x0 + 0.06, x1 - 0.06, middle, MCON_PITCH, False)
    cuts(cell, VIA1, x0 + 0.1, x1 - 0.1, middle, 1.0, False, 0.15)
    sheet.tracks.append((net, x0, x1, middle))


# Draw one side of a tap ring, contacted along its length on li and met1
def strip(cell, x0, y0, x1, y1, ntype):
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, NSDM if ntype else PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    for layer in (LI, MET1):
        box(cell, layer, x0, y0, x1, y1)
    vertical = y1 - y0 > x1 - x0
    low, high = (y0, y1) if vertical else (x0, x1)
    across = (x0 + x1) / 2 if vertical else (y0 + y1) / 2
    cuts(cell, LICON, low + TAP_HEIGHT + 0.2, high - TAP_HEIGHT - 0.2, across, LICON_PITCH, vertical)
    cuts(cell, MCON, low + TAP_HEIGHT + 0.2, high - TAP_HEIGHT - 0.2, across, MCON_PITCH, vertical)


# Run met2 across the given points, with a via on each strap of its net
def track(sheet, net, xs, y, height=WIRE):
    x0, x1 = min(xs) - REACH, max(xs) + REACH
    box(sheet.cell, MET2, x0, y - height / 2, x1, y + height / 2)
    for name, centre, low, high in sheet.straps:
        if name == net and x0 < centre < x1 and low + 0.16 <= y <= high - 0.16:
            square(sheet.cell, VIA1, centre, y, 0.15)
    sheet.tracks.append((net, x0, x1, y))


def line(sheet, net, xs, y):
    x0, x1 = min(xs) - 0.5, max(xs) + 0.5
    box(sheet.cell, MET4, x0, y - WIRE / 2, x1, y + WIRE / 2)
    sheet.lines.append((net, x0, x1, y))


# Run met3 up from low to high, joining every met1 bar, met2 track and met4 line of its net
def trunk(sheet, net, x, low, high, joined=0):
    cell = sheet.cell
    y0, y1 = low - REACH, high + REACH
    box(cell, MET3, x - WIRE / 2, y0, x + WIRE / 2, y1)
    for shapes, layer, size, inset in ((sheet.tracks, VIA2, 0.2, 0.185), (sheet.bars, VIA1, 0.15, 0.16),
                                       (sheet.lines, VIA3, 0.2, 0.185)):
        for name, x0, x1, y in shapes:
            if name != net or not (x0 + inset <= x <= x1 - inset and y0 + 0.185 <= y <= y1 - 0.185):
                continue
            square(cell, layer, x, y, size)
            if layer == VIA1:
                box(cell, MET2, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
                square(cell, VIA2, x, y, 0.2)
            joined += 1
    if joined < 2:
        raise ValueError(f"the {net} trunk at x {x:.3f} joins {joined} shapes")


# Bring a trunk up to a met2 pin on the top edge
def pin(sheet, pins, net, x, low):
    cell = sheet.cell
    box(cell, MET2, x - PIN_WIDTH / 2, HEIGHT - PIN_LENGTH, x + PIN_WIDTH / 2, HEIGHT)
    square(cell, VIA2, x, HEIGHT - PIN_LENGTH + 0.25, 0.2)
    trunk(sheet, net, x, low, HEIGHT - MARGIN - REACH, 1)
    pins[net] = [(snap(x - PIN_WIDTH / 2), snap(HEIGHT - PIN_LENGTH), snap(x + PIN_WIDTH / 2), HEIGHT)]


def draw(lib, labels=False):
    cell = lib.new_cell("csa_mos")
    sheet = Sheet(cell)
    pins = {}
    copies = units_of("copies")
    if copies % 2:
        raise SystemExit(f"the rows put the dummy's unit between two halves, so copies must be even, not {copies}")
    half = copies // 2
    units = ["fold"] * half + ["foldd"] + ["fold"] * half
    sink_w, sink_l = finger_size("m2", 2)
    cascode_w, cascode_l = finger_size("m3", 1)
    input_w, input_l = finger_size("m1", 4)
    load_w, load_l = finger_size("m4", 1)
    upper_w, upper_l = finger_size("m5", 1)
    source_w, source_l = finger_size("ms", 1)
    follower_w, follower_l = finger_size("mf", 1)
    trim_w, trim_l = finger_size("mst", 1)

    # check that each row fits its height in the floor plan
    for key, top, limit in (("m3", CASCODE_Y + cascode_w, LOWER_TAP_Y), ("m2", SINK_Y + sink_w, UPPER_TAP_Y),
                            ("m1", ROW_Y + input_w + BAR_HIGH, TOP_TAP_Y), ("m5", ROW_Y + upper_w, LOAD_Y - BAR_HIGH),
                            ("mf", ROW_Y + follower_w, FOLLOWER_TAP_Y), ("ms", ROW_Y + source_w, PG_Y - BAR_HIGH)):
        if top + ENDCAP + 0.2 > limit:
            raise SystemExit(f"{key} is too wide for its row in the floor plan")

    # sink row, the dummy's unit in the middle and one dummy finger at each end
    sink_islands = [(["vss", "vss"] + [net for unit in units for net in (unit, "vss")] + ["vss"],
                     ["vss"] + ["vbn"] * 2 * len(units) + ["vss"])]
    sink_tracks = {"vss": SINK_Y + 2, "fold": SINK_Y + sink_w / 2, "foldd": SINK_Y + sink_w / 2}
    sink = fingers(sheet, EDGE, SINK_Y, sink_w, sink_l, sink_islands, False,
                   short={net: sink_tracks[net] for net in ("fold", "foldd")})
    sink_right = EDGE + span(sink_islands, sink_l)
    centre = (EDGE + sink_right) / 2
    for y in (LOWER_TAP_Y, UPPER_TAP_Y):
        tap(sheet, "vss", EDGE, sink_right, y, False)

    # cascode row below it
    cascode_islands = [(alternate("fold", "xa", half), ["vcn"] * half), (["foldd", "xda"], ["vcn"]),
                       (alternate("xa", "fold", half), ["vcn"] * half)]
    cascode_tracks = {"xa": CASCODE_Y + 0.6, "fold": CASCODE_Y + 1.5, "foldd": CASCODE_Y + 2.5, "xda": CASCODE_Y + 3.4}
    cascode = fingers(sheet, centre - span(cascode_islands, cascode_l) / 2, CASCODE_Y, cascode_w, cascode_l, cascode_islands, False,
                      short={net: cascode_tracks[net] for net in ("fold", "foldd")})

    # input row above it, two dummy fingers at each end
    input_islands = [(["vdd"] * 3 + [net for unit in units for net in (unit, "vdd", unit, "vdd")] + ["vdd"] * 2,
                      ["vdd"] * 2 + ["in"] * 4 * half + ["xdf"] * 4 + ["in"] * 4 * half + ["vdd"] * 2)]
    input_tracks = {"foldd": ROW_Y + 1, "fold": ROW_Y + 4, "vdd": ROW_Y + 10}
    input_x = centre - span(input_islands, input_l) / 2
    inputs = fingers(sheet, input_x, ROW_Y, input_w, input_l, input_islands, True, top=("xdf", "vdd"), both=("in",),
                     short={net: input_tracks[net] for net in ("fold", "foldd")})

    # n+ ring on vdd inside the input's own well, p+ ring on vss around that well
    # The sink row's upper tap is the bottom side of the p+ ring.
    input_right = input_x + span(input_islands, input_l)
    ring_left, ring_right = input_x - RING_GAP - TAP_HEIGHT, input_right + RING_GAP + TAP_HEIGHT
    well_left, well_right = ring_left - RING_ENCLOSURE, ring_right + RING_ENCLOSURE
    box(cell, NWELL, well_left, WELL_Y, well_right, WELL_TOP)
    for y in (WELL_TAP_Y, TOP_TAP_Y):
        tap(sheet, "vdd", ring_left, ring_right, y, True)
    for x in (ring_left, ring_right - TAP_HEIGHT):
        strip(cell, x, WELL_TAP_Y, x + TAP_HEIGHT, TOP_TAP_Y + TAP_HEIGHT, True)
    guard_left, guard_right = well_left - GUARD_GAP - TAP_HEIGHT, well_right + GUARD_GAP + TAP_HEIGHT
    guard_top = WELL_TOP + GUARD_GAP + TAP_HEIGHT
    for x in (guard_left, guard_right - TAP_HEIGHT):
        strip(cell, x, UPPER_TAP_Y, x + TAP_HEIGHT, guard_top, False)
    strip(cell, guard_left, guard_top - TAP_HEIGHT, guard_right, guard_top, False)

    # load and load cascode rows to its right, in the second well
    load_x = guard_right + GUARD_GAP + WELL_MARGIN
    load_islands = [(alternate("vdd", "load", half), ["pg"] * half), (["loadd", "vdd"], ["pg"]),
                    (alternate("load", "vdd", half), ["pg"] * half)]
    load_middle = load_x + span(load_islands, load_l) / 2
    load_tracks = {"load": LOAD_Y + 1.85, "loadd": LOAD_Y + 2.55, "vdd": LOAD_Y + 3.25}
    load = fingers(sheet, load_x, LOAD_Y, load_w, load_l, load_islands, True,
                   reach={net: (LOAD_Y, y + 0.25) for net, y in load_tracks.items()})
    upper_islands = [(alternate("xa", "load", half), ["vbpc"] * half), (["xda", "loadd"], ["vbpc"]),
                     (alternate("load", "xa", half), ["vbpc"] * half)]
    upper_tracks = {"xa": ROW_Y + 0.6, "xda": ROW_Y + 1.5, "load": ROW_Y + 2.5, "loadd": ROW_Y + 3.4}
    upper = fingers(sheet, load_middle - span(upper_islands, upper_l) / 2, ROW_Y, upper_w, upper_l, upper_islands, True, lvt=True)

    # follower sources left of the guard ring, in the second well, and the follower in its own well
    source_islands = [(alternate("vdd", "out", units_of("ms_units")), ["pg"] * units_of("ms_units"))]
    source_x = guard_left - GUARD_GAP - WELL_MARGIN - span(source_islands, source_l)
    pmos_left = source_x - WELL_MARGIN
    follower_islands = [(alternate("vss", "out", units_of("mf_units")), ["xf"] * units_of("mf_units"))]
    follower_x = pmos_left - WELL_GAP - WELL_MARGIN - span(follower_islands, follower_l)
    sources = fingers(sheet, source_x, ROW_Y, source_w, source_l, source_islands, True)
    followers = fingers(sheet, follower_x, ROW_Y, follower_w, follower_l, follower_islands, True, lvt=True)

    # dummy sources in the second well, the dummy follower in its own well right of it
    if trim_l != source_l:
        raise SystemExit("the divider's source shares the gates of the dummy's sources, so mst and ms need one length")
    dummy_source_islands = [(alternate("vdd", "vdum", units_of("msd_units")), ["pg"] * units_of("msd_units")),
                            (["vdum", "vdd"], ["pg"], trim_w)]
    dummy_source_x = load_x + span(load_islands, load_l) + ROW_GAP
    pmos_right = dummy_source_x + span(dummy_source_islands, source_l) + WELL_MARGIN
    dummy_follower_islands = [(alternate("vss", "vdum", units_of("mfd_units")), ["xdf"] * units_of("mfd_units"))]
    dummy_follower_x = pmos_right + WELL_GAP + WELL_MARGIN
    dummy_sources = fingers(sheet, dummy_source_x, ROW_Y, source_w, source_l, dummy_source_islands, True)
    dummy_followers = fingers(sheet, dummy_follower_x, ROW_Y, follower_w, follower_l, dummy_follower_islands, True, lvt=True)

    # Join the two halves of the second well over the p+ ring, so that every PMOS
    # but the input and the followers shares one well.
    arch = guard_top + GUARD_GAP
    for x0, x1 in ((pmos_left, guard_left - GUARD_GAP), (guard_right + GUARD_GAP, pmos_right)):
        box(cell, NWELL, x0, WELL_Y, x1, arch + ARCH)
        for y in (WELL_TAP_Y, TOP_TAP_Y):
            tap(sheet, "vdd", x0 + 0.2, x1 - 0.2, y, True)
    box(cell, NWELL, pmos_left, arch, pmos_right, arch + ARCH)

    # bridge the well taps to the input's n+ ring on met2
    box(cell, MET2, pmos_left + 0.2, WELL_TAP_Y, pmos_right - 0.2, WELL_TAP_Y + TAP_HEIGHT)
    for net, x, islands in (("out", follower_x, follower_islands), ("vdum", dummy_follower_x, dummy_follower_islands)):
        right = x + span(islands, follower_l)
        tap(sheet, net, x - 0.3, right + 0.3, FOLLOWER_TAP_Y, True)
        box(cell, NWELL, x - WELL_MARGIN, WELL_Y, right + WELL_MARGIN, FOLLOWER_TAP_Y + TAP_HEIGHT + 0.3)

    # met2 tracks over the rows, the sink's fold track split around the dummy's unit
    xa_x, xda_x, loadd_x = load_middle - 6, load_middle - 3, load_middle + 1
    fold_x = (centre - 12, centre + 12)
    pg_x, vdd_x = load_middle + 7, load_middle + 10
    track(sheet, "xa", cascode["xa"] + [xa_x], cascode_tracks["xa"])
    track(sheet, "fold", cascode["fold"], cascode_tracks["fold"])
    track(sheet, "foldd", cascode["foldd"] + [centre], cascode_tracks["foldd"])
    track(sheet, "xda", cascode["xda"] + [xda_x], cascode_tracks["xda"])
    track(sheet, "vss", sink["vss"], sink_tracks["vss"], 1.0)
    track(sheet, "fold", [x for x in sink["fold"] if x < centre] + [fold_x[0]], sink_tracks["fold"])
    track(sheet, "fold", [x for x in sink["fold"] if x > centre] + [fold_x[1]], sink_tracks["fold"])
    track(sheet, "foldd", sink["foldd"], sink_tracks["foldd"])
    for net in ("fold", "foldd"):
        track(sheet, net, inputs[net], input_tracks[net])
    track(sheet, "vdd", inputs["vdd"], input_tracks["vdd"], 1.0)
    for net, y in upper_tracks.items():
        track(sheet, net, upper[net] + {"xda": [xda_x], "loadd": [loadd_x]}.get(net, []), y)
    for net, y in load_tracks.items():
        track(sheet, net, load[net] + ([loadd_x] if net == "loadd" else []), y)
    track(sheet, "out", followers["out"] + sources["out"], ROW_Y + 1)
    track(sheet, "vss", followers["vss"], ROW_Y + 5)
    track(sheet, "vdd", sources["vdd"], ROW_Y + 3)
    track(sheet, "vdum", dummy_sources["vdum"] + dummy_followers["vdum"], ROW_Y + 1)
    track(sheet, "vdd", dummy_sources["vdd"], ROW_Y + 2)
    track(sheet, "vss", dummy_followers["vss"], ROW_Y + 5)

    # met4 lines for the mirror gates and the dummy's input
    left_pg, right_pg, dummy_xdf = source_x + 9, dummy_source_x + 9, dummy_follower_x + 2
    line(sheet, "pg", [left_pg, right_pg], PG_Y)
    line(sheet, "xdf", [centre, dummy_xdf], XDF_Y)

    # inner trunks
    below, above = ROW_Y - BAR, ROW_Y + input_w + BAR
    well_tap, top_tap = WELL_TAP_Y + TAP_HEIGHT / 2, TOP_TAP_Y + TAP_HEIGHT / 2
    lower_tap, upper_tap = LOWER_TAP_Y + TAP_HEIGHT / 2, UPPER_TAP_Y + TAP_HEIGHT / 2
    trunk(sheet, "foldd", centre, cascode_tracks["foldd"], input_tracks["foldd"])
    for x in fold_x:
        trunk(sheet, "fold", x, cascode_tracks["fold"], input_tracks["fold"])
    trunk(sheet, "in", centre + 3, below, above)
    trunk(sheet, "loadd", loadd_x, upper_tracks["loadd"], load_tracks["loadd"])
    trunk(sheet, "load", load_middle + 4, upper_tracks["load"], load_tracks["load"])
    for x in (EDGE + 20, EDGE + 100, sink_right - 100, sink_right - 20):
        trunk(sheet, "vss", x, lower_tap, upper_tap)
    for x in (follower_x, dummy_follower_x):
        trunk(sheet, "vss", x + 3.5, upper_tap, ROW_Y + 5)
    trunk(sheet, "vdd", vdd_x, well_tap, top_tap)
    trunk(sheet, "vdd", source_x + 4, well_tap, ROW_Y + 3)
    trunk(sheet, "vdd", dummy_source_x + 4, well_tap, ROW_Y + 2)
    for x in (left_pg, right_pg):
        trunk(sheet, "pg", x, below, PG_Y)
    trunk(sheet, "xdf", dummy_xdf, below, XDF_Y)

    # trunks to the pins
    pin(sheet, pins, "vss", centre - 15, lower_tap)
    pin(sheet, pins, "vcn", centre - 9, CASCODE_Y - BAR)
    pin(sheet, pins, "vbn", centre - 6, SINK_Y - BAR)
    pin(sheet, pins, "in", centre - 3, below)
    pin(sheet, pins, "xdf", centre, above)
    pin(sheet, pins, "vdd", centre + 15, well_tap)
    pin(sheet, pins, "xa", xa_x, cascode_tracks["xa"])
    pin(sheet, pins, "xda", xda_x, cascode_tracks["xda"])
    pin(sheet, pins, "vbpc", load_middle, below)
    pin(sheet, pins, "pg", pg_x, LOAD_Y - BAR)
    pin(sheet, pins, "xf", follower_x + 2, below)
    pin(sheet, pins, "out", follower_x + 5, ROW_Y + 1)
    pin(sheet, pins, "vdum", dummy_follower_x + 5, ROW_Y + 1)

    box(cell, BOUNDARY, 0, 0, sink_right + EDGE, HEIGHT)
    if labels:
        label_pins(cell, pins)

    return cell, pins


if __name__ == "__main__":
    write_piece(draw, sys.argv[1:])
