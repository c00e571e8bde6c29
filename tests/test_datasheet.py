"""Datasheet measurements against signals with known answers."""

import struct

import numpy as np
import pytest
import signals

from nephos import datasheet, measure
from nephos.waves import WaveError

TAU = 0.364e-6
grid = signals.grid


def shaped(time, arrival, height, tau=TAU):
    return signals.shaped(time, arrival, height, tau)


def trapezoid(time, start, charge, width=40e-9, edge=10e-9):
    return signals.trapezoid(time, start, charge, width, edge)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" " + " ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.12e")


def png_size(path):
    with open(path, "rb") as stream:
        header = stream.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# straight line

def test_line_fit_of_known_line():
    slope, intercept, residual = datasheet.line_fit([5, 10, 15, 20], [315, 340, 365, 390])
    assert slope == pytest.approx(5.0)
    assert intercept == pytest.approx(290.0)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_line_fit_keeps_a_falling_slope():
    slope, _, _ = datasheet.line_fit([0, 1, 5], [0, -45, -225])
    assert slope == pytest.approx(-45.0)


def test_line_fit_refuses_short_flat_and_broken_input():
    for x, y in [([5], [300]), ([5, 5, 5], [300, 310, 320]), ([5, 10], [300, np.nan]), ([5, 10, 15], [300, 310])]:
        with pytest.raises(measure.MeasureError):
            datasheet.line_fit(x, y)


def test_label_of_fractions_and_negatives():
    assert datasheet.label(0.4) == "0p4"
    assert datasheet.label(5) == "5"
    assert datasheet.label(-1) == "minus_1"


# noise against detector capacitance

def pulse_tables(folder, height=0.4, charge=20e-15):
    time = grid(20e-6, 5e-9)
    for capacitance in datasheet.CAPACITANCES_PF:
        write_table(folder / f"pulse_{capacitance}pf.txt",
                    {"time": time, "i(vq)": trapezoid(time, 2e-6, charge), "v(out)": 0.9 + shaped(time, 2e-6, height)})


def enc_tables(folder, enc_of, height=0.4, charge=20e-15):
    """Flat noise spectra scaled to give enc_of(capacitance) with the pulse tables."""
    frequency = np.logspace(1, 8, 141)
    noise_rms = 1e-7 * np.sqrt(frequency[-1] - frequency[0])
    for capacitance in datasheet.CAPACITANCES_PF:
        density = 1e-7 * enc_of(capacitance) / (noise_rms / (height / (charge / measure.ELECTRON)))
        write_table(folder / f"noise_{capacitance}pf.txt",
                    {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, density)})
    pulse_tables(folder, height, charge)


def test_enc_cdet_of_known_line(tmp_path):
    enc_tables(tmp_path, lambda capacitance: 270 + 8 * capacitance)
    figures = datasheet.enc_cdet(tmp_path)
    assert figures["enc_10pf_e"] == pytest.approx(350, rel=2e-3)
    assert figures["enc_slope_e_per_pf"] == pytest.approx(8.0, rel=5e-3)
    assert figures["enc_intercept_e"] == pytest.approx(270, rel=5e-3)
    assert figures["enc_fit_residual_e"] < 1


def test_enc_point_halves_with_twice_the_gain(tmp_path):
    enc_tables(tmp_path, lambda capacitance: 300)
    first = datasheet.enc_points(tmp_path)[0][1]
    pulse_tables(tmp_path, height=0.8)
    assert datasheet.enc_points(tmp_path)[0][1] == pytest.approx(first / 2, rel=2e-3)


def test_enc_cdet_refuses_missing_and_garbled_tables(tmp_path):
    enc_tables(tmp_path, lambda capacitance: 300)
    (tmp_path / "noise_15pf.txt").unlink()
    with pytest.raises(WaveError):
        datasheet.enc_cdet(tmp_path)
    (tmp_path / "noise_15pf.txt").write_text(" frequency onoise_spectrum\n 10 1e-7\n 100 abc\n")
    with pytest.raises(WaveError):
        datasheet.enc_cdet(tmp_path)


# recovery

def test_recovery_time_of_exponential_either_sign():
    time = grid(60e-6, 5e-9)
    tail = 0.8 * np.exp(-np.clip(time - 2e-6, 0, None) / 2e-6) * (time >= 2e-6)
    expected = 2e-6 * np.log(0.8 / 4e-3)
    for sign in (1, -1):
        found = datasheet.recovery_time(time, 0.9 + sign * tail, 2e-6, 0.9, 4e-3, 60e-6)
        assert found == pytest.approx(expected, rel=2e-3)


