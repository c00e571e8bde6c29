"""Tests of the run of the kit's KLayout deck with its front-end rules on."""

from collections import Counter

import gdstk
import pytest

from layout import csa_core, front_end_rules, resistors
from layout.kit import LI, LICON, NPC, POLY, POLY_RES, box


def one_leg(path, draw):
    library = gdstk.Library()
    cell = library.new_cell("leg")
    draw(cell)
    library.write_gds(path)
    return path


def contact_at_the_end(cell):
    """A 0.35 um leg whose contacts sit at the poly's ends, the nitride cut 0.095 um past them."""
    x, y, top = 0.0, 2.08, 12.08
    box(cell, POLY, x - 0.175, y - 2.08, x + 0.175, top + 2.08)
    box(cell, POLY_RES, x - 0.175, y, x + 0.175, top)
    box(cell, NPC, x - 0.27, y - 2.175, x + 0.27, top + 2.175)
    for end in (y - 2.08, top + 0.08):
        box(cell, LICON, x - 0.095, end, x + 0.095, end + 2.0)
    box(cell, LI, x - 0.175, y - 2.08, x + 0.175, y + 0.08)
    box(cell, LI, x - 0.175, top - 0.08, x + 0.175, top + 2.08)


def test_the_drawn_core_has_no_poly_contact_markers(tmp_path):
    library = gdstk.Library()
    print("drawing csa_core", flush=True)
    csa_core.draw(library)
    library.write_gds(tmp_path / "csa_core.gds")
    found = front_end_rules.run(tmp_path / "csa_core.gds", tmp_path)
    print("markers of the kit's deck, front-end rules on:", dict(sorted(found.items())))
    assert [found[rule] for rule in front_end_rules.RULES] == [0, 0]


def test_contacts_at_the_heads_ends_are_marked_and_the_kits_form_is_not(tmp_path):
    (tmp_path / "bad").mkdir()
    (tmp_path / "good").mkdir()
    bad = front_end_rules.run(one_leg(tmp_path / "bad.gds", contact_at_the_end), tmp_path / "bad")
    good = front_end_rules.run(one_leg(tmp_path / "good.gds", lambda cell: resistors.leg(cell, 0.0, 2.08, 0.35, 10.0)), tmp_path / "good")
    print("contact at the end", dict(bad), "kit's form", dict(good))
    assert bad["licon.15"] == 2 and bad["licon.8"] == 2
    assert good["licon.15"] == 0 and good["licon.8"] == 0


def test_the_command_fails_on_a_marker_of_either_rule_and_only_then(monkeypatch):
    for found, code in (({"licon.8": 2}, 1), ({"licon.15": 1}, 1), ({"licon.7": 102, "m3.3ab": 215}, 0)):
        monkeypatch.setattr(front_end_rules, "run", lambda gds, folder, found=found: Counter(found))
        assert front_end_rules.main(["core.gds"]) == code, found


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(front_end_rules.DeckError, match="no layout"):
        front_end_rules.run(tmp_path / "absent.gds", tmp_path)


def test_a_deck_without_its_switch_fails():
    with pytest.raises(front_end_rules.DeckError, match="FEOL"):
        front_end_rules.front_end_deck("BEOL    = true\nthreads(4)\n")
    assert "FEOL    = true" in front_end_rules.front_end_deck("FEOL    = false\nthreads(4)\n")


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>licon.8</name></category>
  {more}
 </categories>
 <items>
  <item><category>'licon.8'</category></item>
  <item><category>'{rule}'</category></item>
 </items>
</report-database>
"""


def test_markers_are_counted_by_rule(tmp_path):
    report = tmp_path / "report.xml"
    report.write_text(REPORT.format(more="<category><name>licon.15</name></category>", rule="licon.8"))
    assert front_end_rules.markers(report) == {"licon.8": 2}


def test_a_report_without_a_rule_or_with_an_unknown_one_fails(tmp_path):
    report = tmp_path / "report.xml"
    report.write_text(REPORT.format(more="", rule="licon.8"))
    with pytest.raises(front_end_rules.DeckError, match="licon.15"):
        front_end_rules.markers(report)
    report.write_text(REPORT.format(more="<category><name>licon.15</name></category>", rule="poly.99"))
    with pytest.raises(front_end_rules.DeckError, match="unknown"):
        front_end_rules.markers(report)


def test_a_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(front_end_rules.DeckError, match="unreadable"):
        front_end_rules.markers(tmp_path / "absent.xml")
    (tmp_path / "garbled.xml").write_text("<report-database><items>")
    with pytest.raises(front_end_rules.DeckError, match="unreadable"):
        front_end_rules.markers(tmp_path / "garbled.xml")
    (tmp_path / "empty.xml").write_text("<report-database/>")
    with pytest.raises(front_end_rules.DeckError, match="categories"):
        front_end_rules.markers(tmp_path / "empty.xml")
