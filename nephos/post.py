"""Figures from the testbench tables."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .pulses import one_pulse, pulse_heights
from .waves import WaveError, column, read_table

STAGES = ["v(xdut.csa)", "v(xdut.o1)", "v(xdut.o2)", "v(xdut.o3)", "v(out)"]


def pulse(folder):
    table = read_table(folder / "pulse.txt")
    time = column(table, "time")
    charge, arrival = one_pulse(time, column(table, "i(vq)"))
    charge_fc = charge * 1e15

    out = column(table, "v(out)")
    height, peak_time, base = measure.peak(time, out, arrival)
    swings = {name: measure.excursion(time, column(table, name), arrival) for name in STAGES}
    figures = {
        "peak_mv": height * 1e3,
        "gain_mv_per_fc": height * 1e3 / charge_fc,
        "peaking_us": (peak_time - arrival) * 1e6,
        "undershoot_pct": measure.undershoot_pct(time, out, height, peak_time, base),
        "max_stage_swing_mv": max(swings.values()) * 1e3,
        "charge_fc": charge_fc,
    }
    for name, swing in swings.items():
        node = re.fullmatch(r"v\((?:.*\.)?(\w+)\)", name)[1]
        figures[f"swing_{node}_mv"] = swing * 1e3
    return figures


def sink(folder):
    """Each integrator's sink current and the largest demand on it during the pulse."""
    table = read_table(folder / "sink.txt")
    figures, margins = {}, []
    for stage in range(1, 5):
        device = f"@m.xdut.xint{stage}.xcore.xm{{}}.msky130_fd_pr__{{}}[id]"
        source = column(table, device.format("6", "pfet_01v8_lvt"))
        current = column(table, device.format("7", "nfet_01v8")) + column(table, device.format("7f", "nfet_01v8"))
        demand, held = measure.sink_demand(source, current)
        figures[f"sink_int{stage}_ua"] = float(current[0]) * 1e6
        figures[f"demand_int{stage}_ua"] = demand * 1e6
        margin = measure.sink_margin_pct(demand, held)
        if margin is not None:
            margins.append(margin)
    if not margins:
        raise measure.MeasureError("no integrator sinks any current beyond its source")
    figures["sink_margin_pct"] = min(margins)
    return figures


def pulse_bench(folder):
    return pulse(folder) | sink(folder)


MODE_EDGE_GUARD = 0.2e-6


def mode_change(folder):
    """Settling of the idle output after the fast pin rises and after it falls, to 4 mV and 0.4 mV."""
    table = read_table(folder / "mode_change.txt")
    time, pin, out = column(table, "time"), column(table, "v(fast)"), column(table, "v(out)")
    edges = measure.edges(time, pin)
    if [direction for _, direction in edges] != [1, -1]:
        raise measure.MeasureError(f"expected the pin to rise once and then fall, found {len(edges)} edges")
    figures, finals = {}, {}
    # The high state's window ends a little before the falling edge, whose drive couples
    # into the output a few ns before the pin crosses mid-supply.
    stops = [edges[1][0] - MODE_EDGE_GUARD, time[-1]]
    for (edge, direction), stop in zip(edges, stops):
        name = "rise" if direction > 0 else "fall"
        window = (time >= edge) & (time <= stop)
        for band, label in [(4e-3, "4mv"), (0.4e-3, "0p4mv")]:
            settled, finals[name] = measure.settle_time(time[window], out[window], edge, band, 5e-6)
            figures[f"settle_{label}_{name}_us"] = settled * 1e6
        figures[f"glitch_{name}_mv"] = np.max(np.abs(out[window] - finals[name])) * 1e3
    figures["baseline_shift_mv"] = (finals["rise"] - finals["fall"]) * 1e3
    for label in ["4mv", "0p4mv"]:
        figures[f"settle_{label}_us"] = max(figures[f"settle_{label}_rise_us"], figures[f"settle_{label}_fall_us"])
    return figures


def linearity(folder):
    table = read_table(folder / "linearity.txt")
    time = column(table, "time")
    out = column(table, "v(out)")
    charges, heights = pulse_heights(time, out, column(table, "i(vq)"))
    if len(charges) != 8:
        raise measure.MeasureError(f"expected eight charge pulses, found {len(charges)}")

    figures = {"inl_pct": measure.inl_pct(charges, heights)}
    slope, _ = np.polyfit(charges, heights, 1)
    figures["slope_mv_per_fc"] = float(slope)
    return figures


def enc(spectrum, table):
    """Equivalent noise charge and output noise in V rms, from a noise spectrum and a test pulse."""
    noise_rms = measure.integrated_rms(column(spectrum, "frequency"), column(spectrum, "onoise_spectrum"))
    time = column(table, "time")
    charge, arrival = one_pulse(time, column(table, "i(vq)"))
    height, _, _ = measure.peak(time, column(table, "v(out)"), arrival)
    return measure.enc_electrons(noise_rms, height, charge), noise_rms


def noise(folder):
    enc_e, noise_rms = enc(read_table(folder / "noise.txt"), read_table(folder / "noise_pulse.txt"))
    return {"enc_e": enc_e, "output_noise_uv": noise_rms * 1e6}


def baseline(folder):
    table = read_table(folder / "baseline.txt")
    time = column(table, "time")
    span = (time[-1] - time[0]) / 4
    settled, final = measure.settle_time(time, column(table, "v(out)"), time[0], 1e-3, span)
    reference = measure.level(time, column(table, "v(vrefsource)"), time[-1] - span, time[-1])
    return {"offset_mv": (final - reference) * 1e3}


