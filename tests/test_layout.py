"""Tests of the layout script."""

import gdstk

from layout import csa_core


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
