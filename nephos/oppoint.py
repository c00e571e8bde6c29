"""Operating-point printout of the charge amplifier."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "oppoint.spice"
BEGIN = "* operating point, typed out by nephos/oppoint.py from cells/csa_core.spice and cells/csa_bias.spice"
END = "* end of operating point"
CHANNEL = "xdut.xcsa"

# leaves of csa_pz, their instance and the channel's names of their ports
LEAVES = {
    "csa_core": ("xcore", {"in": "in", "out": "xdut.csa", "pz": "xdut.pz", "xa": "x", "xf": "x", "xda": "xd", "xdf": "xd"}),
    "csa_bias": ("xbias", {"ib": "xdut.ib_fe", "ref1": "xdut.ref1", "vref": "vref", "xdf": "xd"}),
}


def devices(text, cell):
    """Ports and MOS instances of one leaf, one instance per group of identical units."""
    body = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", text, re.S | re.M)
    if not body:
        raise SystemExit(f"no subcircuit {cell}")
    found, seen = [], set()
    for line in body[2].splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].startswith("xm"):
            continue
        group = re.sub(r"_\d+$", "", words[0])
        if group not in seen:
            seen.add(group)
            found.append((words[0], words[5], words[1:5]))
    return body[1].split(), found


def node(net, cell, ports):
    """A net of a leaf as the channel testbench sees it."""
    instance, outside = LEAVES[cell]
    if net in outside:
        name = outside[net]
        return name if name in ("in", "vref") or name.startswith("xdut.") else f"{CHANNEL}.{name}"
    return f"{CHANNEL}.{net}" if net in ports else f"{CHANNEL}.{instance}.{net}"


def block(cell, text, printed):
    ports, found = devices(text, cell)
    instance = LEAVES[cell][0]
    lines = []
    for _, _, terminals in found:
        for net in terminals:
            where = node(net, cell, ports)
            if net not in ("vdd", "vss") and where not in printed:
                printed.add(where)
                lines += [f"let node = v({where})", f'echo "op node {net}: $&node V"']
    for name, model, _ in found:
        device = f"@m.{CHANNEL}.{instance}.{name}.m{model}"
        lines += [
            f"let idev = 1e6 * abs({device}[id])",
            f"let vds = abs({device}[vds])",
            f"let vdsat = abs({device}[vdsat])",
            "let margin = 1000 * (vds - vdsat)",
            f'echo "op {name}: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"',
        ]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    check = "--check" in argv
    deck = DECK.read_text().splitlines()
    if BEGIN not in deck or END not in deck:
        raise SystemExit(f"{DECK}: no operating-point block")
    start, stop = deck.index(BEGIN), deck.index(END)
    printout, printed = [BEGIN], set()
    for cell in LEAVES:
        printout += block(cell, (ROOT / "cells" / f"{cell}.spice").read_text(), printed)
    new = deck[:start] + printout + deck[stop:]
    if check:
        if new != deck:
            print(f"{DECK} is out of date with the cells; run python3 -m nephos.oppoint")
            return 1
        print(f"{DECK} matches the cells")
        return 0
    DECK.write_text("\n".join(new) + "\n")
    print(f"wrote {DECK}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
