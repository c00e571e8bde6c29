"""Model testbench: stimulus, deck rewriting and figures"""

from pathlib import Path

import numpy as np
import pytest

from nephos import measure, model_bench
from nephos.pulses import find_pulses
from nephos.waves import WaveError, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def sampled(points, step=0.5e-9):
    times, values = zip(*points)
    grid = np.arange(0, times[-1] + 5e-6, step)
    return grid, np.interp(grid, times, values)


# sweep stimulus

def test_sweep_charges_span_and_spacing():
    charges = model_bench.sweep_charges()
    assert len(charges) == 64
    assert charges[0] == pytest.approx(0.4)
    assert charges[-1] == pytest.approx(20.0)
    assert np.allclose(np.diff(charges), 19.6 / 63)


def test_sweep_charges_refuse_reversed_range():
    with pytest.raises(model_bench.ModelError):
        model_bench.sweep_charges(64, 20.0, 0.4)


def test_sweep_stimulus_carries_each_charge():
    charges = [0.4, 7.0, 20.0, 1.0]
    for fast, spacing in [(0, 20e-6), (1, 15e-6)]:
        assert model_bench.SWEEP_SPACING[fast] == spacing
        time, current = sampled(model_bench.sweep_stimulus(charges, spacing))
        found = find_pulses(time, current)
        assert [charge * 1e15 for charge, _ in found] == pytest.approx(charges, rel=1e-3)
        arrivals = [arrival for _, arrival in found]
        assert np.diff(arrivals) == pytest.approx([spacing] * 3, rel=1e-6)


def test_sweep_deck_runs_in_the_mode_given():
    for fast in (0, 1):
        text = model_bench.sweep_deck([0.4, 20.0], ".param vdd=1.8", ["/run/csa_pz.osdi"], fast)
        assert f".param fast={fast}\n" in text
        assert "xdut in out vref fast vdd 0 channel_model" in text
    with pytest.raises(model_bench.ModeError):
        model_bench.sweep_deck([0.4, 20.0], ".param vdd=1.8", ["/run/csa_pz.osdi"], 2)


# figures

def test_peak_error_sign_and_scale():
    assert model_bench.peak_error_pct(412.0, 400.0) == pytest.approx(3.0)
    assert model_bench.peak_error_pct(388.0, 400.0) == pytest.approx(-3.0)
    assert model_bench.peak_error_pct(400.0, 412.0) == pytest.approx(-2.9126, rel=1e-4)


def test_peak_error_refuses_missing_transistor_peak():
    with pytest.raises(model_bench.ModelError):
        model_bench.peak_error_pct(400.0, 0.0)
    with pytest.raises(model_bench.ModelError):
        model_bench.peak_error_pct(float("nan"), 400.0)


def shaped(time, arrival, height, tau=0.46e-6):
    x = np.clip((time - arrival) / tau, 0, None)
    return height * x ** 4 * np.exp(4 - x) / 4 ** 4


def test_sweep_heights_from_known_pulses():
    charges = [0.4, 10.0, 20.0]
    spacing = model_bench.SWEEP_SPACING[0]
    time, current = sampled(model_bench.sweep_stimulus(charges, spacing), step=2e-9)
    gain = 20.0
    bent = [gain * charge * (1 - 0.002 * charge) for charge in charges]
    out = 0.9 + sum(shaped(time, model_bench.SWEEP_FIRST + index * spacing + 5e-9, height * 1e-3)
                    for index, height in enumerate(bent))
    table = {"time": time, "i(vq)": current, "v(out)": out}
    found, heights = model_bench.sweep_heights(table)
    assert found == pytest.approx(charges, rel=1e-3)
    assert heights == pytest.approx(bent, rel=1e-3)
    assert measure.inl_pct(found, heights) > 0.1


def test_sweep_heights_refuse_garbled_table():
    with pytest.raises(WaveError):
        model_bench.sweep_heights(read_table(CASES / "garbled.txt"))


