"""Integrator model fit"""

import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from nephos.blocks import run_decks
from nephos.decks import MODE_FILE, MODES, ModeError, mode_of, mode_values
from nephos.waves import WaveError, column, read_table

DECKS = {"integrator_ac.spice": "integrator_ac.txt", "integrator_dc.spice": "integrator_dc.txt"}

# wire estimate on the output and on the load's output in the block decks
WIRE = 15e-15

AC_NAMES = ("rin", "crin", "ri", "ci", "cm", "gm1", "r1", "c1", "cc", "rz", "gm2", "ro")
BEND_ORDERS = (2, 3, 4, 5, 6)

CELL = Path(__file__).resolve().parent.parent / "cells" / "integrator.spice"
EDGE_GROWTH = 0.15


# Miller and integrating capacitors of each mode: the fast mode parks xccs and adds xcif to Ci
SPLITS = {0: (("xcc", "xccs"), ("xci",)), 1: (("xcc",), ("xci", "xcif"))}


def mim_area(text, name):
    """Area of a square MIM capacitor of a netlist, each side grown by the MIM edge."""
    match = re.search(rf"(?m)^{name} .*sky130_fd_pr__cap_mim_m3_1 w=([\d.]+) l=([\d.]+)", text)
    if not match:
        raise FitError(f"no MIM capacitor {name} in the integrator netlist")
    width, length = (float(value) + EDGE_GROWTH for value in match.groups())
    return width * length


def drawn_ratio(text, fast):
    """Drawn Miller capacitance over drawn Ci in one mode, 0 for slow and 1 for fast."""
    if fast not in SPLITS:
        raise FitError(f"the mode is {fast!r}, not 0 or 1")
    miller, integrating = SPLITS[fast]
    return sum(mim_area(text, name) for name in miller) / sum(mim_area(text, name) for name in integrating)


def read_mode(folder):
    """The mode that the block runs in folder were made in, from their mode.spice."""
    path = Path(folder) / MODE_FILE
    try:
        return mode_of(mode_values(path.read_text()), str(path))
    except OSError:
        raise FitError(f"{folder}: no {MODE_FILE}") from None
    except ModeError as error:
        raise FitError(str(error)) from None


# The Miller capacitor is held at its drawn size against Ci, both MIM on the same die,
# because the AC run alone leaves the split between the stages open and the split
# sets the slewing at the sink limit.
FREE_NAMES = tuple(name for name in AC_NAMES if name != "cc")

# starting splits: Miller capacitances, when it is free, and second-stage transconductances
STARTS_CC = (2e-12, 5e-12, 12e-12)
STARTS_GM2 = (30e-6, 100e-6, 300e-6)

# fitted band, and the band in which the fit must follow the response
# The bound only refuses a fit that missed the stage altogether. How well the model
# follows the transistors is judged on the channel's 20 fC peak, and a broken stage
# still needs its model so that the channel's figures show the break.
# The fast mode's loops cross near 10 MHz, where the model's two stages no longer follow
# the cell, so its fit stops lower, so that the misfit above does not pull the pulse band.
FIT_TOP = {0: 5e6, 1: 3e6}
CHECK_BAND = (1e3, 2e6)
CHECK_GAIN = 5e-2
CHECK_PHASE_DEG = 5.0

# edge of the range where the slope has fallen by this fraction
EDGE_DROP = 0.1
# a clipped end of the sweep has less than this fraction of the small-signal slope
CLIP_SLOPE = 0.2
# At ff, 85 C and 1.9 V the output runs into the supply over about 0.17 V, far above the
# 20 fC swing, so a knee up to 0.2 V still counts as a limit.
KNEE_RANGE = (2e-3, 0.2)
BEND_RMS = 0.5e-3
# The output's positive limit is its voltage, so the model lets the amplifier source this
# many times the largest current of the sweep.
SOURCE_MARGIN = 4.0


class FitError(RuntimeError):
    pass


def simulate(folder):
    """Run the block decks in a corner folder that holds header.spice, cells.spice and mode.spice."""
    run_decks(folder, {deck: [table] for deck, table in DECKS.items()}, ("header.spice", "cells.spice", MODE_FILE),
              FitError)


# small-signal model

