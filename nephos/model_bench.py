"""Channel model testbench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fit_csa, fit_integrator, measure, post
from .corners import run_ngspice
from .decks import rewrite
from .pulses import pulse_heights
from .waves import WaveError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
MODULES = ["csa_pz", "integrator"]
CARDS = {"csa_pz": ("csa_pz_fit", "nephos_csa_pz"), "integrator": ("integrator_fit", "nephos_integrator")}

# the 64-amplitude sweep
SWEEP_COUNT = 64
SWEEP_LOW_FC = 0.4
SWEEP_HIGH_FC = 20.0
SWEEP_SPACING = 20e-6
SWEEP_FIRST = 2e-6


class ModelError(RuntimeError):
    pass


def sweep_charges(count=SWEEP_COUNT, low=SWEEP_LOW_FC, high=SWEEP_HIGH_FC):
    """Charges in fC, evenly spaced from low to high."""
    if count < 3 or not 0 < low < high:
        raise ModelError("a sweep needs three or more charges from a positive low to a higher high")
    return np.linspace(low, high, count)


def sweep_stimulus(charges_fc, first=SWEEP_FIRST, spacing=SWEEP_SPACING, width=10e-9, edge=2e-9):
    """PWL points of a current that carries each charge in a 10 ns trapezoid."""
    points = [(0.0, 0.0)]
    for index, charge in enumerate(charges_fc):
        start = first + index * spacing
        flat = charge * 1e-15 / (width - edge)
        points += [(start, 0.0), (start + edge, flat), (start + width - edge, flat), (start + width, 0.0)]
    return points


def sweep_deck(charges_fc, params_lines, osdi):
    """Deck that runs every charge through the model in one transient."""
    points = sweep_stimulus(charges_fc)
    stop = points[-1][0] + SWEEP_SPACING
    pwl = "\n".join(f"+ {time:.9g} {current:.6g}" for time, current in points)
    loads = "\n".join(f"pre_osdi {path}" for path in osdi)
    return f"""Channel model, {len(charges_fc)} charges from {charges_fc[0]:g} to {charges_fc[-1]:g} fC
{params_lines}
.include channel_model.spice
.include model_cards.spice

vrefsource vref 0 {{vref}}
vsupply vdd 0 {{vdd}}
cdet in 0 10p
vq in q 0
iq q 0 pwl(
{pwl} )
xdut in out vref vdd 0 channel_model
cload out 0 2p

.control
{loads}
set num_threads=1
set wr_singlescale
set wr_vecnames
save vq#branch out
* A 10 ns step put one peak 0.02% off the line, so the step is held at 2 ns.
tran 1n {stop:.9g} 0 2n
wrdata sweep.txt i(vq) v(out)
.endc
.end
"""


def sweep_heights(table):
    """Charge in fC and largest rise in mV of every pulse of a sweep table.

    The rise, not the checked peak, is taken, so that a channel that distorts its
    pulses still gives a nonlinearity.
    """
    return pulse_heights(column(table, "time"), column(table, "v(out)"), column(table, "i(vq)"), height=measure.rise)


def peak_error_pct(model_mv, transistor_mv):
    """Model peak less the transistors', in percent of the transistors'."""
    if not (np.isfinite(model_mv) and np.isfinite(transistor_mv)) or transistor_mv <= 0:
        raise ModelError("peak error needs a positive transistor peak and a finite model peak")
    return (model_mv - transistor_mv) / transistor_mv * 100.0


def model_cards(fits):
    """The .model lines from the fitted parameters of each module."""
    lines = []
    for module, params in fits.items():
        name, kind = CARDS[module]
        if not params:
            raise ModelError(f"the {module} fit returned no parameters")
        for key, value in params.items():
            if not np.isfinite(value):
                raise ModelError(f"the {module} fit gave {key} = {value}")
        values = " ".join(f"{key}={value:.9g}" for key, value in params.items())
        lines.append(f".model {name} {kind} {values}")
    return "\n".join(lines) + "\n"


def corner_params(header_text):
    """The .temp and .param lines of a corner header."""
    lines = [line for line in header_text.splitlines() if re.match(r"\.(param|temp)\s", line)]
    if not any(line.startswith(".param vdd") for line in lines):
        raise ModelError("the corner header sets no vdd")
    return "\n".join(lines)


def as_transistors(deck_text):
    """A channel testbench turned into one that reads the corner from the run folder."""
    text = rewrite(deck_text, [".include header.spice", ".include cells.spice"], [".include channel.spice"])
    if ".include header.spice" not in text or ".include channel.spice" not in text:
        raise ModelError("the testbench does not load the kit and the channel as expected")
    return text


def as_model(deck_text, params_lines, osdi):
    """A channel testbench turned into one that runs the model in place of the channel."""
    text = rewrite(deck_text, [params_lines], [".include channel_model.spice", ".include model_cards.spice"],
                   "channel_model", [f"pre_osdi {path}" for path in osdi])
    if "channel_model\n" not in text or "pre_osdi" not in text:
        raise ModelError("the testbench has no channel instance or no control block to take the model")
    return text


def prepare(folder, header, netlist):
    """A run folder with the corner, the cells and the channel's upper levels."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(header, folder / "header.spice")
    shutil.copy(netlist, folder / "cells.spice")
    for name in ["channel.spice", "csa_pz.spice"]:
        shutil.copy(ROOT / "cells" / name, folder / name)
    return folder


