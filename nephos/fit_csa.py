"""Charge amplifier and pole-zero model fit."""

from pathlib import Path

import numpy as np
from scipy import optimize

from nephos.blocks import run_decks
from nephos.decks import MODE_FILE
from nephos.measure import MeasureError, tian_loop_gain
from nephos.waves import WaveError, column, read_table

DECKS = {"csa_step.spice": ["csa_edge.txt", "csa_step.txt"],
         "csa_loop.spice": ["csa_loop.txt"],
         "csa_dc.spice": ["csa_leakage.txt"]}
STEP_COLUMNS = ["i(vq)", "i(vload)", "v(in)", "v(xcsa.x)", "v(csa)", "v(pz)"]
LOOP_COLUMNS = ["frequency", "v(av)", "v(fv)", "i(vpi)"]
LEAKAGE_COLUMNS = ["i-sweep", "i(vload)", "v(xcsa.x)", "v(csa)"]

# The model takes the input wire into cin, because the channel model hangs only the detector on in.
DETECTOR = 10e-12
SECTIONS = 8
ARRIVAL = 0.5e-6
JOIN = ARRIVAL + 0.25e-6
SAMPLE = 0.5e-9
PAD = 3
BAND = 400e6

# amplifier parameters fitted in logarithm, with starting values
AMPLIFIER = {"gm": 4e-3, "ro": 1.5e6, "co": 0.7e-12, "tp": 4e-9, "a1": 0.5e-9, "a2": 0.12e-18,
             "cin": 2.3e-12, "cf": 0.26e-12, "rf": 8e6, "cline": 0.32e-12}

# weights of V(in), of the edge of V(x) and of the loop gain
# Fit the loop gain above 20 kHz only, where the pulse has its energy. Below it the record is one
# plain pole (|T| f about 6.2 MHz at tt), which sets only the DC gain and the charge deficit.
IN_WEIGHT = 0.3
EDGE = 0.1e-6
EDGE_WEIGHT = 3.0
LOOP_WEIGHT = 0.1
LOOP_LOW = 20e3

# share of each clip level over which the follower's curvature is fitted
CURVE_SPAN = 0.7
KNEE = 0.02


class FitError(RuntimeError):
    pass


def simulate(folder):
    """Run the block's step, loop and leakage decks in a corner folder that holds the mode's mode.spice."""
    run_decks(folder, DECKS, ("header.spice", "cells.spice", "csa_pz.spice", MODE_FILE), FitError)


def _table(path, names):
    try:
        table = read_table(path)
        return {name: column(table, name, path) for name in names}
    except WaveError as error:
        raise FitError(str(error)) from None


def _merge(edge, step):
    """The fine record of the edge followed by the coarse record of the tail."""
    early, late = edge["time"].real <= JOIN, step["time"].real > JOIN
    return {name: np.concatenate([edge[name].real[early], step[name].real[late]]) for name in step}


def _uniform(step):
    """Increments about the idle level, on an even grid from just before the charge."""
    time = step["time"]
    if np.any(np.diff(time) <= 0) or time[0] > ARRIVAL - 0.3e-6 or time[-1] < ARRIVAL + 8e-6:
        raise FitError("the step record must rise in time and span the charge and 8 us after it")
    idle = (time > ARRIVAL - 0.3e-6) & (time < ARRIVAL - 0.05e-6)
    grid = np.arange(ARRIVAL - 0.1e-6, time[-1], SAMPLE)
    out = {"time": grid}
    for name in STEP_COLUMNS:
        out[name] = np.interp(grid, time, step[name] - np.mean(step[name][idle]))
    if np.max(np.abs(out["v(xcsa.x)"])) < 1e-3:
        raise FitError("the charge step does not move x")
    return out


def _derivative(step, name):
    return np.gradient(step[name], SAMPLE)


def _regress(rows, target):
    """Least squares with every column scaled to unit size first."""
    scale = np.sqrt(np.mean(rows ** 2, axis=0))
    if np.any(scale == 0) or not np.all(np.isfinite(rows)):
        raise FitError("a regression column is empty or not finite")
    solution, *_ = np.linalg.lstsq(rows / scale, target, rcond=None)
    return solution / scale


def fit_pole_zero(step):
    """Rpz, Cpz and the stray capacitance at pz from the load current."""
    across = step["v(csa)"] - step["v(pz)"]
    rows = np.column_stack([across, np.gradient(across, SAMPLE), -_derivative(step, "v(pz)")])
    conductance, cpz, cpar = _regress(rows, step["i(vload)"])
    if conductance <= 0 or cpz <= 0 or cpar < 0:
        raise FitError(f"pole-zero fit is unphysical: 1/Rpz {conductance:g}, Cpz {cpz:g}, Cpar {cpar:g}")
    return {"rpz": 1 / conductance, "cpz": cpz, "cpar": cpar}


