"""Charge amplifier fit against records made from known parameters."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from nephos import fit_csa

CASES = Path(__file__).parent / "cases"

KNOWN = {"gm": 3e-3, "ro": 3e6, "co": 0.3e-12, "tp": 4e-9, "a1": 0.5e-9, "a2": 0.1e-18,
         "cin": 2.8e-12, "cf": 0.26e-12, "rf": 8e6, "cline": 0.3e-12,
         "af": 0.96, "rout": 2.0e3, "ccsa": 0.1e-12, "rpz": 128e3, "cpz": 11.5e-12, "cpar": 0.17e-12,
         "k2": -0.02, "k3": -0.05}
RIN = 45e3
IDLE = 0.8
STOP = 10e-6


def charge(time, start=fit_csa.ARRIVAL, total=20e-15, width=10e-9, edge=2e-9):
    flat = total / (width - edge)
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((start + width - time) / edge, 0, 1)
    return flat * np.minimum(rise, fall)


def follower_and_load(p, x):
    """V(csa), V(pz) and the load current for V(x), with Rin to a virtual ground."""
    length = 3 * x.size
    s = 2j * np.pi * np.fft.rfftfreq(length, fit_csa.SAMPLE)
    network = 1 / p["rpz"] + s * p["cpz"]
    pz_per_csa = network / (network + s * p["cpar"] + 1 / RIN)
    csa_load = s * p["ccsa"] + network * (1 - pz_per_csa)
    drive = np.fft.rfft(p["af"] * x * (1 + x * (p["k2"] + x * p["k3"])), length)
    csa = drive / (1 + p["rout"] * csa_load)
    pz = csa * pz_per_csa
    back = lambda spectrum: np.fft.irfft(spectrum, length)[:x.size]
    return back(csa), back(pz), back(pz / RIN)


def write_table(path, columns):
    names, rows = [], []
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            rows += [values.real, values.imag]
        else:
            names.append(name)
            rows.append(values)
    body = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.array(rows).T)
    path.write_text(" " + " ".join(names) + "\n" + body + "\n")


def synthetic_folder(folder, p=KNOWN):
    # step on an even grid, written as the fine edge and the coarse tail
    time = np.arange(0, STOP, fit_csa.SAMPLE)
    current = charge(time)
    vin, x = fit_csa.model_step(p, current, time.size)
    csa, pz, load = follower_and_load(p, x)
    columns = {"time": time, "i(vq)": current, "i(vload)": load, "v(in)": IDLE + vin,
               "v(xcsa.x)": IDLE + x, "v(csa)": IDLE + csa, "v(pz)": IDLE + pz}
    write_table(folder / "csa_edge.txt", {name: values[time < 0.8e-6] for name, values in columns.items()})
    write_table(folder / "csa_step.txt", {name: values[::4] for name, values in columns.items()})

    # loop probes
    frequency = np.logspace(0, 9, 181)
    v_amp, v_feed, i_probe = fit_csa.model_probes(p, frequency)
    write_table(folder / "csa_loop.txt", {"frequency": frequency, "v(av)": v_amp, "v(fv)": v_feed, "i(vpi)": i_probe})

    # leakage sweep through the bend and a hard clip
    leak = np.linspace(-200e-9, 200e-9, 401)
    swing = np.clip(-leak * p["rf"], -0.78, 1.0)
    drive = np.clip(p["af"] * swing * (1 + swing * (p["k2"] + swing * p["k3"])), -0.74, 0.55)
    drawn = drive / (p["rout"] + p["rpz"] + RIN)
    write_table(folder / "csa_leakage.txt", {"i-sweep": leak, "i(vload)": drawn, "v(xcsa.x)": IDLE + swing,
                                         "v(csa)": IDLE + drive - p["rout"] * drawn})
    return folder


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    folder = synthetic_folder(tmp_path_factory.mktemp("known"))
    print("fitting a record made from known parameters")
    return fit_csa.fit(folder)


# recovery of known parameters

@pytest.mark.parametrize("name", ["af", "rout", "rpz", "cpz", "cpar", "ccsa"])
def test_follower_and_pole_zero_recovered(fitted, name):
    assert fitted[name] == pytest.approx(KNOWN[name], rel=0.03)


@pytest.mark.parametrize("name", list(fit_csa.AMPLIFIER))
def test_amplifier_and_line_recovered(fitted, name):
    assert fitted[name] == pytest.approx(KNOWN[name], rel=0.03)


def test_bend_and_limits_recovered(fitted):
    assert fitted["k2"] == pytest.approx(KNOWN["k2"], abs=0.005)
    assert fitted["k3"] == pytest.approx(KNOWN["k3"], abs=0.01)
    assert fitted["vhigh"] == pytest.approx(0.55, abs=0.005)
    assert fitted["vlow"] == pytest.approx(-0.74, abs=0.005)
    assert fitted["xlow"] < 0 < fitted["xhigh"]


def test_every_value_is_a_finite_float(fitted):
    assert all(isinstance(value, float) and np.isfinite(value) for value in fitted.values())


# refusals

def test_missing_table_raises(tmp_path):
    synthetic_folder(tmp_path)
    (tmp_path / "csa_loop.txt").unlink()
    with pytest.raises(fit_csa.FitError):
        fit_csa.fit(tmp_path)


def test_garbled_table_raises(tmp_path):
    synthetic_folder(tmp_path)
    shutil.copy(CASES / "garbled.txt", tmp_path / "csa_step.txt")
    with pytest.raises(fit_csa.FitError):
        fit_csa.fit(tmp_path)


def test_table_without_a_column_raises(tmp_path):
    synthetic_folder(tmp_path)
    text = (tmp_path / "csa_leakage.txt").read_text().replace("v(csa)", "v(out)")
    (tmp_path / "csa_leakage.txt").write_text(text)
    with pytest.raises(fit_csa.FitError):
        fit_csa.fit(tmp_path)


def test_reversed_load_current_raises(tmp_path):
    synthetic_folder(tmp_path)
    names = ["time"] + fit_csa.STEP_COLUMNS
    step = fit_csa._uniform(fit_csa._merge(fit_csa._table(tmp_path / "csa_edge.txt", names),
                                           fit_csa._table(tmp_path / "csa_step.txt", names)))
    step["i(vload)"] = -step["i(vload)"]
    with pytest.raises(fit_csa.FitError):
        fit_csa.fit_pole_zero(step)


def test_simulate_needs_the_corner_files(tmp_path):
    with pytest.raises(fit_csa.FitError):
        fit_csa.simulate(tmp_path)