# decks and cards

def test_model_deck_swaps_channel_for_model():
    deck = (ROOT / "benches" / "pulse.spice").read_text()
    text = model_bench.as_model(deck, ".param vdd=1.8\n.param vref=0.9", ["/run/csa_pz.osdi"], 0)
    assert ".lib" not in text
    assert "cells/channel.spice" not in text
    assert "xdut in out vref fast vdd 0 channel_model\n" in text
    assert text.index("pre_osdi /run/csa_pz.osdi") > text.index(".control")
    assert ".param vref=0.9" in text
    # the model has no transistors, so the sink probes go
    assert "@m." in deck and "@m." not in text
    assert "wrdata pulse.txt" in text


def test_decks_take_the_mode_of_the_run():
    deck = (ROOT / "benches" / "pulse.spice").read_text()
    assert ".param fast=0\n" in deck
    for fast in (1, 0):
        for text in (model_bench.as_model(deck, ".param vdd=1.8", ["/run/csa_pz.osdi"], fast),
                     model_bench.as_transistors(deck, fast)):
            assert model_bench.mode_values(text) == [str(fast)]
    with pytest.raises(model_bench.ModeError):
        model_bench.as_transistors(deck, 2)


def test_decks_refuse_a_bench_without_one_mode_line():
    deck = (ROOT / "benches" / "pulse.spice").read_text()
    with pytest.raises(model_bench.ModelError, match="mode"):
        model_bench.as_transistors(deck.replace(".param fast=0\n", ""), 1)
    with pytest.raises(model_bench.ModelError, match="mode"):
        model_bench.as_model(deck.replace(".param fast=0\n", ".param fast=0\n.param fast=1\n"), "", ["x.osdi"], 1)


def test_transistor_deck_reads_the_run_folder():
    deck = (ROOT / "benches" / "pulse.spice").read_text()
    text = model_bench.as_transistors(deck, 0)
    assert ".include header.spice\n.include cells.spice\n.include channel.spice" in text
    assert "sky130.lib.spice" not in text


def test_model_deck_refuses_bench_without_channel():
    with pytest.raises(model_bench.ModelError):
        model_bench.as_model("title\n.param fast=0\n.control\n.endc\n.end\n", "", ["x.osdi"], 0)


# the mode of a run: the row's parameter and the header agree, or the bench's own line stands

def test_run_mode_from_the_row():
    deck = ".param fast=0\n"
    assert model_bench.run_mode({"SIGNOFF_FAST": "1"}, ".temp 27\n.param fast=1\n", deck) == 1
    assert model_bench.run_mode({"SIGNOFF_FAST": "0"}, ".param fast=0\n", ".param fast=1\n") == 0
    assert model_bench.run_mode({}, ".temp 27\n", deck) == 0
    assert model_bench.run_mode({}, ".temp 27\n", ".param fast=1\n") == 1


def test_run_mode_refuses_disagreement_and_garble():
    deck = ".param fast=0\n"
    with pytest.raises(model_bench.ModeError, match="header sets no mode"):
        model_bench.run_mode({"SIGNOFF_FAST": "1"}, ".temp 27\n", deck)
    with pytest.raises(model_bench.ModeError, match="not set"):
        model_bench.run_mode({}, ".param fast=1\n", deck)
    with pytest.raises(model_bench.ModeError, match="sets the mode to"):
        model_bench.run_mode({"SIGNOFF_FAST": "1"}, ".param fast=0\n", deck)
    with pytest.raises(model_bench.ModeError, match="not 0 or 1"):
        model_bench.run_mode({"SIGNOFF_FAST": "yes"}, ".param fast=yes\n", deck)
    with pytest.raises(model_bench.ModeError, match="no mode"):
        model_bench.run_mode({}, ".temp 27\n", "* no mode\n")


