"""Extracted wiring capacitance of the drawn core against its budget."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# nets of the extraction budget, in fF; the Rf line's inner nodes share one budget,
# a fifth of the line's own poly capacitance (40 legs of about 7 fF)
BUDGET = {"in": 300.0, "x": 100.0, "fold": 100.0, "foldd": 10.0, "rf line": 56.0}
LINE_MODEL = "sky130_fd_pr__res_high_po_0p35"


class ParasiticError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnu]?)", text.lower())
    if not match:
        raise ParasiticError(f"unreadable capacitance {text!r}")
    return float(match[1]) * {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}[match[2]]


def wiring(text):
    """Capacitance on each net in fF, a coupling capacitor counted on both of its nets."""
    body = re.search(r"(?ms)^\.subckt (\S+) (.*?)$(.*?)^\.ends", text)
    if not body:
        raise ParasiticError("no subcircuit in the netlist")
    ports, totals, line_nodes = body[2].split(), {}, set()
    for line in body[3].splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "cC":
            if len(words) < 4:
                raise ParasiticError(f"unreadable line {line!r}")
            for net in set(words[1:3]):
                totals[net] = totals.get(net, 0.0) + value(words[3])
        elif words[0][0] in "xX" and LINE_MODEL in words:
            line_nodes.update(words[1:3])
    if not totals:
        raise ParasiticError("the netlist holds no capacitor")
    inner = line_nodes - set(ports)
    return totals, inner


def report(text):
    totals, inner = wiring(text)
    if not inner:
        raise ParasiticError("no inner node of the Rf line found")
    figures = {net: totals.get(net, 0.0) for net in ("in", "fold", "foldd")}

    # x is two ports of the drawn core, joined one level up
    figures["x"] = totals.get("xa", 0.0) + totals.get("xf", 0.0)
    figures["rf line"] = sum(totals.get(node, 0.0) for node in inner)
    return figures, len(inner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the drawn core's wiring capacitance with its budget")
    parser.add_argument("netlist", nargs="?", type=Path, default=ROOT / "build" / "extracted" / "csa_core.spice")
    args = parser.parse_args(argv)
    try:
        figures, nodes = report(args.netlist.read_text())
    except (OSError, ParasiticError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    print(f"wiring capacitance of {args.netlist} ({nodes} inner nodes on the Rf line)")
    print("| net | extracted (fF) | budget (fF) |")
    print("|---|---|---|")
    for net in BUDGET:
        print(f"| {net} | {figures[net]:.1f} | {BUDGET[net]:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