def test_recovery_time_refuses_no_excursion_and_no_recovery():
    time = grid(60e-6, 5e-9)
    with pytest.raises(measure.MeasureError):
        datasheet.recovery_time(time, np.full_like(time, 0.9), 2e-6, 0.9, 4e-3, 60e-6)
    slow = 0.9 + 0.8 * np.exp(-np.clip(time - 2e-6, 0, None) / 20e-6) * (time >= 2e-6)
    with pytest.raises(measure.MeasureError):
        datasheet.recovery_time(time, slow, 2e-6, 0.9, 4e-3, 60e-6)


def recovery_table(folder, after_gain=1.0, spacings=(2e-6, 10e-6), big_charge=200e-15):
    time = grid(100e-6 * (2 + len(spacings)), 5e-9)
    current = trapezoid(time, 2e-6, 20e-15) + trapezoid(time, 102e-6, big_charge)
    out = 0.9 + shaped(time, 2e-6, 0.4) + shaped(time, 102e-6, 4.0)
    for index, spacing in enumerate(spacings):
        start = 202e-6 + 100e-6 * index
        current += trapezoid(time, start, big_charge) + trapezoid(time, start + spacing, 20e-15)
        out += shaped(time, start, 4.0) + after_gain * shaped(time, start + spacing, 0.4)
    write_table(folder / "recovery.txt", {"time": time, "i(vq)": current, "v(out)": out})


def test_recovery_figures_of_known_chain(tmp_path):
    recovery_table(tmp_path, after_gain=0.9)
    figures = datasheet.recovery(tmp_path)
    assert figures["lone_peak_mv"] == pytest.approx(400, rel=1e-3)
    assert figures["big_charge_fc"] == pytest.approx(200, rel=1e-3)
    assert figures["big_excursion_mv"] == pytest.approx(4000, rel=1e-3)
    assert figures["after_2us_peak_mv"] == pytest.approx(360, rel=2e-3)
    assert figures["after_10us_change_pct"] == pytest.approx(-10, abs=0.2)

    # The 2 us pulse peaks on the large pulse's tail, which the level keeps and the peak leaves out.
    tail = shaped(np.array([2e-6 + 4 * TAU]), 0, 4.0)[0]
    assert tail > 0.4
    assert figures["after_2us_level_mv"] == pytest.approx(360 + tail * 1e3, rel=2e-3)
    assert figures["after_10us_level_mv"] == pytest.approx(360, rel=0.05)

    # x^4 e^(4-x) of 4 V back within 4 mV, from the charge's centroid 20 ns after the pulse starts
    x = np.linspace(4, 60, 200001)
    tail = 4.0 * x ** 4 * np.exp(4 - x) / 4 ** 4
    expected = x[np.flatnonzero(tail > 4e-3)[-1]] * TAU - 20e-9
    assert figures["recovery_us"] == pytest.approx(expected * 1e6, abs=0.01)


def test_recovery_gain_change_keeps_its_sign(tmp_path):
    recovery_table(tmp_path, after_gain=1.05)
    assert datasheet.recovery(tmp_path)["after_10us_change_pct"] == pytest.approx(5, abs=0.2)


def test_recovery_refuses_wrong_order_and_small_ratio(tmp_path):
    with pytest.raises(measure.MeasureError):
        datasheet.recovery_events([(200e-15, 2e-6), (20e-15, 102e-6), (200e-15, 202e-6), (20e-15, 207e-6)])
    with pytest.raises(measure.MeasureError):
        datasheet.recovery_events([(20e-15, 2e-6), (200e-15, 102e-6), (20e-15, 202e-6), (200e-15, 207e-6)])
    recovery_table(tmp_path, big_charge=60e-15)
    with pytest.raises(measure.MeasureError):
        datasheet.recovery(tmp_path)


def test_recovery_refuses_missing_table(tmp_path):
    with pytest.raises(WaveError):
        datasheet.recovery(tmp_path)


# baseline against leakage

def leakage_table(path, current, level, height):
    time = grid(40e-6, 5e-9)
    write_table(path, {"time": time, "i(vleak)": np.full_like(time, current),
                       "i(vq)": trapezoid(time, 20e-6, 20e-15), "v(out)": level + shaped(time, 20e-6, height)})