def test_model_cards_refuse_non_finite_fit():
    with pytest.raises(model_bench.ModelError):
        model_bench.model_cards({"csa_pz": {"cf": float("nan")}})
    text = model_bench.model_cards({"csa_pz": {"cf": 2.5e-13}, "integrator": {"gain": 2.183}})
    assert ".model csa_pz_fit nephos_csa_pz cf=2.5e-13" in text
    assert ".model integrator_fit nephos_integrator gain=2.183" in text


def test_corner_params_need_vdd():
    assert model_bench.corner_params(".temp 27\n.param vdd=1.8\n.include x\n") == ".temp 27\n.param vdd=1.8"
    with pytest.raises(model_bench.ModelError):
        model_bench.corner_params(".temp 27\n")


# sweep table and plot

def test_residuals_follow_the_bend():
    from nephos import model_sweep
    charges = np.linspace(0.4, 20, 64)
    heights = 20 * charges - 0.01 * (charges - 10.2) ** 2
    residuals = model_sweep.residuals_pct(charges, heights)
    assert np.max(np.abs(residuals)) == pytest.approx(measure.inl_pct(charges, heights))
    assert residuals[0] < 0 and residuals[32] > 0


def test_sweep_file_must_have_two_columns(tmp_path):
    from nephos import model_sweep
    path = tmp_path / "heights.txt"
    path.write_text("1 2 3\n4 5 6\n7 8 9\n")
    with pytest.raises(measure.MeasureError):
        model_sweep.sweep_heights(path)
    with pytest.raises(OSError):
        model_sweep.sweep_heights(tmp_path / "missing.txt")


# ngspice runs

def test_run_fails_on_an_error_inside_control(tmp_path):
    from nephos.corners import run_ngspice
    (tmp_path / "deck.spice").write_text("missing vector\nv1 1 0 1\nr1 1 0 1k\n.control\nop\n"
                                         "wrdata x.txt v(1) v(nothere)\n.endc\n.end\n")
    with pytest.raises(SystemExit, match="no such vector"):
        run_ngspice(tmp_path, "deck.spice", "run.log")
    (tmp_path / "good.spice").write_text("fine\nv1 1 0 1\nr1 1 0 1k\n.control\nop\nwrdata x.txt v(1)\n.endc\n.end\n")
    run_ngspice(tmp_path, "good.spice", "good.log")
    assert (tmp_path / "x.txt").is_file()


# the sweep's spacing: the output must be back at its idle level when the next charge arrives

def test_sweep_tail_from_a_known_offset():
    charges = [20.0, 20.0, 20.0]
    spacing = model_bench.SWEEP_SPACING[1]
    time, current = sampled(model_bench.sweep_stimulus(charges, spacing), step=2e-9)
    first = model_bench.SWEEP_FIRST
    for offset in (2e-3, -2e-3):
        # the output steps by offset after the first charge and stays there
        out = 0.9 + offset * (time > first + 1e-6)
        table = {"time": time, "i(vq)": current, "v(out)": out}
        assert model_bench.tail_pct(table, 400.0) == pytest.approx(0.5, rel=1e-6)
        assert model_bench.tail_pct(table, 200.0) == pytest.approx(1.0, rel=1e-6)
    settled = {"time": time, "i(vq)": current, "v(out)": np.full_like(time, 0.9)}
    assert model_bench.tail_pct(settled, 400.0) == pytest.approx(0.0, abs=1e-9)


def test_sweep_run_folder_of_each_mode(tmp_path):
    from nephos import model_sweep
    from nephos.decks import run_folder
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt_fast_1").mkdir()
    (tmp_path / "ss_hot_fast_1").mkdir()
    assert run_folder(tmp_path, "tt", False) == tmp_path / "tt"
    assert run_folder(tmp_path, "tt", True) == tmp_path / "tt_fast_1"
    with pytest.raises(OSError):
        run_folder(tmp_path, "ff_cold", True)
    assert model_sweep.main(["--corner", "ff_cold", "--fast", "--runs", str(tmp_path)]) == 1
