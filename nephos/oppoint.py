"""Operating-point printout of the charge amplifier."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "oppoint.spice"
BEGIN = "* operating point, typed out by nephos/oppoint.py from cells/csa_core.spice and cells/csa_bias.spice"
END = "* end of operating point"
CHANNEL = "xdut.xcsa"
GRID = "benches/crossings.toml"
RUNS = ROOT / "build" / "signoff" / "crossings.sim.oppoint" / "spec" / "oppoint"

# The cascode has least room when hot with low passives at 1.7 V, and the sink has its
# smallest VDSAT when cold with high passives; the split pairs match these at DC.
EXTREMES = [f"{process}_{passives}_{temp}_1v7" for process in ("tt", "ss", "ff", "sf", "fs")
            for passives in ("low", "high") for temp in ("cold", "hot")]
FOLD = {"sink": "xm2_1", "cascode": "xm3_1"}
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
PRINTED = re.compile(rf"^op (\w+): id {NUMBER} uA, vds {NUMBER} V, vdsat {NUMBER} V, margin {NUMBER} mV$")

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


class OppointError(Exception):
    pass


def fold_margins(text):
    """VDS minus VDSAT of one folding sink and one cascode unit, in mV, from one printout."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "op":
            continue
        name = words[1].rstrip(":")
        role = next((role for role, device in FOLD.items() if device == name), None)
        if role is None:
            continue
        match = PRINTED.match(line.strip())
        if not match:
            raise OppointError(f"unreadable line for {name}: {line.strip()!r}")
        found[role] = 1000 * (float(match[3]) - float(match[4]))
    missing = [FOLD[role] for role in FOLD if role not in found]
    if missing:
        raise OppointError(f"no line for {', '.join(missing)}")
    return found


def worst(margins):
    """The point with the least margin for each device, as (point, mV)."""
    if not margins:
        raise OppointError("no points")
    return {role: min(((point, found[role]) for point, found in margins.items()), key=lambda item: item[1])
            for role in FOLD}


def table(margins):
    rows = ["| point | sink VDS - VDSAT (mV) | cascode VDS - VDSAT (mV) |", "|---|---|---|"]
    for point, found in margins.items():
        rows.append(f"| {point} | {found['sink']:.0f} | {found['cascode']:.0f} |")
    least = worst(margins)
    rows.append("| least | " + " | ".join(f"{value:.0f} at {point}" for point, value in least.values()) + " |")
    return "\n".join(rows)


def run_points(points, jobs):
    """Margins at grid points, from signoff sim on the schematic."""
    command = ["signoff", "sim", GRID, "oppoint", "--corner", ",".join(points), "--schematic", "-j", str(jobs)]
    print(f"running the operating point at {len(points)} grid points on the schematic", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise OppointError(f"signoff sim failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    margins = {}
    for point in points:
        log = RUNS / point / "run.log"
        if not log.exists():
            raise OppointError(f"no printout at {point}")
        try:
            margins[point] = fold_margins(log.read_text())
        except OppointError as error:
            raise OppointError(f"{point}: {error}") from None
    return margins


def write_deck(check):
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="type out the operating-point deck, or print the folding margins")
    parser.add_argument("--check", action="store_true", help="only compare the deck with the cells")
    commands = parser.add_subparsers(dest="command")
    margins = commands.add_parser("margins", help="sink and cascode margins at grid points")
    margins.add_argument("--points", help="grid points with commas, by default the extremes")
    margins.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.command != "margins":
        return write_deck(args.check)

    points = args.points.split(",") if args.points else EXTREMES
    try:
        print(table(run_points(points, args.jobs)))
    except OppointError as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
