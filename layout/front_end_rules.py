"""The kit's full KLayout deck, front-end rules on, for the poly-contact rules
that the sign-off deck (sky130A_mr.drc) does not check.

python -m layout.front_end_rules CELL.gds prints the markers of every rule of
the deck and fails when one of RULES has any.
"""

import os
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

# poly enclosure of a poly contact (0.05 um) and nitride-cut enclosure of it (0.1 um)
RULES = ("licon.8", "licon.15")
SWITCH = "FEOL    = false"
THREADS = "threads(4)"


class DeckError(Exception):
    pass


def kit_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    deck = Path(root) / "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
    if not deck.is_file():
        raise DeckError(f"no KLayout deck at {deck}")
    return deck


def front_end_deck(text):
    """The deck's text with its front-end group switched on and one thread."""
    for line in (SWITCH, THREADS):
        if text.count(line) != 1:
            raise DeckError(f"the kit's deck does not hold {line!r} once")
    return text.replace(SWITCH, "FEOL    = true").replace(THREADS, "threads(1)")


def markers(report):
    """Markers by rule in a KLayout report; every rule of RULES must be in it."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise DeckError(f"unreadable report {report}: {error}") from error
    names = root.findall("./categories/category/name")
    items = root.find("items")
    if root.tag != "report-database" or not names or items is None:
        raise DeckError(f"{report} is not a KLayout report with categories and items")
    declared = {name.text for name in names}
    missing = [rule for rule in RULES if rule not in declared]
    if missing:
        raise DeckError(f"the deck did not run {', '.join(missing)}")
    found = Counter()
    for item in items.findall("item"):
        category = item.findtext("category", "").strip("'")
        if category not in declared:
            raise DeckError(f"marker of an unknown rule {category!r} in {report}")
        found[category] += 1
    return found


def run(gds, folder):
    """Markers by rule of the kit's deck with front-end rules on the given GDS."""
    gds = Path(gds)
    if not gds.is_file():
        raise DeckError(f"no layout at {gds}")
    folder = Path(folder)
    deck = folder / "sky130A_front_end.lydrc"
    deck.write_text(front_end_deck(kit_deck().read_text()))
    report = folder / "report.xml"
    command = ["klayout", "-b", "-rd", f"input={gds.resolve()}", "-rd", f"report={report}", "-r", str(deck)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise DeckError(f"klayout failed ({done.returncode}): {done.stderr[-2000:]}")
    return markers(report)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: python -m layout.front_end_rules CELL.gds")
    with tempfile.TemporaryDirectory() as folder:
        found = run(argv[0], folder)
    for rule, count in sorted(found.items()):
        print(f"{rule}: {count} markers")
    broken = [rule for rule in RULES if found[rule]]
    print(f"{', '.join(RULES)}: " + (f"broken: {', '.join(broken)}" if broken else "no markers"))
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