def test_leakage_of_known_shift(tmp_path):
    for name, current in [("0na", 0), ("1na", 1e-9), ("5na", 5e-9), ("minus_1na", -1e-9)]:
        leakage_table(tmp_path / f"leakage_{name}.txt", current, 0.9 - 45e6 * current, 0.4 * (1 - 1e6 * current))
    figures = datasheet.leakage(tmp_path)
    assert figures["baseline_mv"] == pytest.approx(900, rel=1e-6)
    assert figures["shift_1na_mv"] == pytest.approx(-45, rel=1e-3)
    assert figures["shift_minus_1na_mv"] == pytest.approx(45, rel=1e-3)
    assert figures["shift_mv_per_na"] == pytest.approx(-45, rel=1e-3)
    assert figures["peak_5na_mv"] == pytest.approx(398, rel=1e-3)
    assert figures["peak_change_pct"] == pytest.approx(-0.5, rel=1e-2)


@pytest.mark.parametrize("changes", [(-0.2, 0.6), (0.6, -0.2)])
def test_leakage_worst_gain_change_in_either_order(changes):
    points = [(0, 0.9, 0.4), (1e-9, 0.855, 0.4 * (1 + changes[0] / 100)), (-1e-9, 0.945, 0.4 * (1 + changes[1] / 100))]
    assert datasheet.leakage_figures(points)["peak_change_pct"] == pytest.approx(0.6, rel=1e-6)
    points.reverse()
    assert datasheet.leakage_figures(points)["peak_change_pct"] == pytest.approx(0.6, rel=1e-6)


def test_worst_keeps_sign_in_either_order():
    assert datasheet.worst([0.3, -0.7]) == -0.7
    assert datasheet.worst([-0.7, 0.3]) == -0.7
    with pytest.raises(measure.MeasureError):
        datasheet.worst([])


def test_leakage_refuses_missing_idle_run_and_moving_baseline(tmp_path):
    with pytest.raises(measure.MeasureError):
        datasheet.leakage_figures([(1e-9, 0.855, 0.4), (5e-9, 0.675, 0.4), (-1e-9, 0.945, 0.4)])
    time = grid(40e-6, 5e-9)
    with pytest.raises(measure.MeasureError):
        datasheet.settled_level(time, 0.9 + 1e-3 * time / 40e-6, 10e-6, 19.5e-6)
    with pytest.raises(WaveError):
        datasheet.leakage(tmp_path)


# linear range

def test_largest_within_stops_at_first_excess():
    assert datasheet.largest_within([2, 4, 7, 10, 15], [0.1, 0.2, 0.5, 2.0, 0.8]) == (7.0, 0.5)


def test_largest_within_refuses_open_sweep_and_early_excess():
    with pytest.raises(measure.MeasureError):
        datasheet.largest_within([2, 4, 7], [0.1, 0.2, 0.5])
    with pytest.raises(measure.MeasureError):
        datasheet.largest_within([2, 4, 7], [1.5, 0.2, 0.5])
    with pytest.raises(measure.MeasureError):
        datasheet.largest_within([4, 2, 7], [0.1, 0.2, 1.5])


STAGE_GAINS = [0.19, 0.18, -0.17, 0.28, -0.52, 1.0]


def range_table(folder, charges_fc, heights_mv, step=5e-9):
    time = grid(20e-6 * (len(charges_fc) + 1), step)
    columns = {"time": time, "i(vq)": np.zeros_like(time)}
    columns |= {name: np.full_like(time, 0.9) for name in datasheet.STAGES}
    for index, (charge, height) in enumerate(zip(charges_fc, heights_mv)):
        arrival = 2e-6 + 20e-6 * index
        columns["i(vq)"] += trapezoid(time, arrival, charge * 1e-15)
        for name, gain in zip(datasheet.STAGES, STAGE_GAINS):
            columns[name] += gain * shaped(time, arrival, height * 1e-3)
    write_table(folder / "range.txt", columns)


def test_linear_range_of_chain_that_clips(tmp_path):
    charges = [1, 2, 4, 10, 20, 30, 40]
    heights = [20 * charge for charge in charges[:-1]] + [620]
    range_table(tmp_path, charges, heights)
    figures = datasheet.linear_range(tmp_path)
    assert figures["largest_charge_fc"] == pytest.approx(30, rel=1e-3)
    assert figures["inl_pct"] < 0.05
    assert figures["inl_to_40fc_pct"] > 5
    assert figures["peak_mv"] == pytest.approx(600, rel=1e-3)
    assert figures["largest_peak_mv"] == pytest.approx(620, rel=1e-3)
    assert figures["swing_o3_mv"] == pytest.approx(0.52 * 600, rel=1e-3)
    assert figures["swing_o1_mv"] == pytest.approx(0.17 * 600, rel=1e-3)


