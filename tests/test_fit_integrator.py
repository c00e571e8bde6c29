"""Integrator model fit against responses with known parameters"""

import numpy as np
import pytest

from nephos import fit_integrator
from nephos.fit_integrator import FitError

KNOWN = {"rin": 45e3, "crin": 20e-15, "ri": 98.2e3, "ci": 3.7e-12, "cm": 0.7e-12,
         "gm1": 0.24e-3, "r1": 1.5e6, "c1": 2.8e-12, "cc": fit_integrator.drawn_ratio(fit_integrator.CELL.read_text(), 0) * 3.7e-12,
         "rz": 8.2e3, "gm2": 0.3e-3, "ro": 350e3}
FREQUENCY = 10 ** np.arange(1, 9.01, 0.05)
# the feedback resistor and the next stage's input resistor, both to virtual grounds
LOAD = 1 / (1 / KNOWN["ri"] + 1 / KNOWN["rin"])


def synthetic_sweep(vpos=0.85, vneg=-0.45, slope=-2.18, poly2=2e-3, poly3=-3e-3):
    sweep = np.round(np.arange(-0.5, 0.4 + 1e-9, 1e-3), 6)
    swing = slope * sweep
    for _ in range(50):
        swing = slope * sweep + poly2 * swing ** 2 + poly3 * swing ** 3
    swing = np.clip(swing, vneg, vpos)
    return sweep, 0.9 + swing, swing / LOAD


# small-signal model

def test_response_at_low_frequency():
    gain, admittance, summing, impedance = fit_integrator.response(KNOWN, [10.0])
    amplifier = KNOWN["gm1"] * KNOWN["r1"] * KNOWN["gm2"] / (1 / KNOWN["ro"] + 1 / LOAD)
    loop = amplifier * KNOWN["rin"] / (KNOWN["rin"] + KNOWN["ri"])
    assert gain[0].real == pytest.approx(-KNOWN["ri"] / KNOWN["rin"] * loop / (1 + loop), rel=2e-3)
    assert admittance[0].real == pytest.approx(1 / KNOWN["rin"], rel=2e-3)
    assert summing[0].real == pytest.approx(-gain[0].real / amplifier, rel=2e-2)
    assert impedance[0].real > 0


def test_response_needs_every_parameter():
    partial = dict(KNOWN)
    del partial["cc"]
    with pytest.raises(FitError, match="cc"):
        fit_integrator.response(partial, FREQUENCY)


# AC fit

def test_ac_fit_recovers_known_parameters():
    fitted = fit_integrator.fit_ac(FREQUENCY, *fit_integrator.response(KNOWN, FREQUENCY), fast=0)
    for name in ("rin", "ri", "ci", "cm", "gm1", "cc", "gm2", "ro"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=0.03), name
    assert fitted["ri"] / fitted["rin"] == pytest.approx(2.182, rel=1e-3)
    assert fitted["ri"] * fitted["ci"] == pytest.approx(0.3633e-6, rel=1e-3)


def test_ac_fit_frees_the_miller_capacitor_for_a_weak_output_stage(capsys):
    weak = dict(KNOWN, cc=20e-12, gm1=0.8e-3, gm2=50e-6)
    fitted = fit_integrator.fit_ac(FREQUENCY, *fit_integrator.response(weak, FREQUENCY), fast=0)
    assert "free Miller" in capsys.readouterr().err
    for name in ("cc", "gm1", "gm2"):
        assert fitted[name] == pytest.approx(weak[name], rel=0.03), name


def test_ac_fit_holds_the_drawn_miller_capacitor(capsys):
    fitted = fit_integrator.fit_ac(FREQUENCY, *fit_integrator.response(KNOWN, FREQUENCY), fast=0)
    assert "drawn Miller" in capsys.readouterr().err
    assert fitted["cc"] / fitted["ci"] == pytest.approx(fit_integrator.drawn_ratio(fit_integrator.CELL.read_text(), 0), rel=1e-9)