def fit_follower(step, pole_zero, k2=0.0, k3=0.0):
    """Follower gain, output resistance and output capacitance from V(csa) against V(x).

    The gain is the slope at idle, so the bend of the leakage sweep is taken
    out of x first.
    """
    x = step["v(xcsa.x)"]
    drawn = step["i(vload)"] + pole_zero["cpar"] * _derivative(step, "v(pz)")
    slope = _derivative(step, "v(csa)")
    rows = np.column_stack([x * (1 + x * (k2 + x * k3)), -drawn, -slope, np.ones_like(drawn)])
    gain, resistance, product, _ = _regress(rows, step["v(csa)"])
    if not 0.5 < gain < 1.2 or resistance <= 0 or product < 0:
        raise FitError(f"follower fit is unphysical: gain {gain:g}, Rout {resistance:g}, Rout*C {product:g}")
    return {"af": gain, "rout": resistance, "ccsa": product / resistance}


def _matrices(p, broken=False):
    """Nodal conductance and capacitance of the amplifier, Cf and the line.

    Nodes are in, the inner line nodes, x on the line's side, the amplifier's
    fast pole, pole pair and its rate and, when the loop is broken, x on the
    amplifier's side with a probe branch between the two.
    """
    inner = list(range(1, SECTIONS))
    xf, fast, pair, rate = range(SECTIONS, SECTIONS + 4)
    xa = SECTIONS + 4 if broken else xf
    size = SECTIONS + (6 if broken else 4)
    g, c = np.zeros((size, size)), np.zeros((size, size))

    def conductor(matrix, a, b, value):
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value

    # input, feedback capacitor and line
    c[0, 0] += DETECTOR + p["cin"]
    conductor(c, 0, xf, p["cf"])
    chain = [xf] + inner + [0]
    for a, b in zip(chain[:-1], chain[1:]):
        conductor(g, a, b, SECTIONS / p["rf"])
    for node in inner:
        c[node, node] += p["cline"] / SECTIONS
    for node in (0, xf):
        c[node, node] += p["cline"] / (2 * SECTIONS)

    # a fast pole and a pole pair in cascade, then the transconductance into x
    for node, before, tau in ((fast, 0, p["tp"]), (pair, fast, p["a1"])):
        g[node, node] += 1
        g[node, before] -= 1
        c[node, node] += tau
    c[pair, rate] += np.sqrt(p["a2"])
    g[rate, rate] += 1
    c[rate, pair] -= np.sqrt(p["a2"])
    g[xa, pair] += p["gm"]
    g[xa, xa] += 1 / p["ro"]
    c[xa, xa] += p["co"]

    # probe from the amplifier's side to the line's side
    if broken:
        branch = size - 1
        g[xa, branch] += 1
        g[xf, branch] -= 1
        g[branch, xa] += 1
        g[branch, xf] -= 1
    return g, c


def _solve(g, c, omega, source):
    system = g[None, :, :] + 1j * omega[:, None, None] * c[None, :, :]
    right = np.broadcast_to(source, (omega.size, source.size))[..., None]
    return np.linalg.solve(system, right)[..., 0]


def model_step(p, current, count):
    """V(in) and V(x) of the model for a charge current leaving in, sampled every SAMPLE."""
    g, c = _matrices(p)
    length = PAD * count
    omega = 2 * np.pi * np.fft.rfftfreq(length, SAMPLE)
    source = np.zeros(g.shape[0])
    source[0] = -1

    # The charge has no content above the band, so the response there is left at zero.
    response = np.zeros((omega.size, g.shape[0]), dtype=complex)
    band = omega < 2 * np.pi * BAND
    response[band] = _solve(g, c, omega[band], source)
    spectrum = np.fft.rfft(current, length)
    waves = np.fft.irfft(response * spectrum[:, None], length, axis=0)[:count]
    return waves[:, 0], waves[:, SECTIONS]


def model_probes(p, frequency):
    """V(av), V(fv) and I(vpi) of the model broken at x, as the loop deck reads them."""
    g, c = _matrices(p, broken=True)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    xf, xa, branch = SECTIONS, SECTIONS + 4, g.shape[0] - 1
    voltage = np.zeros(g.shape[0])
    voltage[branch] = 1
    injected = np.zeros(g.shape[0])
    injected[xf] = 1
    first = _solve(g, c, omega, voltage)
    second = _solve(g, c, omega, injected)
    return first[:, xa], first[:, xf], second[:, branch]


