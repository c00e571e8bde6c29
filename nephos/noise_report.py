"""Equivalent noise charge by source at one corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, post
from .corners import corners, header, pdk_root, run_ngspice
from .decks import rewrite
from .waves import read_table

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "csa_core", "csa_bias", "integrator", "channel"]
EXTRACTED = ROOT / "build" / "extracted"


def cell_file(cell, extracted):
    """A cell's netlist, the drawn core's as extracted where asked."""
    if not (extracted and cell == "csa_core"):
        return ROOT / "cells" / f"{cell}.spice"
    path = EXTRACTED / "csa_core.spice"
    if not path.exists():
        raise SystemExit(f"no extracted netlist {path}; run make extract first")
    return path


def deck(corner_header, extracted=False):
    """The noise testbench with the models inlined and a per-device summary."""
    def summary(line):
        if line.startswith("noise "):
            return [line + " 1", "setplot noise2", "print all", "setplot noise1"]
        return [line]

    text = (ROOT / "benches" / "noise.spice").read_text()
    cells = [f".include {cell_file(cell, extracted)}" for cell in CELLS]
    return rewrite(text, [corner_header], cells, edit=summary)


def contributions(log_text):
    """Integrated output noise of each device, from the noise2 printout."""
    totals = {}
    for line in log_text.splitlines():
        match = re.match(r"onoise_total[._](\S+)\s*=\s*(\S+)", line.strip())
        if match:
            totals[match[1]] = float(match[2])
    if not totals:
        raise measure.MeasureError("the log holds no per-device noise summary")

    # keep device totals, drop their generator parts (name_thermal, name.1overf ...)
    devices = {}
    for name in sorted(totals, key=len):
        if not any(name.startswith(device + "_") or name.startswith(device + ".") for device in devices):
            devices[name] = totals[name]
    return devices


def extracted_devices(text):
    """Model and size of each device of an extracted netlist, by instance name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            sizes = [word for word in words if word.split("=")[0] in ("w", "l")]
            if model:
                found[words[0].lower()] = " ".join([model.replace("sky130_fd_pr__", "")] + sizes)
    return found


def group(name, drawn=None):
    """Block and device of a noise source, with repeated legs folded together.

    Extraction numbers the drawn core's devices, so these fold by model and size."""
    path = name.split(".")
    instances = [part for part in path if part.startswith("x")]
    if not instances:
        return name
    if drawn and instances[:3] == ["xdut", "xcsa", "xcore"] and len(instances) > 3 and instances[3] in drawn:
        return f"xdut.xcsa.xcore {drawn[instances[3]]}"

    # fold resistor legs and strings (xrf12, xrd3_h), keep transistor units by device
    last = instances[-1]
    if last.startswith("xr"):
        last = re.sub(r"\d*(_(\d+|h))?$", "", last) + "*"
    else:
        last = re.sub(r"\d+$", "*", last)
    return ".".join(instances[:-1] + [last])


def report(folder, drawn=None):
    log = (folder / "noise.log").read_text()
    devices = contributions(log)
    total, noise_rms = post.enc(read_table(folder / "noise.txt"), read_table(folder / "noise_pulse.txt"))
    per_electron = noise_rms / total

    groups = {}
    for name, value in devices.items():
        key = group(name, drawn)
        groups[key] = groups.get(key, 0.0) + value ** 2
    rows = sorted(((np.sqrt(power) / per_electron, key) for key, power in groups.items()), reverse=True)
    check_sum(rows, total)
    return rows, total


def check_sum(rows, total, tolerance=0.01):
    """The sources must add in quadrature to the integrated total, or a source is missing."""
    summed = float(np.sqrt(sum(enc ** 2 for enc, _ in rows)))
    if not rows or abs(summed / total - 1) > tolerance:
        raise measure.MeasureError(f"the sources add up to {summed:.1f} e-, the total is {total:.1f} e-")
    return summed


def main(argv=None):
    parser = argparse.ArgumentParser(description="break the channel's equivalent noise charge down by source")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--top", type=int, default=25)
    parser.add_argument("--extracted", action="store_true", help="use the drawn core's extracted netlist")
    parser.add_argument("-o", "--output", type=Path, default=Path("build/noise"))
    args = parser.parse_args(argv)
    root = pdk_root()
    table = corners()
    if args.corner not in table:
        raise SystemExit(f"unknown corner {args.corner}")

    folder = args.output / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise.spice").write_text(deck(header(table[args.corner], root), args.extracted))
    print(f"running noise at {args.corner} in {folder}", flush=True)
    run_ngspice(folder, "noise.spice", "noise.log")
    drawn = extracted_devices(cell_file("csa_core", True).read_text()) if args.extracted else None
    try:
        rows, total = report(folder, drawn)
    except (measure.MeasureError, OSError, ValueError) as error:
        raise SystemExit(f"noise report: {error}")

    lines = [f"| source at {args.corner} | e- rms |", "|---|---|"]
    lines += [f"| {key} | {enc:.1f} |" for enc, key in rows[:args.top]]
    rest = np.sqrt(sum(enc ** 2 for enc, _ in rows[args.top:]))
    lines += [f"| {len(rows) - args.top} smaller sources | {rest:.1f} |", f"| total | {total:.1f} |"]
    text = "\n".join(lines) + "\n"
    (folder / "breakdown.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