def test_ac_fit_refuses_a_non_inverting_stage():
    gain, admittance, summing, impedance = fit_integrator.response(KNOWN, FREQUENCY)
    with pytest.raises(FitError, match="invert"):
        fit_integrator.fit_ac(FREQUENCY, -gain, admittance, summing, impedance, fast=0)


def test_ac_fit_refuses_a_gain_it_cannot_follow():
    gain, admittance, summing, impedance = fit_integrator.response(KNOWN, FREQUENCY)
    bump = 1 + 0.15 * np.exp(-np.log(FREQUENCY / 300e3) ** 2)
    with pytest.raises(FitError, match="misses"):
        fit_integrator.fit_ac(FREQUENCY, gain * bump, admittance, summing, impedance, fast=0)


def test_ac_fit_refuses_a_garbled_response():
    gain, admittance, summing, impedance = fit_integrator.response(KNOWN, FREQUENCY)
    gain[40] = np.nan
    with pytest.raises(FitError, match="non-finite"):
        fit_integrator.fit_ac(FREQUENCY, gain, admittance, summing, impedance, fast=0)
    with pytest.raises(FitError, match="equal arrays"):
        fit_integrator.fit_ac(FREQUENCY[:-1], admittance, admittance, summing, impedance, fast=0)


# DC fit

def test_dc_fit_recovers_limits_and_bend():
    fitted = fit_integrator.fit_dc(*synthetic_sweep(), ro=KNOWN["ro"])
    assert fitted["vpos"] == pytest.approx(0.85, abs=1e-6)
    assert fitted["vneg"] == pytest.approx(-0.45, abs=1e-6)
    assert 2e-3 <= fitted["knee"] <= 5e-3
    assert fitted["isink"] == pytest.approx(0.45 / LOAD + 0.45 / KNOWN["ro"], rel=1e-3)
    level = np.linspace(-0.4, 0.8, 13)
    bend = sum(fitted[f"poly{order}"] * level ** order for order in fit_integrator.BEND_ORDERS)
    assert bend == pytest.approx(2e-3 * level ** 2 - 3e-3 * level ** 3, abs=2e-5)


def test_dc_fit_refuses_a_sweep_that_does_not_clip():
    sweep, output, current = synthetic_sweep(vpos=5, vneg=-5)
    with pytest.raises(FitError, match="clip"):
        fit_integrator.fit_dc(sweep, output, current, ro=KNOWN["ro"])


def test_dc_fit_refuses_a_non_inverting_stage():
    sweep, output, current = synthetic_sweep()
    with pytest.raises(FitError, match="inverting"):
        fit_integrator.fit_dc(sweep, 1.8 - output, current, ro=KNOWN["ro"])


def test_dc_fit_refuses_a_garbled_sweep():
    sweep, output, current = synthetic_sweep()
    with pytest.raises(FitError, match="rise"):
        fit_integrator.fit_dc(sweep[::-1], output, current, ro=KNOWN["ro"])
    output[100] = np.inf
    with pytest.raises(FitError, match="non-finite"):
        fit_integrator.fit_dc(sweep, output, current, ro=KNOWN["ro"])


# tables and runs

def test_fit_refuses_a_missing_table(tmp_path):
    (tmp_path / "mode.spice").write_text(".param fast=0\n")
    with pytest.raises(FitError, match="no such table"):
        fit_integrator.fit(tmp_path)


def test_fit_refuses_a_garbled_table(tmp_path):
    (tmp_path / "mode.spice").write_text(".param fast=0\n")
    (tmp_path / "integrator_ac.txt").write_text("frequency v(outv) v(outv)\n1.0 -2.18 zero\n2.0 -2.18 0.0\n")
    with pytest.raises(FitError, match="unreadable"):
        fit_integrator.fit(tmp_path)


def test_fit_refuses_a_table_without_its_columns(tmp_path):
    (tmp_path / "mode.spice").write_text(".param fast=0\n")
    rows = "\n".join(f"{f:.6e} -2.18 0.0" for f in FREQUENCY)
    (tmp_path / "integrator_ac.txt").write_text("frequency v(outv) v(outv)\n" + rows + "\n")
    with pytest.raises(FitError, match="no column i\\(vsigv\\)"):
        fit_integrator.fit(tmp_path)