def model_loop(p, frequency):
    """Loop gain of the model at x."""
    return tian_loop_gain(*model_probes(p, frequency))


def fit_amplifier(step, loop):
    """Amplifier, Cf and line from V(x) and V(in) on the charge and from the loop gain."""
    frequency = loop["frequency"].real
    try:
        measured = tian_loop_gain(loop["v(av)"], loop["v(fv)"], loop["i(vpi)"])
    except MeasureError as error:
        raise FitError(str(error)) from None
    keep = (np.abs(measured) > 0.01) & (frequency > LOOP_LOW)
    if np.count_nonzero(keep) < 20 or np.abs(measured[0]) < 100:
        raise FitError("the loop gain record is too short or too low to fit")
    frequency, measured = frequency[keep], measured[keep]

    count = step["time"].size
    current = step["i(vq)"]
    x, vin = step["v(xcsa.x)"], step["v(in)"]
    time = step["time"]
    weight = np.where((time > ARRIVAL) & (time < ARRIVAL + EDGE), EDGE_WEIGHT, 1.0) / np.sqrt(count)
    names = list(AMPLIFIER)

    def unpack(logs):
        return {name: float(np.exp(value)) for name, value in zip(names, logs)}

    def residual(logs):
        p = unpack(logs)
        model_in, model_x = model_step(p, current, count)
        ratio = np.log(model_loop(p, frequency) / measured)
        error = (model_x - x) / np.max(np.abs(x))
        return np.concatenate([weight * error,
                               IN_WEIGHT * weight * (model_in - vin) / np.max(np.abs(vin)),
                               LOOP_WEIGHT * np.concatenate([ratio.real, ratio.imag]) / np.sqrt(frequency.size)])

    start = np.log([AMPLIFIER[name] for name in names])
    result = optimize.least_squares(residual, start, ftol=1e-10, xtol=1e-10, max_nfev=1000)
    if not result.success:
        raise FitError(f"amplifier fit did not converge: {result.message}")
    p = unpack(result.x)
    _, model_x = model_step(p, current, count)
    error = np.sqrt(np.mean((model_x - x) ** 2)) / np.max(np.abs(x))
    if error > 0.01:
        raise FitError(f"amplifier fit leaves {100 * error:.2f}% rms on V(x)")
    return p


def fit_limits(leakage, follower):
    """Follower curvature and the clip levels of the drive, from the leakage sweep."""
    current = leakage["i-sweep"].real
    idle = int(np.argmin(np.abs(current)))
    if abs(current[idle]) > 1e-9 * max(1.0, np.ptp(current)):
        raise FitError("the leakage sweep does not pass through zero")
    x = leakage["v(xcsa.x)"].real - leakage["v(xcsa.x)"].real[idle]
    drive = leakage["v(csa)"].real + follower["rout"] * leakage["i(vload)"].real
    drive = drive - drive[idle]
    high, low = float(np.max(drive)), float(np.min(drive))
    if high < 0.2 or low > -0.2:
        raise FitError(f"the sweep does not reach the clip levels: {low:g} V to {high:g} V")

    # cubic in the linear range, normalized to unit slope at idle
    inside = (drive > CURVE_SPAN * low) & (drive < CURVE_SPAN * high)
    if np.count_nonzero(inside) < 8:
        raise FitError("too few sweep points inside the linear range")
    coefficients = np.polyfit(x[inside], drive[inside], 3)
    slope = coefficients[2]
    return {"k2": coefficients[1] / slope, "k3": coefficients[0] / slope,
            "xlow": float(np.min(x)), "xhigh": float(np.max(x)),
            "vlow": low, "vhigh": high, "knee": KNEE}


def fit(folder):
    """Parameters of nephos_csa_pz from the block runs in a corner folder."""
    folder = Path(folder)
    names = ["time"] + STEP_COLUMNS
    step = _uniform(_merge(_table(folder / "csa_edge.txt", names), _table(folder / "csa_step.txt", names)))
    loop = _table(folder / "csa_loop.txt", LOOP_COLUMNS)
    leakage = _table(folder / "csa_leakage.txt", LEAKAGE_COLUMNS)

    # The bend needs Rout and the follower's gain needs the bend, so the follower is fitted twice.
    pole_zero = fit_pole_zero(step)
    limits = fit_limits(leakage, fit_follower(step, pole_zero))
    follower = fit_follower(step, pole_zero, limits["k2"], limits["k3"])
    amplifier = fit_amplifier(step, loop)
    return {name: float(value) for name, value in {**amplifier, **follower, **pole_zero, **limits}.items()}