def _conductance(matrix, a, b, value):
    matrix[:, a, a] += value
    if b is not None:
        matrix[:, b, b] += value
        matrix[:, a, b] -= value
        matrix[:, b, a] -= value


def _stage(matrix, s, parameters, inp, first):
    p = parameters
    mid, summing, stage, zero, out = range(first, first + 5)
    _conductance(matrix, inp, mid, 2 / p["rin"])
    _conductance(matrix, mid, summing, 2 / p["rin"])
    _conductance(matrix, inp, None, s * p["crin"] / 6)
    _conductance(matrix, mid, None, s * 2 * p["crin"] / 3)
    _conductance(matrix, summing, out, 1 / p["ri"] + s * p["ci"])
    _conductance(matrix, summing, None, s * p["cm"])
    _conductance(matrix, stage, None, 1 / p["r1"] + s * p["c1"])
    matrix[:, stage, summing] -= p["gm1"]
    _conductance(matrix, stage, zero, s * p["cc"])
    _conductance(matrix, zero, out, 1 / p["rz"])
    _conductance(matrix, out, None, 1 / p["ro"] + s * WIRE)
    matrix[:, out, stage] += p["gm2"]
    return summing, out


def response(parameters, frequency):
    """Gain, input admittance, summing node and output impedance of the model stage
    loaded by a second model stage, as in the block decks."""
    missing = [name for name in AC_NAMES if name not in parameters]
    if missing:
        raise FitError(f"missing parameters: {', '.join(missing)}")
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    size = 11
    matrix = np.zeros((frequency.size, size, size), complex)

    # driven stage on node 0, its load on its output
    summing, out = _stage(matrix, s, parameters, 0, 1)
    _stage(matrix, s, parameters, out, 6)

    # drive 1 V at the input, then 1 A into the output with the input held
    drive = matrix.copy()
    drive[:, 0, :] = 0
    drive[:, 0, 0] = 1
    source = np.zeros((frequency.size, size, 2), complex)
    source[:, 0, 0] = 1
    source[:, out, 1] = 1
    solution = np.linalg.solve(drive, source)

    voltage, current = solution[..., 0], solution[..., 1]
    admittance = np.einsum("fj,fj->f", matrix[:, 0, :], voltage)
    return voltage[:, out], admittance, voltage[:, summing], current[:, out]


def _log_ratio(model, measured):
    ratio = np.log(model / measured)
    return np.concatenate([ratio.real, ratio.imag])