def test_simulate_refuses_a_folder_without_models(tmp_path):
    with pytest.raises(FitError, match="header.spice"):
        fit_integrator.simulate(tmp_path)


# drawn Miller capacitance over Ci in each mode; the squares are unequal so that a swap shows
SQUARES = ("xcc y z sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n"
           "xccs ccs z sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85\n"
           "xci vm o sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85\n"
           "xcif cif o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85\n")


def test_drawn_ratio_reads_the_squares_with_their_edge():
    slow = (20.15 ** 2 + 10.0 ** 2) / 30.0 ** 2
    fast = 20.15 ** 2 / (30.0 ** 2 + 5.0 ** 2)
    assert fit_integrator.drawn_ratio(SQUARES, 0) == pytest.approx(slow, rel=1e-12)
    assert fit_integrator.drawn_ratio(SQUARES, 1) == pytest.approx(fast, rel=1e-12)
    assert fit_integrator.drawn_ratio(SQUARES, 0) / fit_integrator.drawn_ratio(SQUARES, 1) == pytest.approx(1.281, rel=1e-3)


def test_drawn_ratio_of_the_cell_halves_in_the_fast_mode():
    text = fit_integrator.CELL.read_text()
    assert 0.2 < fit_integrator.drawn_ratio(text, 1) / fit_integrator.drawn_ratio(text, 0) < 0.5


def test_drawn_ratio_fails_without_the_capacitor():
    with pytest.raises(fit_integrator.FitError, match="xci"):
        fit_integrator.drawn_ratio("xcc y z sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n"
                                   "xccs ccs z sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n", 0)
    without_fast_ci = SQUARES.replace("xcif", "xcx")
    assert fit_integrator.drawn_ratio(without_fast_ci, 0) > 0
    with pytest.raises(fit_integrator.FitError, match="xcif"):
        fit_integrator.drawn_ratio(without_fast_ci, 1)


def test_drawn_ratio_refuses_a_mode_that_is_not_0_or_1():
    with pytest.raises(fit_integrator.FitError, match="not 0 or 1"):
        fit_integrator.drawn_ratio(SQUARES, 2)


def test_ac_fit_holds_the_fast_mode_ratio(capsys):
    ratio = fit_integrator.drawn_ratio(fit_integrator.CELL.read_text(), 1)
    fast = dict(KNOWN, rin=14.8e3, ri=34.5e3, ci=5.0e-12, cc=ratio * 5.0e-12)
    fitted = fit_integrator.fit_ac(FREQUENCY, *fit_integrator.response(fast, FREQUENCY), fast=1)
    assert "drawn Miller" in capsys.readouterr().err
    assert fitted["cc"] / fitted["ci"] == pytest.approx(ratio, rel=1e-9)
    assert fitted["ri"] * fitted["ci"] == pytest.approx(34.5e3 * 5.0e-12, rel=1e-3)


def test_read_mode_from_the_run_folder(tmp_path):
    (tmp_path / "mode.spice").write_text(".param fast=1\n")
    assert fit_integrator.read_mode(tmp_path) == 1
    (tmp_path / "mode.spice").write_text(".param fast=0\n")
    assert fit_integrator.read_mode(tmp_path) == 0


def test_read_mode_refuses_a_missing_or_garbled_mode(tmp_path):
    with pytest.raises(FitError, match="mode.spice"):
        fit_integrator.read_mode(tmp_path)
    (tmp_path / "mode.spice").write_text(".param fast=high\n")
    with pytest.raises(FitError, match="not 0 or 1"):
        fit_integrator.read_mode(tmp_path)
    (tmp_path / "mode.spice").write_text("* nothing\n")
    with pytest.raises(FitError, match="no mode"):
        fit_integrator.read_mode(tmp_path)