def power(folder):
    table = read_table(folder / "power.txt")
    time = column(table, "time")
    supply = -column(table, "i(vsupply)") * column(table, "v(vdd)")
    span = (time[-1] - time[0]) / 2
    mean = measure.level(time, supply, time[-1] - span, time[-1])
    window = supply[time >= time[-1] - span]
    if np.max(np.abs(window - mean)) > 0.02 * abs(mean):
        raise measure.MeasureError("the supply power still moves by more than 2% at the end of the run")
    if mean <= 0:
        raise measure.MeasureError("the supply delivers no power")
    return {"power_mw": mean * 1e3, "supply_ua": mean / np.mean(column(table, "v(vdd)")) * 1e6}


def loop(folder):
    table = read_table(folder / "loop.txt")
    frequency = column(table, "frequency")
    names = sorted(re.fullmatch(r"v\(av_(\w+)\)", key).group(1) for key in table if re.fullmatch(r"v\(av_\w+\)", key))
    if not names:
        raise measure.MeasureError("the loop table holds no probe")

    figures = {}
    margins = []
    for name in names:
        gain = measure.tian_loop_gain(column(table, f"v(av_{name})"), column(table, f"v(fv_{name})"),
                                      column(table, f"i(vpi_{name})"))
        margin, crossing, low = measure.phase_margin(frequency, gain)
        figures[f"phase_margin_{name}_deg"] = margin
        figures[f"unity_gain_{name}_mhz"] = crossing / 1e6
        figures[f"loop_gain_{name}_db"] = low
        margins.append(margin)
    figures["phase_margin_deg"] = min(margins)
    figures.update(detector_sweep(folder, names, figures))
    return figures


def detector_sweep(folder, names, figures):
    """Phase margin at each detector of a sweep, and the least detector that keeps 45 degrees."""
    found = {}
    for path in folder.glob("loop_cdet_*p.txt"):
        match = re.fullmatch(r"loop_cdet_(\d+)p\.txt", path.name)
        if not match:
            raise measure.MeasureError(f"unreadable sweep table name {path.name}")
        table = read_table(path)
        gains = [measure.tian_loop_gain(column(table, f"v(av_{name})"), column(table, f"v(fv_{name})"),
                                        column(table, f"i(vpi_{name})")) for name in names]
        found[float(match[1])] = min(measure.phase_margin(column(table, "frequency"), gain)[0] for gain in gains)
    if not found:
        return {}
    swept = {f"phase_margin_cdet{value:g}p_deg": margin for value, margin in sorted(found.items())}
    swept["cdet_min_pf"] = least_detector({**found, 10.0: figures["phase_margin_deg"]}, 45.0)
    return swept


def least_detector(margins, bound):
    """The smallest detector above which every swept margin holds the bound, interpolated.

    Where every point holds it, this is the sweep's smallest detector, a floor of the sweep and
    not a limit of the loop.
    """
    points = sorted(margins.items())
    if points[-1][1] < bound:
        raise measure.MeasureError(f"no detector of the sweep keeps {bound:g} degrees")
    index = len(points) - 1
    while index > 0 and points[index - 1][1] >= bound:
        index -= 1
    if index == 0:
        return points[0][0]
    (c0, m0), (c1, m1) = points[index - 1], points[index]
    return c0 + (bound - m0) * (c1 - c0) / (m1 - m0)


def startup(folder):
    table = read_table(folder / "startup.txt")
    time = column(table, "time")
    out = column(table, "v(out)")
    ramp_end = 1e-3
    charge, arrival = one_pulse(time, column(table, "i(vq)"))
    step, size = _supply_step(table)

    # Leave the channel's figures out when it never came up, so that the run keeps the
    # deck's bias figure. The missing figures then fail their own rows.
    try:
        before = time < arrival - 0.05e-6
        settled, base = measure.settle_time(time[before], out[before], ramp_end, 10e-3, 50e-6)
        height, _, _ = measure.peak(time, out, arrival, arrival + 20e-6)
        response = measure.excursion(time, out, step)
    except measure.MeasureError as error:
        print(f"startup: settle_us and supply_step_fc not measured: {error}", file=sys.stderr)
        return {}
    return {
        "settle_us": settled * 1e6,
        "supply_step_fc": response / (height / (charge * 1e15)) * (1e-3 / size),
    }


def _supply_step(table):
    time, vdd = column(table, "time"), column(table, "v(vdd)")
    moves = np.flatnonzero(np.abs(np.diff(vdd)) > 1e-7)
    moves = moves[time[moves] > 1.05e-3]
    if moves.size == 0:
        raise measure.MeasureError("no supply step after the ramp")
    size = vdd[-1] - vdd[moves[0]]
    if not 0.2e-3 < abs(size) < 5e-3:
        raise measure.MeasureError(f"the supply step is {size * 1e3:.3g} mV, not about 1 mV")
    return float(time[moves[0]]), abs(size)


BENCHES = {
    "pulse": pulse_bench,
    "mode_change": mode_change,
    "linearity": linearity,
    "noise": noise,
    "baseline": baseline,
    "power": power,
    "loop": loop,
    "startup": startup,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of one testbench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", type=Path, default=None)
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[args.bench](folder)
    except (measure.MeasureError, WaveError, OSError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