def fit_ac(frequency, gain, admittance, summing, impedance, *, fast):
    """Fit the model's small-signal parameters to the block's AC responses, made in the given mode."""
    arrays = [np.asarray(values) for values in (frequency, gain, admittance, summing, impedance)]
    frequency = arrays[0].real
    if any(values.shape != frequency.shape for values in arrays) or frequency.size < 20:
        raise FitError("the AC responses must be equal arrays of twenty points or more")
    if not all(np.all(np.isfinite(values)) and np.all(values != 0) for values in arrays):
        raise FitError("an AC response holds a zero or a non-finite value")
    miller_over_ci = drawn_ratio(CELL.read_text(), fast)
    band = frequency <= FIT_TOP[fast]
    if frequency[0] > 100 or np.count_nonzero(band) < 20:
        raise FitError(f"the AC run must start at 100 Hz or lower and hold twenty points up to {FIT_TOP[fast] / 1e6:g} MHz")
    gain, admittance, summing, impedance = (values[band] for values in arrays[1:])
    frequency = frequency[band]

    # start from the low-frequency levels and the loaded amplifier's pole
    if not gain[0].real < 0:
        raise FitError("the stage does not invert at low frequency")
    rin = 1 / admittance[0].real
    ri = abs(gain[0]) * rin
    amplifier = -gain / summing
    a0 = abs(amplifier[0])
    below = np.flatnonzero(np.abs(amplifier) < a0 / np.sqrt(2))
    if a0 < 10 or below.size == 0:
        raise FitError("the amplifier shows no gain or no pole in the AC run")
    bandwidth = a0 * frequency[below[0]]
    probe = int(np.argmin(np.abs(frequency - 30e3)))
    feedback = admittance[probe] / (summing[probe] - gain[probe])
    ci = feedback.imag / (2 * np.pi * frequency[probe])
    load = 1 / (1 / ri + 1 / rin)
    loaded = impedance[0].real * (1 + a0 * rin / (rin + ri))
    ro = 1 / (1 / loaded - 1 / load) if loaded < load else 10 * load

    def fitted(tied):
        names = FREE_NAMES if tied else AC_NAMES

        def parameters_of(logs):
            parameters = dict(zip(names, np.exp(logs)))
            if tied:
                parameters["cc"] = miller_over_ci * parameters["ci"]
            return parameters

        def residual(logs):
            model = response(parameters_of(logs), frequency)
            return np.concatenate([_log_ratio(m, d) for m, d in zip(model, (gain, admittance, summing, impedance))])

        # The second stage's share of the gain has local minima, so the fit starts from a
        # few splits and keeps the best.
        result = None
        for cc in [miller_over_ci * ci] if tied else STARTS_CC:
            for gm2 in STARTS_GM2:
                gm1 = 2 * np.pi * bandwidth * cc
                start = {"rin": rin, "crin": 50e-15, "ri": ri, "ci": ci, "cm": 0.5e-12, "gm1": gm1,
                         "r1": a0 / (gm1 * gm2 / (1 / ro + 1 / load)), "c1": 1e-12, "cc": cc,
                         "rz": 8e3, "gm2": gm2, "ro": ro}
                if not all(np.isfinite(value) and value > 0 for value in start.values()):
                    raise FitError("the AC run gives no usable starting point")
                first = np.log([start[name] for name in names])
                trial = least_squares(residual, first, bounds=(first - np.log(1e3), first + np.log(1e3)),
                                      max_nfev=2000)
                if trial.success and (result is None or trial.cost < result.cost):
                    result = trial
        if result is None:
            raise FitError("the AC fit did not converge from any start")
        parameters = parameters_of(result.x)

        # miss in the pulse band
        check = (frequency >= CHECK_BAND[0]) & (frequency <= CHECK_BAND[1])
        ratio = response(parameters, frequency[check])[0] / gain[check]
        return parameters, np.max(np.abs(np.abs(ratio) - 1)), np.max(np.abs(np.angle(ratio, deg=True)))

    # A stage whose output device no longer matches the drawn split, such as one with a
    # weakened output sink, is fitted again with the Miller capacitor free.
    parameters, gain_error, phase_error = fitted(tied=True)
    split = "drawn"
    if gain_error > CHECK_GAIN or phase_error > CHECK_PHASE_DEG:
        parameters, gain_error, phase_error = fitted(tied=False)
        split = "free"
    if gain_error > CHECK_GAIN or phase_error > CHECK_PHASE_DEG:
        raise FitError(f"the AC fit misses the gain by {100 * gain_error:.2f}% and {phase_error:.2f} deg in the pulse band")
    print(f"integrator AC fit with the {split} Miller capacitor within {100 * gain_error:.2f}% and "
          f"{phase_error:.2f} deg in the pulse band", file=sys.stderr, flush=True)
    return {name: float(value) for name, value in parameters.items()}


