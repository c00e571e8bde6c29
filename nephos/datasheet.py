"""Datasheet figures and plots."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, post
from .decks import run_folder
from .pulses import find_pulses, one_pulse, pulse_heights
from .waves import WaveError, column, read_figures, read_table

CAPACITANCES_PF = (5, 10, 15, 20)
STAGES = ["v(xdut.csa)", "v(xdut.pz)", "v(xdut.o1)", "v(xdut.o2)", "v(xdut.o3)", "v(out)"]
RECOVERY_BAND = 4e-3
RECOVERY_HOLD = 20e-6
INL_LIMIT_PCT = 1.0
LEAKAGE_WINDOW = (10e-6, 19.5e-6)
LEVEL_TOLERANCE = 0.1e-3
RUNS = Path("build/signoff")


# fit straight lines

def line_fit(x, y):
    """Least-squares slope, intercept and largest residual of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise measure.MeasureError("a line needs two or more points, one y for each x")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise measure.MeasureError("a line fit input holds a non-finite value")
    if np.unique(x).size < 2:
        raise measure.MeasureError("a line needs two or more distinct x values")
    slope, intercept = np.polyfit(x, y, 1)
    residual = float(np.max(np.abs(y - (slope * x + intercept))))
    return float(slope), float(intercept), residual


def label(number):
    """A number as part of a figure name: 0.4 -> 0p4, -5 -> minus_5."""
    text = f"{abs(number):g}".replace(".", "p")
    return f"minus_{text}" if number < 0 else text


# measure noise against detector capacitance

def enc_point(noise_table, pulse_table):
    """Equivalent noise charge from one noise spectrum and one test pulse."""
    return post.enc(noise_table, pulse_table)[0]


def enc_points(folder):
    folder = Path(folder)
    return [(capacitance, enc_point(read_table(folder / f"noise_{capacitance}pf.txt"),
                                    read_table(folder / f"pulse_{capacitance}pf.txt")))
            for capacitance in CAPACITANCES_PF]


def enc_cdet(folder):
    points = enc_points(folder)
    slope, intercept, residual = line_fit(*zip(*points))
    figures = {f"enc_{capacitance}pf_e": enc for capacitance, enc in points}
    figures |= {"enc_slope_e_per_pf": slope, "enc_intercept_e": intercept, "enc_fit_residual_e": residual}
    return figures


# measure recovery after a large charge

def recovery_time(time, values, arrival, base, band, until, hold=RECOVERY_HOLD):
    """Time from the arrival until the signal stays within band of base up to until.

    The signal must leave the band after the arrival, and must then stay
    inside it for at least hold before until.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    window = (time > arrival) & (time <= until)
    if np.count_nonzero(window) < 3:
        raise measure.MeasureError("no samples between the arrival and the end of the window")
    outside = np.flatnonzero(window & (np.abs(values - base) > band))
    if outside.size == 0:
        raise measure.MeasureError("the signal never leaves the band, so there is nothing to recover from")
    last = time[outside[-1]]
    if until - last < hold:
        raise measure.MeasureError(f"the signal is not back within {band * 1e3:g} mV for {hold * 1e6:g} us before the window ends")
    return float(last - arrival)


def shifted_difference(time, values, shift):
    """The signal less a copy of itself delayed by shift."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if shift <= 0 or shift >= time[-1] - time[0]:
        raise measure.MeasureError("the delay must be positive and inside the record")
    return values - np.interp(time - shift, time, values)


