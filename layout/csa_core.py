# Charge amplifier and pole-zero core

import sys
from pathlib import Path

import gdstk

from . import capacitors, resistors, transistors
from .kit import MET2, MET3, VIA2, box, label, snap

PORTS = "in xa xf xda xdf out pz vdum pg vbn vcn vbpc vdd vss".split()

# channel between the transistor rows and the passives, one met3 track a net
TRACKS = ["vss", "xda", "xa", "in", "out", "pz", "xf"]
TRACK_PITCH = 2.0
TRACK_WIDTH = 1.0
CHANNEL_MARGIN = 3.0
PASSIVE_GAP = 6.0
CLEARANCE = 1.0


def moved(pins, dx, dy):
    return {net: [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in shapes] for net, shapes in pins.items()}


def stubs(lower, upper, bottom, top):
    """Vertical met2 from each pin to its net's track, as (net, x0, x1, y0, y1)."""
    track = {net: bottom + CHANNEL_MARGIN + TRACK_PITCH * index for index, net in enumerate(TRACKS)}
    found = []
    for pins, rising in ((lower, True), (upper, False)):
        for net, shapes in pins.items():
            if net not in track:
                continue
            for x0, _, x1, _ in shapes:
                y = track[net]
                found.append((net, x0, x1, bottom, y + TRACK_WIDTH / 2) if rising else (net, x0, x1, y - TRACK_WIDTH / 2, top))
    return track, found


def clashes(found):
    """Stubs of different nets that come closer than the clearance."""
    bad = []
    for index, (net, x0, x1, y0, y1) in enumerate(found):
        for other, u0, u1, v0, v1 in found[index + 1:]:
            if net != other and x0 < u1 + CLEARANCE and u0 < x1 + CLEARANCE and y0 < v1 + CLEARANCE and v0 < y1 + CLEARANCE:
                bad.append((net, other))
    return bad


def draw(lib):
    top = gdstk.Cell("csa_core")
    lib.add(top)
    mos, mos_pins = transistors.draw(lib)
    res, res_pins = resistors.draw(lib)
    cap, cap_pins = capacitors.draw(lib)
    (_, _), (mos_width, mos_height) = mos.bounding_box()
    (_, _), (res_width, _) = res.bounding_box()
    (_, _), (cap_width, _) = cap.bounding_box()
    channel = 2 * CHANNEL_MARGIN + TRACK_PITCH * (len(TRACKS) - 1) + TRACK_WIDTH
    upper_y = mos_height + channel

    # slide the passives out from the centre until no two stubs of different nets meet
    middle = (mos_width - res_width - PASSIVE_GAP - cap_width) / 2
    for step in range(400):
        res_x = snap(middle + 0.5 * ((step + 1) // 2) * (-1) ** step)
        cap_x = snap(res_x + res_width + PASSIVE_GAP)
        upper = moved(res_pins, res_x, upper_y)
        for net, shapes in moved(cap_pins, cap_x, upper_y).items():
            upper.setdefault(net, []).extend(shapes)
        track, found = stubs(mos_pins, upper, mos_height, upper_y)
        if not clashes(found):
            break
    else:
        raise SystemExit("no placement of the passives keeps the channel's stubs apart")
    print(f"passives at x {res_x} and {cap_x}", flush=True)

    top.add(gdstk.Reference(mos, (0, 0)))
    top.add(gdstk.Reference(res, (res_x, upper_y)))
    top.add(gdstk.Reference(cap, (cap_x, upper_y)))

    # draw stubs, tracks and their vias
    spans = {}
    for net, x0, x1, y0, y1 in found:
        box(top, MET2, x0, y0, x1, y1)
        y = track[net]
        middle = (x0 + x1) / 2
        box(top, VIA2, middle - 0.1, y - 0.1, middle + 0.1, y + 0.1)
        low, high = spans.get(net, (x0, x1))
        spans[net] = (min(low, x0), max(high, x1))
    for net, (x0, x1) in spans.items():
        box(top, MET3, x0, track[net] - TRACK_WIDTH / 2, x1, track[net] + TRACK_WIDTH / 2)

    # label every port on its first pin
    labelled = {}
    for pins in (mos_pins, upper):
        for net, shapes in pins.items():
            if net in PORTS and net not in labelled:
                labelled[net] = shapes[0]
    missing = [net for net in PORTS if net not in labelled]
    if missing:
        raise SystemExit(f"ports without a pin: {', '.join(missing)}")
    for net, (x0, y0, x1, y1) in labelled.items():
        label(top, net, x0, y0, x1, y1)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    target = Path(argv[0] if argv else "build/gds/csa_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    top = draw(library)
    library.write_gds(target)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {top.name} to {target}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