def test_linear_range_refuses_sweep_that_never_clips_and_missing_table(tmp_path):
    with pytest.raises(WaveError):
        datasheet.linear_range(tmp_path)
    charges = [1, 2, 4, 10, 20]
    range_table(tmp_path, charges, [20 * charge for charge in charges])
    with pytest.raises(measure.MeasureError):
        datasheet.linear_range(tmp_path)


# noise breakdown and plots

BREAKDOWN = """| source at ss_hot | e- rms |
|---|---|
| xdut.xcsa.xcore res_high_po_0p35 l=200 | 300.0 |
| xdut.xcsa.xcore pfet_01v8 w=20 l=0.5 | 120.0 |
| xdut.xint1.xcore.xri* | 60.0 |
| xdut.xcsa.xbias.xrb* | 40.0 |
| 30 smaller sources | 50.0 |
| total | 340.0 |
"""


def test_read_breakdown_rows_rest_and_total(tmp_path):
    path = tmp_path / "breakdown.md"
    path.write_text(BREAKDOWN)
    sources, rest, total = datasheet.read_breakdown(path)
    assert sources[0] == ("xdut.xcsa.xcore res_high_po_0p35 l=200", 300.0)
    assert len(sources) == 4
    assert rest == ("30 smaller sources", 50.0)
    assert total == 340.0


def test_read_breakdown_refuses_missing_garbled_and_oversized(tmp_path):
    path = tmp_path / "breakdown.md"
    with pytest.raises(WaveError):
        datasheet.read_breakdown(path)
    path.write_text(BREAKDOWN.replace("120.0", "abc"))
    with pytest.raises(WaveError):
        datasheet.read_breakdown(path)
    path.write_text(BREAKDOWN.replace("| total | 340.0 |\n", ""))
    with pytest.raises(WaveError):
        datasheet.read_breakdown(path)
    path.write_text(BREAKDOWN.replace("340.0", "170.0"))
    with pytest.raises(WaveError):
        datasheet.read_breakdown(path)


@pytest.mark.parametrize("source, name", [
    ("xdut.xcsa.xcore res_high_po_0p35 l=200", "CSA Rf"),
    ("xdut.xcsa.xcore pfet_01v8 w=20 l=0.5", "CSA input PMOS"),
    ("xdut.xcsa.xcore pfet_01v8 w=3 l=1", "CSA pfet_01v8 w=3 l=1"),
    ("xdut.xcsa.xbias.xrb*", "CSA bias, sink gate filter R"),
    ("xdut.xint3.xcore.xrin*", "integrator 3, Rin"),
    ("xdut.xbias.xmn*", "xbias.xmn*"),
])
def test_source_names(source, name):
    assert datasheet.source_name(source) == name


def test_noise_plot_draws_small_png(tmp_path):
    path = tmp_path / "breakdown.md"
    path.write_text(BREAKDOWN)
    datasheet.noise_plot(path, tmp_path / "noise.png", top=3)
    assert png_size(tmp_path / "noise.png") == (600, 340)


def test_enc_plot_draws_small_png(tmp_path):
    for corner in ("tt", "ss_hot"):
        (tmp_path / corner).mkdir()
        enc_tables(tmp_path / corner, lambda capacitance: 270 + 8 * capacitance)
    datasheet.enc_plot(tmp_path, tmp_path / "enc.png")
    assert png_size(tmp_path / "enc.png") == (600, 340)


def test_table_of_runs(tmp_path):
    run = tmp_path / "datasheet.sim.leakage" / "spec" / "leakage" / "tt"
    run.mkdir(parents=True)
    (run / "post.log").write_text("shift_mv_per_na = -44.8\nnot a figure\n")
    rows = datasheet.run_figures(tmp_path)
    assert rows == [("leakage", "shift_mv_per_na", -44.8, "tt", run)]
    datasheet.write_table(rows, tmp_path / "table.md")
    assert "| leakage | shift_mv_per_na | -44.8 | tt |" in (tmp_path / "table.md").read_text()
    with pytest.raises(WaveError):
        datasheet.run_figures(tmp_path / "absent")


# command line

def test_main_prints_figures_and_fails_on_missing_run(tmp_path, capsys):
    enc_tables(tmp_path, lambda capacitance: 270 + 8 * capacitance)
    assert datasheet.main(["enc_cdet", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["enc_slope_e_per_pf"]) == pytest.approx(8.0, rel=5e-3)
    assert datasheet.main(["recovery", str(tmp_path)]) == 1