def recovery_events(pulses):
    """The lone small pulse, the lone large pulse and the (large, small) pairs.

    The record must hold a lone small pulse, then a lone large pulse, then
    pairs of a large pulse and the small pulse that follows it.
    """
    if len(pulses) < 4:
        raise measure.MeasureError(f"expected four or more charge pulses, found {len(pulses)}")
    largest = max(charge for charge, _ in pulses)
    large = [charge > 0.5 * largest for charge, _ in pulses]
    pattern = [False, True] + [True, False] * ((len(pulses) - 2) // 2)
    if len(pulses) % 2 or large != pattern:
        raise measure.MeasureError("the pulses are not a lone small one, a lone large one and then large-small pairs")
    small_charge = max(charge for (charge, _), big in zip(pulses, large) if not big)
    if largest < 5 * small_charge:
        raise measure.MeasureError("the large pulses carry less than five times the small ones")
    return pulses[0], pulses[1], list(zip(pulses[2::2], pulses[3::2]))


def recovery(folder):
    table = read_table(Path(folder) / "recovery.txt")
    time = column(table, "time")
    out = column(table, "v(out)")
    pulses = find_pulses(time, column(table, "i(vq)"))
    lone, big, pairs = recovery_events(pulses)
    arrivals = [arrival for _, arrival in pulses] + [time[-1] + 0.6e-6]

    lone_height, _, _ = measure.peak(time, out, lone[1], big[1] - 0.6e-6)
    base = measure.level(time, out, big[1] - 0.5e-6, big[1] - 0.02e-6)
    following = arrivals[arrivals.index(big[1]) + 1]
    figures = {
        "lone_peak_mv": lone_height * 1e3,
        "big_charge_fc": big[0] * 1e15,
        "big_excursion_mv": measure.excursion(time[time < following], out[time < following], big[1]) * 1e3,
        "recovery_us": recovery_time(time, out, big[1], base, RECOVERY_BAND, following - 0.05e-6) * 1e6,
    }

    # Subtract the lone large pulse's response, so that what is left is the small pulse's own.
    for (_, big_arrival), (_, arrival) in pairs:
        until = arrivals[arrivals.index(arrival) + 1] - 0.6e-6
        own = shifted_difference(time, out, big_arrival - big[1])
        height, peak_time, _ = measure.peak(time, own, arrival, until)
        name = f"after_{label(round((arrival - big_arrival) * 1e6))}us"
        figures[f"{name}_peak_mv"] = height * 1e3
        figures[f"{name}_change_pct"] = (height / lone_height - 1) * 100
        figures[f"{name}_level_mv"] = (np.interp(peak_time, time, out) - base) * 1e3
    return figures


# measure the baseline against leakage current

def settled_level(time, values, start, stop, tolerance=LEVEL_TOLERANCE):
    """Mean of a signal between two instants, which must hold within tolerance."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("fewer than two samples in the settling window")
    if np.ptp(values[window]) > tolerance:
        raise measure.MeasureError(f"the signal moves by more than {tolerance * 1e3:g} mV between {start * 1e6:g} and {stop * 1e6:g} us")
    return measure.level(time, values, start, stop)


def leakage_point(table):
    """Leakage current, settled output level and 20 fC peak of one run."""
    time = column(table, "time")
    current = column(table, "i(vleak)")
    mean = float(np.mean(current))
    if np.ptp(current) > 1e-12 + 0.01 * abs(mean):
        raise measure.MeasureError("the leakage current is not steady")
    level = settled_level(time, column(table, "v(out)"), *LEAKAGE_WINDOW)
    charge, arrival = one_pulse(time, column(table, "i(vq)"))
    if arrival <= LEAKAGE_WINDOW[1]:
        raise measure.MeasureError("the test pulse arrives inside the baseline window")
    height, _, _ = measure.peak(time, column(table, "v(out)"), arrival)
    return mean, level, height


def worst(values):
    """The value farthest from zero, keeping its sign."""
    values = list(values)
    if not values:
        raise measure.MeasureError("no value to pick the worst of")
    return max(values, key=abs)


def leakage_figures(points):
    """Figures from (current, level, height) points, one of them at zero current."""
    points = sorted(points)
    idle = [point for point in points if abs(point[0]) < 1e-13]
    if len(idle) != 1:
        raise measure.MeasureError("exactly one run must have no leakage current")
    if len(points) < 3:
        raise measure.MeasureError("leakage needs the idle run and two or more currents")
    _, idle_level, idle_height = idle[0]

    figures = {"baseline_mv": idle_level * 1e3, "peak_mv": idle_height * 1e3}
    for current, level, height in points:
        if abs(current) < 1e-13:
            continue
        name = f"{label(round(current * 1e9, 3))}na"
        figures[f"shift_{name}_mv"] = (level - idle_level) * 1e3
        figures[f"peak_{name}_mv"] = height * 1e3
    currents = [current * 1e9 for current, _, _ in points]
    slope, _, residual = line_fit(currents, [level * 1e3 for _, level, _ in points])
    figures["shift_mv_per_na"] = slope
    figures["shift_fit_residual_mv"] = residual
    figures["peak_change_pct"] = worst((height / idle_height - 1) * 100 for current, _, height in points if abs(current) >= 1e-13)
    return figures


def leakage(folder):
    paths = sorted(Path(folder).glob("leakage_*.txt"))
    if not paths:
        raise WaveError(f"{folder}: no leakage tables")
    return leakage_figures([leakage_point(read_table(path)) for path in paths])


# measure the linear range

def largest_within(charges, inl, limit=INL_LIMIT_PCT):
    """Largest top charge up to which every INL stays at most limit.

    Each INL belongs to the top charge of its fit. The sweep must end beyond
    the limit, or the largest charge would only be a lower bound.
    """
    charges, inl = np.asarray(charges, dtype=float), np.asarray(inl, dtype=float)
    if charges.shape != inl.shape or charges.size == 0:
        raise measure.MeasureError("one INL for each top charge")
    if np.any(np.diff(charges) <= 0):
        raise measure.MeasureError("top charges must rise")
    over = np.flatnonzero(inl > limit)
    if over.size == 0:
        raise measure.MeasureError(f"every top charge stays within {limit:g}%, so the sweep ends too soon")
    if over[0] == 0:
        raise measure.MeasureError(f"even the smallest top charge exceeds {limit:g}%")
    return float(charges[over[0] - 1]), float(inl[over[0] - 1])


def linear_range(folder):
    table = read_table(Path(folder) / "range.txt")
    time = column(table, "time")
    # Lower the pulse threshold, because at the default the 0.4 fC pulse loses its first
    # edge sample beside 50 fC and reads 0.1% low.
    pulses = find_pulses(time, column(table, "i(vq)"), threshold=1e-4)
    if len(pulses) < 4:
        raise measure.MeasureError(f"expected four or more charge pulses, found {len(pulses)}")
    charges, heights = pulse_heights(time, column(table, "v(out)"), column(table, "i(vq)"), threshold=1e-4)
    charges, heights = list(charges), list(heights)
    inl = [measure.inl_pct(charges[:top + 1], heights[:top + 1]) for top in range(2, len(charges))]
    largest, largest_inl = largest_within(charges[2:], inl)

    figures = {f"inl_to_{label(round(charge, 2))}fc_pct": value for charge, value in zip(charges[2:], inl)}
    index = [round(charge, 6) for charge in charges].index(round(largest, 6))
    figures |= {"largest_charge_fc": largest, "inl_pct": largest_inl, "peak_mv": heights[index],
                "largest_peak_mv": max(heights)}

    # take each stage's excursion for the largest charge, up to the next pulse
    arrival = pulses[index][1]
    stop = pulses[index + 1][1] - 0.6e-6
    window = time < stop
    for name in STAGES:
        node = re.fullmatch(r"v\((?:.*\.)?(\w+)\)", name)[1]
        figures[f"swing_{node}_mv"] = measure.excursion(time[window], column(table, name)[window], arrival) * 1e3
    return figures


BENCHES = {
    "enc_cdet": enc_cdet,
    "recovery": recovery,
    "leakage": leakage,
    "range": linear_range,
}


# tabulate the runs

def run_figures(runs=RUNS):
    """Figures of every datasheet run and of the start-up and power runs, by bench and corner."""
    rows = []
    folders = [runs / f"datasheet.sim.{bench}" / "spec" / bench for bench in BENCHES]
    folders += [runs / "nephos.sim.startup" / "spec" / "startup", runs / "nephos.sim.power" / "spec" / "power"]
    for folder in folders:
        for run in sorted(folder.glob("*/post.log")):
            figures = read_figures(run)
            if run.parent.parent.name == "startup":
                figures |= {key: value for key, value in read_figures(run.parent / "run.log").items() if key == "bias_ua"}
            rows += [(folder.name, name, value, run.parent.name, run.parent) for name, value in figures.items()]
    if not rows:
        raise WaveError(f"{runs}: no datasheet runs")
    return rows


def write_table(rows, target):
    lines = ["| bench | figure | value | corner | run folder |", "|---|---|---|---|---|"]
    lines += [f"| {bench} | {name} | {value:.4g} | {corner} | {folder} |" for bench, name, value, corner, folder in rows]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(lines) + "\n")


# draw the plots

def read_breakdown(path):
    """Rows of a noise breakdown table: (source, e- rms), the rest of the sources and the total."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such breakdown")
    sources, rest, total = [], None, None
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 2 or not line.startswith("|") or set(cells[1]) <= set("-") or cells[1] == "e- rms":
            continue
        try:
            value = float(cells[1])
        except ValueError:
            raise WaveError(f"{path}: unreadable value in row {line.strip()}") from None
        if cells[0] == "total":
            total = value
        elif re.fullmatch(r"\d+ smaller sources", cells[0]):
            rest = (cells[0], value)
        else:
            sources.append((cells[0], value))
    if not sources or total is None:
        raise WaveError(f"{path}: no sources or no total")
    if total <= 0 or any(value < 0 for _, value in sources):
        raise WaveError(f"{path}: a negative noise or a total that is not positive")
    if np.sqrt(sum(value ** 2 for _, value in sources) + (rest[1] ** 2 if rest else 0)) > total * 1.05:
        raise WaveError(f"{path}: the sources add up to more than the total in quadrature")
    return sources, rest, total


