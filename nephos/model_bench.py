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
from .decks import MODE_FILE, MODES, ModeError, mode_line, mode_of, mode_values, rewrite
from .pulses import find_pulses, pulse_heights
from .waves import WaveError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
MODULES = ["csa_pz", "integrator"]
CARDS = {"csa_pz": ("csa_pz_fit", "nephos_csa_pz"), "integrator": ("integrator_fit", "nephos_integrator")}

# the 64-amplitude sweep, with the spacing of each mode
SWEEP_COUNT = 64
SWEEP_LOW_FC = 0.4
SWEEP_HIGH_FC = 20.0
SWEEP_SPACING = {0: 20e-6, 1: 15e-6}
SWEEP_FIRST = 2e-6
# The output must be back within this share of full scale of its idle level when the
# next charge arrives, so that a spacing too short for a corner fails the sweep.
SETTLED_PCT = 0.05

# the pulse testbench, whose own mode line stands when the run sets none
PULSE = ROOT / "benches" / "pulse.spice"


class ModelError(RuntimeError):
    pass


def sweep_charges(count=SWEEP_COUNT, low=SWEEP_LOW_FC, high=SWEEP_HIGH_FC):
    """Charges in fC, evenly spaced from low to high."""
    if count < 3 or not 0 < low < high:
        raise ModelError("a sweep needs three or more charges from a positive low to a higher high")
    return np.linspace(low, high, count)


def sweep_stimulus(charges_fc, spacing, first=SWEEP_FIRST, width=10e-9, edge=2e-9):
    """PWL points of a current that carries each charge in a 10 ns trapezoid."""
    points = [(0.0, 0.0)]
    for index, charge in enumerate(charges_fc):
        start = first + index * spacing
        flat = charge * 1e-15 / (width - edge)
        points += [(start, 0.0), (start + edge, flat), (start + width - edge, flat), (start + width, 0.0)]
    return points


def sweep_deck(charges_fc, params_lines, osdi, fast):
    """Deck that runs every charge through the model in one transient."""
    mode = mode_line(fast)
    spacing = SWEEP_SPACING[fast]
    points = sweep_stimulus(charges_fc, spacing)
    stop = points[-1][0] + spacing
    pwl = "\n".join(f"+ {time:.9g} {current:.6g}" for time, current in points)
    loads = "\n".join(f"pre_osdi {path}" for path in osdi)
    return f"""Channel model, {len(charges_fc)} charges from {charges_fc[0]:g} to {charges_fc[-1]:g} fC
{params_lines}
.include channel_model.spice
.include model_cards.spice

{mode}
vrefsource vref 0 {{vref}}
vsupply vdd 0 {{vdd}}
vfastsource fast 0 {{fast*vdd}}
cdet in 0 10p
vq in q 0
iq q 0 pwl(
{pwl} )
xdut in out vref fast vdd 0 channel_model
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


def run_mode(environment, header_text, deck_text):
    """0 for the slow mode or 1 for the fast one, as the run's parameter and its header set it.

    A row with no mode sets neither, and then the channel testbench's own mode line stands,
    as it does in the transistor runs of the sign-off.
    """
    given = environment.get("SIGNOFF_FAST")
    written = mode_values(header_text)
    if given is None and not written:
        return mode_of(mode_values(deck_text), "the pulse testbench")
    if given is None:
        raise ModeError("the header sets the mode but SIGNOFF_FAST is not set")
    if not written:
        raise ModeError(f"SIGNOFF_FAST is {given!r} but the header sets no mode")
    fast = mode_of([given], "SIGNOFF_FAST")
    if mode_of(written, "the header") != fast:
        raise ModeError(f"SIGNOFF_FAST is {given!r} but the header sets the mode to {', '.join(written)}")
    return fast


def in_mode(fast):
    """Line edit that sets the mode line to fast and drops the device probes."""
    def edit(line):
        if mode_values(line):
            return [mode_line(fast)]
        # The model has no devices, and the model bench reads pulse.txt only.
        if "@m." in line:
            return []
        return [line]
    return edit


def one_mode_line(deck_text):
    if len(mode_values(deck_text)) != 1:
        raise ModelError("the testbench does not set the mode in one .param fast line")


def as_transistors(deck_text, fast):
    """A channel testbench turned into one that reads the corner from the run folder."""
    one_mode_line(deck_text)
    text = rewrite(deck_text, [".include header.spice", ".include cells.spice"], [".include channel.spice"],
                   edit=in_mode(fast))
    if ".include header.spice" not in text or ".include channel.spice" not in text:
        raise ModelError("the testbench does not load the kit and the channel as expected")
    return text


def as_model(deck_text, params_lines, osdi, fast):
    """A channel testbench turned into one that runs the model in place of the channel."""
    one_mode_line(deck_text)
    text = rewrite(deck_text, [params_lines], [".include channel_model.spice", ".include model_cards.spice"],
                   "channel_model", [f"pre_osdi {path}" for path in osdi], in_mode(fast))
    if "channel_model\n" not in text or "pre_osdi" not in text:
        raise ModelError("the testbench has no channel instance or no control block to take the model")
    return text


def cells_text(netlist_text):
    """The netlist of the run, with the mode buffer's schematic added where it lacks the cell."""
    if re.search(r"(?mi)^\.subckt\s+mode_buffer\s", netlist_text):
        return netlist_text
    print("model: the netlist holds no mode_buffer, so its schematic is added", file=sys.stderr, flush=True)
    return netlist_text + "\n" + (ROOT / "cells" / "mode_buffer.spice").read_text()


