"""Peaking-time spread by term"""

import argparse
import math
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

from . import crossings, decks
from .waves import WaveError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "spread"
WINDOWS = {"slow": (1.4, 2.6), "fast": (0.7, 1.3)}
GRID_RUNS = ROOT / "build" / "crossings" / "rows"

# each term as the end point against the point that differs from it in one axis
TERMS = [
    ("supply, 1.7 against 1.9 V", lambda point: point[:-3] + {"1v7": "1v9", "1v9": "1v7"}[point[-3:]]),
    ("transistor corner with the leg width, against tt", lambda point: "tt" + point[2:]),
]
WIDTHS = [(0.35, "Rf"), (0.69, "Rpz, Rz"), (2.85, "Rin, Ri, divider, bias resistor")]
POLYCD = {"ss": 5.5e-9, "ff": -5.5e-9}


class SpreadError(RuntimeError):
    pass


def stretch(short_end, short_other, long_end, long_other):
    """How far each end lies beyond its neighbour, in %, positive when the term widens the spread."""
    values = (short_end, short_other, long_end, long_other)
    if any(not value > 0 for value in values):
        raise SpreadError(f"peaking times must be positive, got {values}")
    return 100 * (short_other / short_end - 1), 100 * (long_end / long_other - 1)


def width_offset_pct(width, polycd):
    """Change of a res_high_po body against tt for the kit's width offset at one corner."""
    if width <= 0:
        raise SpreadError(f"width {width} um")
    nominal = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    return 100 * (nominal / (nominal + 2e6 * polycd + 2 * polycd) - 1)


def crossover_delay_ns(crossings_mhz):
    """Sum of 1/(2 pi f) over the integrators' loop crossovers, the delay scale of the opamps."""
    if not crossings_mhz or any(not value > 0 for value in crossings_mhz):
        raise SpreadError(f"loop crossovers must be positive, got {crossings_mhz}")
    return sum(1e3 / (2 * math.pi * value) for value in crossings_mhz)


def rise_ns(time, values, low=0.1, high=0.9):
    """10 to 90% rise time of a step from its first sample to its largest excursion."""
    time = np.asarray(time, dtype=float)
    step = np.asarray(values, dtype=float)
    if time.size < 3 or time.shape != step.shape:
        raise SpreadError("the step needs equal time and value arrays of three or more samples")
    step = step - step[0]
    top = int(np.argmax(np.abs(step)))
    if step[top] == 0:
        raise SpreadError("the signal never leaves its first value")
    rising = step[:top + 1] / step[top]
    instants = []
    for level in (low, high):
        index = int(np.argmax(rising >= level))
        instants.append(np.interp(level, rising[index - 1:index + 1], time[index - 1:index + 1]))
    return (instants[1] - instants[0]) * 1e9


def simulate(bench, points):
    """Figures of one testbench at the points in both modes, from one signoff sim call."""
    command = ["signoff", "sim", "benches/crossings.toml", bench, "--corner", ",".join(points), "-j", "4",
               "--samples", "0", "--out", str(OUT / bench)]
    print(f"running {bench} at {len(points)} points", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures, _ = crossings.parse(done.stdout)
    for mode in crossings.MODES:
        if any(point not in figures.get(mode, {}).get(bench, {}) for point in points):
            raise SpreadError(f"{bench} printed no {mode} figures for every point:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return {mode: figures[mode][bench] for mode in crossings.MODES}


def ends(peaking):
    """The grid points of the shortest and the longest peaking time of one mode."""
    if not peaking:
        raise SpreadError("no peaking times to find the ends in")
    return min(peaking, key=peaking.get), max(peaking, key=peaking.get)


def grid_ends(path=GRID_RUNS / "crossings.log"):
    """Each mode's ends, from the pulse figures of the last make crossings."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SpreadError(f"run make crossings first: {error}") from None
    # only the pulse lines, since another testbench of the run may have lost a run that a resume replaced
    figures, _ = crossings.parse("\n".join(line for line in text.splitlines() if line.startswith("pulse ")))
    found = {}
    for mode in crossings.MODES:
        pulse = figures.get(mode, {}).get("pulse", {})
        if len(pulse) < 100:
            raise SpreadError(f"the grid run holds {len(pulse)} {mode} pulses, not the whole grid")
        found[mode] = ends({point: values["peaking_us"] for point, values in pulse.items()})
    return found


def run_folder(point, mode):
    return decks.run_folder(OUT / "pulse" / "spec" / "pulse", point, mode == "fast")


def table(mode, pulse, loop, short_point, long_point):
    """The spread's terms in one mode, as the document's text."""
    low, high = WINDOWS[mode]
    rise = {point: rise_ns(*(column(read_table(run_folder(point, mode) / "pulse.txt"), name)
                             for name in ("time", "v(xdut.csa)"))) for point in (short_point, long_point)}
    peaking = {point: figures["peaking_us"] for point, figures in pulse.items()}
    short, long = peaking[short_point], peaking[long_point]
    rows = [["span", f"{short:.4f} us at {short_point}", f"{long:.4f} us at {long_point}"],
            ["margin to the window", f"{100 * (short / low - 1):.2f} %", f"{100 * (1 - long / high):.2f} %"]]
    for name, neighbour in TERMS:
        at_short, at_long = stretch(short, peaking[neighbour(short_point)], long, peaking[neighbour(long_point)])
        rows.append([name, f"{at_short:+.2f} %", f"{at_long:+.2f} %"])
    delays = {point: crossover_delay_ns([loop[point][f"unity_gain_int{k}_mhz"] for k in range(1, 5)])
              for point in (short_point, long_point)}
    rows.append(["integrator crossover delay, sum of 1/(2 pi f)", f"{delays[short_point]:.1f} ns",
                 f"{delays[long_point]:.1f} ns"])
    rows.append(["CSA 10 to 90 % rise", f"{rise[short_point]:.1f} ns", f"{rise[long_point]:.1f} ns"])
    for width, legs in WIDTHS:
        rows.append([f"res_high_po width offset at w {width:g} um ({legs}), kit formula",
                     f"{width_offset_pct(width, POLYCD['ss']):+.2f} % of R at ss", f"{width_offset_pct(width, POLYCD['ff']):+.2f} % at ff"])
    text = crossings.rst(["term", "short end", "long end"], rows)
    return (f"Made by ``make spread`` at commit {crossings.commit()} on {date.today().isoformat()}, extracted core, "
            f"{mode} mode, ratio {long / short:.4f} against {high / low:.4f}.\n\n{text}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the peaking-time spread by term in both modes")
    parser.parse_args(argv)
    try:
        found = grid_ends()
        for mode, (short, long) in found.items():
            print(f"{mode} mode: shortest peaking at {short}, longest at {long}", flush=True)
        ends_points = sorted({point for pair in found.values() for point in pair})
        points = sorted(set(ends_points) | {neighbour(point) for point in ends_points for _, neighbour in TERMS})
        pulse = simulate("pulse", points)
        loop = simulate("integrator_loop", ends_points)
        document = crossings.DOCUMENT.read_text()
        for mode in crossings.MODES:
            text = table(mode, pulse[mode], loop[mode], *found[mode])
            print(text)
            document = crossings.write_section(document, crossings.section(mode, "spread", "extracted"), text)
    except (SpreadError, WaveError, crossings.CrossingError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    crossings.DOCUMENT.write_text(document)
    print(f"wrote {crossings.DOCUMENT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