CORE_DEVICES = {
    "res_high_po_0p35 l=200": "Rf",
    "pfet_01v8 w=20 l=0.5": "input PMOS",
    "nfet_01v8 w=14.4 l=16": "folding-node sinks",
    "res_high_po_0p69 l=30.73": "Rpz",
    "pfet_01v8 w=1.25 l=2": "folded-branch loads",
    "nfet_01v8 w=4 l=2": "folding cascodes",
    "pfet_01v8_lvt w=10 l=0.5": "CSA followers",
}
BIAS_DEVICES = {
    "xrd*": "divider, upper",
    "xrv*": "divider, lower",
    "xrb*": "sink gate filter R",
    "xrg*": "mirror gate filter R",
    "xrc*": "cascode-gate filter R",
    "xmrm": "cascode-gate replica reference",
    "xmpm": "cascode-gate replica mirror",
    "xmpcn": "cascode-gate replica feed",
    "xmrs": "cascode-gate replica sink",
    "xmcn": "cascode-gate replica diode",
}
INTEGRATOR_DEVICES = {"xri*": "Ri", "xrin*": "Rin", "xritrim*": "Ri trim", "xrz*": "Rz", "xm*": "transistors"}


def source_name(source):
    """A short name for a noise source group of the breakdown."""
    if source.startswith("xdut.xcsa.xcore "):
        device = source.removeprefix("xdut.xcsa.xcore ")
        return f"CSA {CORE_DEVICES[device]}" if device in CORE_DEVICES else f"CSA {device}"
    if source.startswith("xdut.xcsa.xbias."):
        device = source.removeprefix("xdut.xcsa.xbias.")
        return f"CSA bias, {BIAS_DEVICES.get(device, device)}"
    match = re.fullmatch(r"xdut\.xint(\d)\.xcore\.(\S+)", source)
    if match:
        return f"integrator {match[1]}, {INTEGRATOR_DEVICES.get(match[2], match[2])}"
    return source.removeprefix("xdut.")


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def enc_plot(runs, target, corners=("tt", "ss_hot"), fast_runs=None):
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    span = np.linspace(0, max(CAPACITANCES_PF) * 1.1, 50)
    sets = [(Path(runs) / corner, corner, colour, "o", "--") for corner, colour in zip(corners, ("tab:blue", "tab:red"))]
    if fast_runs is not None:
        sets += [(run_folder(Path(fast_runs), corner, True), f"{corner} fast", colour, "s", ":")
                 for corner, colour in zip(corners, ("tab:blue", "tab:red"))]
    for folder, name, colour, marker, style in sets:
        capacitance, enc = zip(*enc_points(folder))
        slope, intercept, _ = line_fit(capacitance, enc)
        axes.plot(capacitance, enc, marker, color=colour, fillstyle="full" if marker == "o" else "none",
                  label=f"{name}, {slope:.1f} e-/pF")
        axes.plot(span, slope * span + intercept, style, color=colour, linewidth=1)
    axes.set_xlim(0, span[-1])
    axes.set_xticks([0, *CAPACITANCES_PF])
    axes.set_ylim(0, None)
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e- rms)")
    axes.set_title("Equivalent noise charge, transistor channel with the core extracted", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(target, metadata={"Software": "nephos/datasheet.py from the enc_cdet runs"})
    plt.close(figure)


def noise_plot(breakdown, target, top=12, corner="ss_hot"):
    sources, rest, total = read_breakdown(breakdown)
    shown = sources[:top]
    hidden = sources[top:] + ([rest] if rest else [])
    names = [source_name(source) for source, _ in shown]
    values = [value for _, value in shown]
    if hidden:
        names.append(f"{len(sources) - len(shown) + (int(rest[0].split()[0]) if rest else 0)} smaller sources")
        values.append(float(np.sqrt(sum(value ** 2 for _, value in hidden))))

    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    colours = ["tab:blue"] * len(shown) + ["tab:gray"] * bool(hidden)
    bars = axes.barh(range(len(names)), values, color=colours)
    axes.bar_label(bars, fmt="%.0f", fontsize=7, padding=2)
    axes.set_xlim(0, max(values) * 1.1)
    axes.set_yticks(range(len(names)), names, fontsize=7)
    axes.invert_yaxis()
    axes.set_xlabel("e- rms at 10 pF")
    axes.set_title(f"Noise by source at {corner}, {total:.0f} e- rms in all (added in quadrature)", fontsize=9)
    axes.grid(axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, metadata={"Software": "nephos/datasheet.py from the noise breakdown"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figures, tables and plots")
    commands = parser.add_subparsers(dest="command", required=True)
    for bench in BENCHES:
        one = commands.add_parser(bench, help=f"print the figures of one {bench} run")
        one.add_argument("folder", nargs="?", type=Path, default=None)
    one = commands.add_parser("enc_plot", help="draw ENC against detector capacitance")
    one.add_argument("--runs", type=Path, default=RUNS / "datasheet.sim.enc_cdet" / "spec" / "enc_cdet")
    one.add_argument("--fast-runs", type=Path, default=None, help="the same runs with the fast pin high")
    one.add_argument("--output", type=Path, default=Path("doc/enc_cdet.png"))
    one = commands.add_parser("noise_plot", help="draw the noise breakdown as bars")
    one.add_argument("--breakdown", type=Path, default=Path("build/noise/ss_hot/breakdown.md"))
    one.add_argument("--output", type=Path, default=Path("doc/noise_sources.png"))
    one = commands.add_parser("table", help="tabulate the figures of the datasheet runs")
    one.add_argument("--runs", type=Path, default=RUNS)
    one.add_argument("--output", type=Path, default=Path("build/datasheet.md"))
    args = parser.parse_args(argv)

    try:
        if args.command in BENCHES:
            folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", "."))
            for name, value in BENCHES[args.command](folder).items():
                print(f"{name} = {value:.6g}")
        elif args.command == "enc_plot":
            print(f"drawing {args.output} from {args.runs}", flush=True)
            enc_plot(args.runs, args.output, fast_runs=args.fast_runs)
        elif args.command == "noise_plot":
            print(f"drawing {args.output} from {args.breakdown}", flush=True)
            noise_plot(args.breakdown, args.output)
        else:
            write_table(run_figures(args.runs), args.output)
            print(f"wrote {args.output}")
    except (measure.MeasureError, WaveError, OSError, ValueError) as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
