"""Peaking-time spread by term"""

import argparse
import math
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

from . import crossings
from .waves import WaveError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "spread"
SHORT, LONG = "ss_low_cold_1v9", "ff_high_hot_1v7"
WINDOWS = {"slow": (1.4, 2.6), "fast": (0.7, 1.3)}

# each term as the end point against the point that differs from it in one axis
TERMS = [
    ("supply, 1.7 against 1.9 V", "ss_low_cold_1v7", "ff_high_hot_1v9"),
    ("transistor corner with the leg width, against tt", "tt_low_cold_1v9", "tt_high_hot_1v7"),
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
               "--samples", "0", "--out", str(OUT)]
    print(f"running {bench} at {len(points)} points", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures, _ = crossings.parse(done.stdout)
    for mode in crossings.MODES:
        if any(point not in figures.get(mode, {}).get(bench, {}) for point in points):
            raise SpreadError(f"{bench} printed no {mode} figures for every point:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return {mode: figures[mode][bench] for mode in crossings.MODES}


def run_folder(point, mode):
    return OUT / "spec" / "pulse" / (point if mode == "slow" else f"{point}_fast_1")


def table(mode, pulse, loop):
    """The spread's terms in one mode, as the document's text."""
    low, high = WINDOWS[mode]
    rise = {point: rise_ns(*(column(read_table(run_folder(point, mode) / "pulse.txt"), name)
                             for name in ("time", "v(xdut.csa)"))) for point in (SHORT, LONG)}
    peaking = {point: figures["peaking_us"] for point, figures in pulse.items()}
    short, long = peaking[SHORT], peaking[LONG]
    rows = [["span", f"{short:.4f} us at {SHORT}", f"{long:.4f} us at {LONG}"],
            ["margin to the window", f"{100 * (short / low - 1):.2f} %", f"{100 * (1 - long / high):.2f} %"]]
    for name, short_other, long_other in TERMS:
        at_short, at_long = stretch(short, peaking[short_other], long, peaking[long_other])
        rows.append([name, f"{at_short:+.2f} %", f"{at_long:+.2f} %"])
    delays = {point: crossover_delay_ns([loop[point][f"unity_gain_int{k}_mhz"] for k in range(1, 5)]) for point in (SHORT, LONG)}
    rows.append(["integrator crossover delay, sum of 1/(2 pi f)", f"{delays[SHORT]:.1f} ns", f"{delays[LONG]:.1f} ns"])
    rows.append(["CSA 10 to 90 % rise", f"{rise[SHORT]:.1f} ns", f"{rise[LONG]:.1f} ns"])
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
        points = [SHORT, LONG] + [name for _, short, long in TERMS for name in (short, long)]
        pulse = simulate("pulse", points)
        loop = simulate("integrator_loop", [SHORT, LONG])
        document = crossings.DOCUMENT.read_text()
        for mode in crossings.MODES:
            text = table(mode, pulse[mode], loop[mode])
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