def fit_dc(sweep, output, current, ro):
    """Clip levels, knee, current limits and bend from the DC sweep about the idle input."""
    sweep, output, current = (np.asarray(values, dtype=float) for values in (sweep, output, current))
    if sweep.ndim != 1 or sweep.size < 50 or output.shape != sweep.shape or current.shape != sweep.shape:
        raise FitError("the DC sweep must be equal arrays of fifty points or more")
    if not all(np.all(np.isfinite(values)) for values in (sweep, output, current)):
        raise FitError("the DC sweep holds a non-finite value")
    if np.any(np.diff(sweep) <= 0) or not sweep[0] < 0 < sweep[-1]:
        raise FitError("the DC sweep must rise through the idle input")

    # idle level and small-signal slope
    idle = np.interp(0.0, sweep, output)
    swing = output - idle
    near = np.abs(sweep) <= 0.02
    if np.count_nonzero(near) < 5:
        raise FitError("the DC sweep has too few points near the idle input")
    slope = np.polyfit(sweep[near], swing[near], 2)[1]
    if not slope < -0.5:
        raise FitError(f"the DC sweep gives a slope of {slope:.3f} at idle, not an inverting gain")

    # Clip levels at the ends of the sweep. Past the negative limit the output creeps back
    # up once the load stage clips too, so only a slope that still follows the gain counts.
    local = np.gradient(swing, sweep)
    following = local / slope
    ends = max(3, sweep.size // 100)
    if np.max(following[:ends]) > CLIP_SLOPE or np.max(following[-ends:]) > CLIP_SLOPE:
        raise FitError("the DC sweep does not clip at both ends")
    vpos, vneg = float(np.max(swing)), float(np.min(swing))

    # knee from the edges of the range where the slope holds
    steep = following >= 1 - EDGE_DROP
    centre = int(np.argmin(np.abs(sweep)))
    if not steep[centre]:
        raise FitError("the DC sweep has no linear range about idle")
    low, high = centre, centre
    while low > 0 and steep[low - 1]:
        low -= 1
    while high < sweep.size - 1 and steep[high + 1]:
        high += 1
    # the output falls as the input rises, so the low input end is the positive edge
    knee = max(vpos - swing[low], swing[high] - vneg)
    if knee > KNEE_RANGE[1]:
        raise FitError(f"the knee of {1e3 * knee:.1f} mV is not a short one")
    knee = float(max(knee, KNEE_RANGE[0]))
    if not vneg + knee < 0 < vpos - knee:
        raise FitError(f"the limits {vpos:+.3f} and {vneg:+.3f} V leave no linear range about idle")

    # bend, the residual of the straight line in powers of the output
    inside = np.zeros(sweep.size, bool)
    inside[low:high + 1] = True
    inside &= (swing >= vneg + knee) & (swing <= vpos - knee)
    if np.count_nonzero(inside) < 3 * len(BEND_ORDERS):
        raise FitError("too few points inside the limits for the bend")
    level = swing[inside]
    residual = level - slope * sweep[inside]
    scale = max(vpos, -vneg)
    basis = np.stack([(level / scale) ** order for order in BEND_ORDERS], axis=1)
    scaled, *_ = np.linalg.lstsq(basis, residual, rcond=None)
    rms = np.sqrt(np.mean((basis @ scaled - residual) ** 2))
    if rms > BEND_RMS:
        raise FitError(f"the bend polynomial leaves {1e3 * rms:.2f} mV rms")

    # The sink limit is the amplifier's current where the output is lowest, and the
    # current through ro is added because the model's second stage also feeds ro.
    lowest = int(np.argmin(swing))
    if not current[lowest] < 0:
        raise FitError("the amplifier does not sink current at the negative limit")
    parameters = {"vpos": vpos, "vneg": vneg, "knee": knee,
                  "isink": float(-current[lowest] - vneg / ro),
                  "isource": float(SOURCE_MARGIN * (np.max(current) + vpos / ro))}
    for order, value in zip(BEND_ORDERS, scaled):
        parameters[f"poly{order}"] = float(value / scale ** order)
    return parameters


def _table(folder, name):
    try:
        return read_table(folder / name)
    except WaveError as error:
        raise FitError(str(error)) from None


def _column(table, name, path):
    try:
        return column(table, name, path)
    except WaveError as error:
        raise FitError(str(error)) from None


def fit(folder):
    """Parameters of nephos_integrator from the block runs in folder."""
    folder = Path(folder)
    fast = read_mode(folder)
    path = folder / DECKS["integrator_ac.spice"]
    table = _table(folder, path.name)
    ac = fit_ac(_column(table, "frequency", path).real, _column(table, "v(outv)", path),
                -_column(table, "i(vsigv)", path), _column(table, "v(xdutv.xcore.vm)", path),
                _column(table, "v(outz)", path), fast=fast)

    path = folder / DECKS["integrator_dc.spice"]
    table = _table(folder, path.name)
    dc = fit_dc(_column(table, "v-sweep", path), _column(table, "v(out)", path),
                _column(table, "i(vsense)", path), ac["ro"])
    print(f"fitted {folder.name} in the {MODES[fast]} mode: g {ac['ri'] / ac['rin']:.4f}, "
          f"tau {1e6 * ac['ri'] * ac['ci']:.4f} us, GBW {ac['gm1'] / (2e6 * np.pi * ac['cc']):.2f} MHz, "
          f"clips {dc['vpos']:+.3f} {dc['vneg']:+.3f} V",
          file=sys.stderr, flush=True)
    return {**ac, **dc}
