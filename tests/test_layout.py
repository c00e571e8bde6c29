"""Tests of the layout script."""

import gdstk
import pytest

from layout import csa_core, kit, transistors


def test_clashes_finds_two_nets_side_by_side():
    found = [("in", 10.0, 11.0, 0.0, 20.0), ("xf", 11.5, 12.5, 5.0, 25.0)]
    assert csa_core.clashes(found) == [("in", "xf")]
    assert csa_core.clashes(list(reversed(found))) == [("xf", "in")]


def test_clashes_allows_one_net_and_stacked_stubs():
    assert csa_core.clashes([("in", 10.0, 11.0, 0.0, 20.0), ("in", 10.5, 11.5, 0.0, 20.0)]) == []
    assert csa_core.clashes([("in", 10.0, 11.0, 0.0, 5.0), ("xf", 10.0, 11.0, 7.0, 12.0)]) == []


def test_core_labels_every_port_once():
    library = gdstk.Library()
    print("drawing csa_core", flush=True)
    top = csa_core.draw(library)
    names = [label.text for label in top.labels]
    assert sorted(names) == sorted(csa_core.PORTS)


def rows():
    library = gdstk.Library()
    print("drawing the transistor rows", flush=True)
    cell, _ = transistors.draw(library)
    return cell


def layer(cell, pair):
    return cell.get_polygons(layer=pair[0], datatype=pair[1])


def enclosed(shapes, ring, point):
    """The bounding box of the part of shapes, less the ring, that holds the point."""
    for part in gdstk.boolean(shapes, ring, "not"):
        if part.contain(point):
            return part.bounding_box()
    return None


def input_well(cell):
    (x0, _), (x1, _) = cell.bounding_box()
    middle = ((x0 + x1) / 2, transistors.ROW_Y + 10)
    wells = [well for well in layer(cell, kit.NWELL) if well.contain(middle)]
    assert len(wells) == 1
    return wells[0], middle


def test_input_well_holds_only_the_input_row():
    cell = rows()
    well, _ = input_well(cell)
    inside = [shape for shape in layer(cell, kit.DIFF) if all(well.contain(point) for point in shape.points)]
    print(f"{len(inside)} diffusion islands in the input well")
    assert len(inside) == 1
    (x0, y0), (x1, y1) = inside[0].bounding_box()
    assert abs((y1 - y0) - transistors.SIZES["m1"][0] / transistors.SIZES["m1"][2]) < 1e-6


def test_input_well_has_a_closed_n_ring_inside_and_p_ring_outside():
    cell = rows()
    well, middle = input_well(cell)
    taps = layer(cell, kit.TAP)
    ntap = gdstk.boolean(taps, layer(cell, kit.NSDM), "and")
    ptap = gdstk.boolean(taps, layer(cell, kit.PSDM), "and")
    (wx0, wy0), (wx1, wy1) = well.bounding_box()

    # the n+ ring: the part of the well inside it stays clear of the well edge
    (ix0, iy0), (ix1, iy1) = enclosed([well], ntap, middle)
    print("inside the n+ ring", ix0, iy0, ix1, iy1)
    assert wx0 < ix0 and ix1 < wx1 and wy0 < iy0 and iy1 < wy1

    # the p+ ring: the region inside it holds the whole well and no other
    field = gdstk.rectangle((wx0 - 5, wy0 - 5), (wx1 + 5, wy1 + 5))
    (px0, py0), (px1, py1) = enclosed([field], ptap, middle)
    print("inside the p+ ring", px0, py0, px1, py1)
    assert px0 <= wx0 and wx1 <= px1 and py0 <= wy0 and wy1 <= py1
    assert px0 > wx0 - 5 and px1 < wx1 + 5 and py1 < wy1 + 5
    others = [shape.bounding_box() for shape in layer(cell, kit.NWELL) if not shape.contain(middle)]
    assert len(others) >= 3
    assert all(not (px0 < x1 and x0 < px1 and py0 < y1 and y0 < py1) for (x0, y0), (x1, y1) in others)


def test_ring_breaks_are_found():
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (10, 10)), gdstk.rectangle((1, 1), (9, 9)), "not")
    broken = gdstk.boolean(ring, gdstk.rectangle((4, -1), (5, 2)), "not")
    field = gdstk.rectangle((-5, -5), (15, 15))
    assert enclosed([field], ring, (5, 5)) == ((1.0, 1.0), (9.0, 9.0))
    assert enclosed([field], broken, (5, 5)) == ((-5.0, -5.0), (15.0, 15.0))


def test_sink_drain_contacts_sit_at_the_middle_of_the_fingers():
    cell = rows()
    width = transistors.SIZES["m2"][0] / transistors.SIZES["m2"][2]
    low, high = transistors.SINK_Y, transistors.SINK_Y + width
    columns = {}
    for shape in layer(cell, kit.LICON):
        (x0, y0), (x1, y1) = shape.bounding_box()
        if low <= y0 and y1 <= high:
            columns.setdefault(round((x0 + x1) / 2, 3), []).append((y0 + y1) / 2)
    drains = {x: ys for x, ys in columns.items() if max(ys) - min(ys) < width / 2}
    print(f"{len(drains)} sink drains")
    assert len(drains) == transistors.SIZES["copies"] + 1
    for x, ys in drains.items():
        assert abs((min(ys) + max(ys)) / 2 - (low + high) / 2) < 0.01, x


def test_every_other_pmos_shares_one_second_well():
    cell = rows()
    wells = gdstk.boolean(layer(cell, kit.NWELL), [], "or")
    pmos = gdstk.boolean(layer(cell, kit.DIFF), layer(cell, kit.PSDM), "and")
    counts = []
    for well in wells:
        counts.append(sum(all(well.contain(point) for point in island.points) for island in pmos))
    print("p+ islands by well", counts)
    assert sum(counts) == len(pmos)
    assert sorted(counts)[:-1] == [1, 1, 1] and sorted(counts)[-1] > 1


def test_a_unit_too_wide_for_its_row_is_refused(monkeypatch):
    monkeypatch.setitem(transistors.SIZES, "m2", (40.0, 16, 2))
    with pytest.raises(SystemExit, match="m2"):
        rows()