def model_folder(folder, name):
    """A run folder with the channel model and its fitted cards."""
    target = folder / name
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / "channel_model.spice", target)
    shutil.copy(folder / "model_cards.spice", target)
    return target


def compile_models(folder):
    """Compile each Verilog-A module into the run folder."""
    paths = []
    for module in MODULES:
        source = ROOT / "model" / f"{module}.va"
        target = folder / f"{module}.osdi"
        result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
        if result.returncode != 0 or not target.is_file():
            raise ModelError(f"openvaf failed on {source}:\n{result.stdout}{result.stderr}")
        paths.append(target)
    return paths


def run_pair(folder, bench, header, netlist, params_lines, osdi):
    """One channel testbench through the transistors and through the model."""
    deck = (ROOT / "benches" / f"{bench}.spice").read_text()
    transistor = prepare(folder / f"transistor_{bench}", header, netlist)
    (transistor / f"{bench}.spice").write_text(as_transistors(deck))
    print(f"model: {bench} through the transistors", file=sys.stderr, flush=True)
    run_ngspice(transistor, f"{bench}.spice", "run.log")

    model = model_folder(folder, f"model_{bench}")
    (model / f"{bench}.spice").write_text(as_model(deck, params_lines, osdi))
    print(f"model: {bench} through the model", file=sys.stderr, flush=True)
    run_ngspice(model, f"{bench}.spice", "run.log")
    return transistor, model


def run_sweep(folder, params_lines, osdi):
    sweep = model_folder(folder, "model_sweep")
    (sweep / "sweep.spice").write_text(sweep_deck(sweep_charges(), params_lines, osdi))
    print(f"model: {SWEEP_COUNT}-amplitude sweep", file=sys.stderr, flush=True)
    run_ngspice(sweep, "sweep.spice", "run.log")
    return sweep


def pulse_figures(transistor, model):
    ours, theirs = post.pulse(model), post.pulse(transistor)

    # The row holds the size of the error, and the signed figure goes beside it.
    difference = peak_error_pct(ours["peak_mv"], theirs["peak_mv"])
    return {"peak_error_pct": abs(difference), "model_minus_transistor_pct": difference,
            "model_peak_mv": ours["peak_mv"], "model_peaking_us": ours["peaking_us"],
            "transistor_peak_mv": theirs["peak_mv"], "transistor_peaking_us": theirs["peaking_us"]}


def linearity_figures(transistor, model):
    return {"model_inl8_pct": post.linearity(model)["inl_pct"],
            "transistor_inl8_pct": post.linearity(transistor)["inl_pct"]}


def sweep_figures(sweep):
    found, heights = sweep_heights(read_table(sweep / "sweep.txt"))
    if len(found) != SWEEP_COUNT:
        raise ModelError(f"the sweep holds {len(found)} pulses, not {SWEEP_COUNT}")
    np.savetxt(sweep / "heights.txt", np.column_stack([found, heights]), header="charge_fc height_mv", fmt="%.10g")
    return {"inl64_pct": measure.inl_pct(found, heights)}


def measured(name, function, *folders):
    """The figures of one group, or none when its waveforms cannot be measured."""
    try:
        return function(*folders)
    except (ModelError, measure.MeasureError, WaveError) as error:
        print(f"model: {name} figures not measured: {error}", file=sys.stderr, flush=True)
        return {}


def run(folder, header, netlist):
    figures = {}

    # block runs and fits
    blocks = prepare(folder / "blocks", header, netlist)
    fits = {}
    for module, fitter in [("csa_pz", fit_csa), ("integrator", fit_integrator)]:
        print(f"model: {module} block runs", file=sys.stderr, flush=True)
        fitter.simulate(blocks)
        fits[module] = fitter.fit(blocks)
    (folder / "model_cards.spice").write_text(model_cards(fits))
    shutil.copy(ROOT / "model" / "channel_model.spice", folder)
    osdi = compile_models(folder)
    params_lines = corner_params(Path(header).read_text())

    # 20 fC and the eight amplitudes through both, 64 amplitudes through the model
    pulse = run_pair(folder, "pulse", header, netlist, params_lines, osdi)
    linearity = run_pair(folder, "linearity", header, netlist, params_lines, osdi)
    sweep = run_sweep(folder, params_lines, osdi)

    # A figure that cannot be measured is left out, so that its row fails while the
    # others are still judged.
    figures |= measured("pulse", pulse_figures, *pulse)
    figures |= measured("linearity", linearity_figures, *linearity)
    figures |= measured("sweep", sweep_figures, sweep)

    # fitted parameters, for the record
    for module, params in fits.items():
        for key, value in params.items():
            figures[f"{module}_{key}"] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the channel model at one corner and compare it with the transistors")
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--header", type=Path, default=None)
    parser.add_argument("--netlist", type=Path, default=None)
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("model: give --folder, --header and --netlist, or run under signoff", file=sys.stderr)
        return 1
    try:
        figures = run(Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve())
    except (ModelError, measure.MeasureError, WaveError, OSError, ValueError,
            fit_csa.FitError, fit_integrator.FitError, SystemExit) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