def prepare(folder, header, netlist, fast):
    """A run folder with the corner, the mode, the cells and the channel's upper levels."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(header, folder / "header.spice")
    (folder / "cells.spice").write_text(cells_text(Path(netlist).read_text()))
    (folder / MODE_FILE).write_text(mode_line(fast) + "\n")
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


def run_pair(folder, bench, header, netlist, params_lines, osdi, fast):
    """One channel testbench through the transistors and through the model."""
    deck = (ROOT / "benches" / f"{bench}.spice").read_text()
    transistor = prepare(folder / f"transistor_{bench}", header, netlist, fast)
    (transistor / f"{bench}.spice").write_text(as_transistors(deck, fast))
    print(f"model: {bench} through the transistors", file=sys.stderr, flush=True)
    run_ngspice(transistor, f"{bench}.spice", "run.log")

    model = model_folder(folder, f"model_{bench}")
    (model / f"{bench}.spice").write_text(as_model(deck, params_lines, osdi, fast))
    print(f"model: {bench} through the model", file=sys.stderr, flush=True)
    run_ngspice(model, f"{bench}.spice", "run.log")
    return transistor, model


def run_sweep(folder, params_lines, osdi, fast):
    sweep = model_folder(folder, "model_sweep")
    (sweep / "sweep.spice").write_text(sweep_deck(sweep_charges(), params_lines, osdi, fast))
    print(f"model: {SWEEP_COUNT}-amplitude sweep, {1e6 * SWEEP_SPACING[fast]:g} us apart", file=sys.stderr, flush=True)
    run_ngspice(sweep, "sweep.spice", "run.log")
    return sweep


def pulse_figures(transistor, model):
    ours, theirs = post.pulse(model), post.pulse(transistor)

    # The row holds the size of the error, and the signed figure goes beside it.
    difference = peak_error_pct(ours["peak_mv"], theirs["peak_mv"])
    return {"peak_error_pct": abs(difference), "model_minus_transistor_pct": difference,
            "model_peak_mv": ours["peak_mv"], "model_peaking_us": ours["peaking_us"],
            "transistor_peak_mv": theirs["peak_mv"], "transistor_peaking_us": theirs["peaking_us"]}


def tail_pct(table, full_scale_mv):
    """Largest distance of the output from its idle level as each next charge arrives, in % of full scale."""
    time, out, current = column(table, "time"), column(table, "v(out)"), column(table, "i(vq)")
    arrivals = [arrival for _, arrival in find_pulses(time, current)]
    idle = measure.level(time, out, arrivals[0] - 0.5e-6, arrivals[0] - 0.02e-6)
    ends = [measure.level(time, out, arrival - 0.5e-6, arrival - 0.02e-6) for arrival in arrivals[1:]]
    return float(np.max(np.abs(np.array(ends) - idle))) * 1e3 / full_scale_mv * 100.0


def sweep_figures(sweep):
    table = read_table(sweep / "sweep.txt")
    found, heights = sweep_heights(table)
    if len(found) != SWEEP_COUNT:
        raise ModelError(f"the sweep holds {len(found)} pulses, not {SWEEP_COUNT}")
    np.savetxt(sweep / "heights.txt", np.column_stack([found, heights]), header="charge_fc height_mv", fmt="%.10g")
    tail = tail_pct(table, np.max(heights))
    if tail > SETTLED_PCT:
        raise ModelError(f"the output is still {tail:.3f}% FS off its idle level when a charge arrives")
    return {"inl64_pct": measure.inl_pct(found, heights), "sweep_tail_pct": tail}


def measured(name, function, *folders):
    """The figures of one group, or none when its waveforms cannot be measured."""
    try:
        return function(*folders)
    except (ModelError, measure.MeasureError, WaveError) as error:
        print(f"model: {name} figures not measured: {error}", file=sys.stderr, flush=True)
        return {}


def run(folder, header, netlist, fast):
    figures = {"fast": fast}
    print(f"model: {MODES[fast]} mode", file=sys.stderr, flush=True)

    # block runs and fits
    blocks = prepare(folder / "blocks", header, netlist, fast)
    fits = {}
    for module, fitter in [("csa_pz", fit_csa), ("integrator", fit_integrator)]:
        print(f"model: {module} block runs", file=sys.stderr, flush=True)
        fitter.simulate(blocks)
        fits[module] = fitter.fit(blocks)
    (folder / "model_cards.spice").write_text(model_cards(fits))
    shutil.copy(ROOT / "model" / "channel_model.spice", folder)
    osdi = compile_models(folder)
    params_lines = corner_params(Path(header).read_text())

    # 20 fC through both, 64 amplitudes through the model
    pulse = run_pair(folder, "pulse", header, netlist, params_lines, osdi, fast)
    sweep = run_sweep(folder, params_lines, osdi, fast)

    # A figure that cannot be measured is left out, so that its row fails while the
    # others are still judged.
    figures |= measured("pulse", pulse_figures, *pulse)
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
        fast = run_mode(os.environ, Path(header).read_text(), PULSE.read_text())
        figures = run(Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve(), fast)
    except (ModelError, ModeError, measure.MeasureError, WaveError, OSError, ValueError,
            fit_csa.FitError, fit_integrator.FitError, SystemExit) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
