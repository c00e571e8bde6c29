"""Tests of the peaking-time spread terms."""

import math

import numpy as np
import pytest

from nephos import spread


def test_stretch_gives_each_end_against_its_neighbour():
    print("stretch of a 2% short end and a 1% long end")
    at_short, at_long = spread.stretch(1.40, 1.428, 2.60, 2.60 / 1.01)
    assert at_short == pytest.approx(2.0)
    assert at_long == pytest.approx(1.0)


def test_stretch_sign_follows_the_order():
    print("a neighbour beyond the end narrows the spread")
    assert spread.stretch(1.428, 1.40, 2.55, 2.60)[0] == pytest.approx(-1.96, abs=0.01)
    assert spread.stretch(1.428, 1.40, 2.55, 2.60)[1] == pytest.approx(-1.92, abs=0.01)
    assert spread.stretch(1.40, 1.428, 2.60, 2.55)[1] == pytest.approx(1.96, abs=0.01)


def test_stretch_fails_on_a_missing_time():
    print("a zero peaking time is refused")
    with pytest.raises(spread.SpreadError):
        spread.stretch(0.0, 1.4, 2.6, 2.5)


def test_width_offset_matches_the_kit_formula():
    print("0.69 um moves 1.6%, 2.85 um 0.4%, and ss against ff")
    assert spread.width_offset_pct(0.69, 5.5e-9) == pytest.approx(-1.57, abs=0.01)
    assert spread.width_offset_pct(0.69, -5.5e-9) == pytest.approx(1.62, abs=0.01)
    assert spread.width_offset_pct(2.85, 5.5e-9) == pytest.approx(-0.385, abs=0.005)
    assert spread.width_offset_pct(0.35, 5.5e-9) == pytest.approx(-3.26, abs=0.01)
    with pytest.raises(spread.SpreadError):
        spread.width_offset_pct(0.0, 5.5e-9)


def test_crossover_delay_sums_the_stages():
    print("four 1 MHz crossovers give four times 159 ns")
    assert spread.crossover_delay_ns([1.0] * 4) == pytest.approx(4e3 / (2 * math.pi))
    assert spread.crossover_delay_ns([2.0, 1.0]) == spread.crossover_delay_ns([1.0, 2.0])
    with pytest.raises(spread.SpreadError):
        spread.crossover_delay_ns([])
    with pytest.raises(spread.SpreadError):
        spread.crossover_delay_ns([5.0, -1.0])


def test_rise_of_a_single_pole_step():
    print("a 10 ns pole rises from 10 to 90% in 22 ns, either polarity")
    time = np.linspace(0, 200e-9, 4001)
    step = 1 - np.exp(-time / 10e-9)
    assert spread.rise_ns(time, 0.3 + step) == pytest.approx(10 * math.log(9), rel=1e-3)
    assert spread.rise_ns(time, 0.3 - 0.1 * step) == pytest.approx(10 * math.log(9), rel=1e-3)
    assert spread.rise_ns(time, 0.3 + 0.5 * (1 - np.exp(-time / 20e-9))) == pytest.approx(20 * math.log(9), rel=1e-3)


def test_rise_fails_on_a_flat_or_short_signal():
    print("a flat signal and a two-sample signal are refused")
    with pytest.raises(spread.SpreadError):
        spread.rise_ns(np.arange(5.0), np.ones(5))
    with pytest.raises(spread.SpreadError):
        spread.rise_ns([0.0, 1.0], [0.0, 1.0])


def test_ends_are_the_shortest_and_longest_in_either_order():
    print("ends of three points, listed both ways")
    peaking = {"ss_low_cold_1v9": 0.7149, "fs_low_cold_1v9": 0.7145, "sf_high_hot_1v7": 1.2706}
    assert spread.ends(peaking) == ("fs_low_cold_1v9", "sf_high_hot_1v7")
    assert spread.ends(dict(reversed(list(peaking.items())))) == ("fs_low_cold_1v9", "sf_high_hot_1v7")
    with pytest.raises(spread.SpreadError):
        spread.ends({})


def test_neighbours_differ_in_one_axis():
    print("supply and transistor neighbours of an end")
    supply, transistor = (neighbour for _, neighbour in spread.TERMS)
    assert supply("ss_low_cold_1v9") == "ss_low_cold_1v7"
    assert supply("ff_high_hot_1v7") == "ff_high_hot_1v9"
    assert transistor("sf_high_hot_1v7") == "tt_high_hot_1v7"


def test_grid_ends_need_the_grid_run(tmp_path):
    print("no grid run, no ends")
    with pytest.raises(spread.SpreadError, match="make crossings"):
        spread.grid_ends(tmp_path / "crossings.log")
    (tmp_path / "crossings.log").write_text("pulse tt: peaking_us=1.9\npulse tt fast=1: peaking_us=0.97\n")
    with pytest.raises(spread.SpreadError, match="not the whole grid"):
        spread.grid_ends(tmp_path / "crossings.log")


def test_grid_ends_read_the_pulse_lines_only(tmp_path):
    print("a lost run of another testbench leaves the ends alone")
    lines = [f"pulse p{k}_1v7: peaking_us={1.5 + k / 100}" for k in range(100)]
    lines += [f"pulse p{k}_1v7 fast=1: peaking_us={0.75 + k / 200}" for k in range(100)]
    lines.append("integrator_loop p3_1v7 fast=1: ngspice: exit code -9; see run.log")
    (tmp_path / "crossings.log").write_text("\n".join(lines) + "\n")
    assert spread.grid_ends(tmp_path / "crossings.log") == {"slow": ("p0_1v7", "p99_1v7"), "fast": ("p0_1v7", "p99_1v7")}
