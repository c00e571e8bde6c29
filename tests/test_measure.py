"""Measurement functions against signals with known answers."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import signals

from nephos import measure, post
from nephos.pulses import find_pulses, one_pulse
from nephos.waves import WaveError, read_figures, read_table

CASES = Path(__file__).parent / "cases"
TAU = signals.TAU
grid = signals.grid
trapezoid = signals.trapezoid


def shaped(time, arrival, height, tau=TAU, base=0.9):
    return signals.shaped(time, arrival, height, tau, base)


# peak and peaking time

def test_peak_of_shaped_pulse():
    time = grid(30e-6)
    height, when, base = measure.peak(time, shaped(time, 2e-6, 0.4), 2e-6)
    assert height == pytest.approx(0.4, rel=1e-4)
    assert when - 2e-6 == pytest.approx(4 * TAU, rel=2e-3)
    assert base == pytest.approx(0.9, abs=1e-9)


def test_peak_refuses_falling_pulse():
    time = grid(30e-6)
    with pytest.raises(measure.MeasureError):
        measure.peak(time, shaped(time, 2e-6, -0.4), 2e-6)


def test_peak_refuses_signal_that_rises_to_the_end():
    time = grid(10e-6)
    with pytest.raises(measure.MeasureError):
        measure.peak(time, 0.9 + 0.01 * time / 1e-6, 2e-6)


def test_peak_refuses_missing_baseline():
    time = grid(10e-6)
    with pytest.raises(measure.MeasureError):
        measure.peak(time, shaped(time, 0.1e-6, 0.4), 0.1e-6)


def test_peak_window_ignores_later_pulse():
    time = grid(40e-6)
    signal = shaped(time, 2e-6, 0.1) + shaped(time, 20e-6, 0.4) - 0.9
    height, _, _ = measure.peak(time, signal, 2e-6, until=19e-6)
    assert height == pytest.approx(0.1, rel=1e-3)


# undershoot and swing

def test_undershoot_of_known_lobe():
    time = grid(30e-6)
    signal = shaped(time, 2e-6, 0.4)
    lobe = (time > 6e-6) & (time < 16e-6)
    signal[lobe] -= 0.008 * np.sin(np.pi * (time[lobe] - 6e-6) / 10e-6)
    height, when, base = measure.peak(time, signal, 2e-6)
    assert measure.undershoot_pct(time, signal, height, when, base) == pytest.approx(2.0, rel=0.02)


def test_undershoot_is_zero_without_lobe():
    time = grid(30e-6)
    signal = shaped(time, 2e-6, 0.4)
    height, when, base = measure.peak(time, signal, 2e-6)
    assert measure.undershoot_pct(time, signal, height, when, base) == pytest.approx(0.0, abs=1e-6)


def test_excursion_takes_magnitude_of_negative_stage():
    time = grid(30e-6)
    assert measure.excursion(time, shaped(time, 2e-6, -0.21, base=0.9), 2e-6) == pytest.approx(0.21, rel=1e-3)


# linearity

def test_inl_of_three_points():
    assert measure.inl_pct([0, 1, 2], [0, 1, 4]) == pytest.approx(100 * (2 / 3) / (11 / 3), rel=1e-9)


def test_inl_of_straight_line_is_zero():
    charges = np.array([0.4, 1, 2, 4, 7, 10, 15, 20])
    assert measure.inl_pct(charges, 19.6 * charges + 3) == pytest.approx(0, abs=1e-9)


def test_inl_does_not_depend_on_order():
    charges = np.array([0.4, 1, 2, 4, 7, 10, 15, 20])
    heights = 19.6 * charges + np.array([0, 0.5, 0, 0, -1.5, 0, 0, 0])
    forward = measure.inl_pct(charges, heights)
    assert measure.inl_pct(charges[::-1], heights[::-1]) == pytest.approx(forward)
    assert 0.2 < forward < 0.5


def test_inl_refuses_duplicates_and_short_input():
    with pytest.raises(measure.MeasureError):
        measure.inl_pct([1, 1, 2], [1, 1, 2])
    with pytest.raises(measure.MeasureError):
        measure.inl_pct([1, 2], [1, 2])


# noise

def test_integrated_rms_of_flat_density():
    frequency = np.linspace(0, 1e6, 101)
    assert measure.integrated_rms(frequency, np.full(101, 1e-6)) == pytest.approx(1e-3, rel=1e-9)


def test_enc_of_known_gain():
    # 1 V for 1 fC is 1 V per 6241.5 electrons, so 1 mV rms is 6.24 e-
    assert measure.enc_electrons(1e-3, 1.0, 1e-15) == pytest.approx(6.2415, rel=1e-4)


def test_enc_refuses_zero_peak():
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons(1e-3, 0.0, 1e-15)


# loops

def loop_gain(frequency, dc=1000, poles=(1e3,)):
    gain = np.full(frequency.shape, dc, dtype=complex)
    for pole in poles:
        gain /= 1 + 1j * frequency / pole
    return gain


def test_phase_margin_single_pole():
    frequency = np.logspace(1, 8, 701)
    margin, crossing, low = measure.phase_margin(frequency, loop_gain(frequency))
    assert margin == pytest.approx(90.06, abs=0.05)
    assert crossing == pytest.approx(1e6, rel=0.01)
    assert low == pytest.approx(60, abs=0.01)


def test_phase_margin_second_pole_at_crossing():
    frequency = np.logspace(1, 8, 1401)
    gain = loop_gain(frequency, dc=1000 * np.sqrt(2), poles=(1e3, 1e6))
    margin, crossing, _ = measure.phase_margin(frequency, gain)
    assert margin == pytest.approx(45.0, abs=0.2)
    assert crossing == pytest.approx(1e6, rel=0.02)


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    frequency = np.logspace(1, 8, 101)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -loop_gain(frequency))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(101, 10, dtype=complex))


@pytest.fixture(scope="module")
def known_loop(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("loop")
    shutil.copy(CASES / "known_loop.spice", folder)
    subprocess.run(["ngspice", "-b", "known_loop.spice"], cwd=folder, check=True, capture_output=True)
    return folder


def test_tian_matches_loaded_loop(known_loop):
    table = read_table(known_loop / "loop.txt")
    frequency = table["frequency"]
    gain = measure.tian_loop_gain(table["v(av_known)"], table["v(fv_known)"], table["i(vpi_known)"])
    s = 2j * np.pi * frequency
    load = 20e3 / (1 + s * 1e-9 * 20e3)
    expected = 1000 / (1 + s * 1e3 * 159.155e-9) * load / (load + 10e3) * 0.5
    assert np.max(np.abs(gain / expected - 1)) < 1e-4


def write_loops(path, frequency, gains):
    # ideal probe readings: a stiff amplifier side (current ratio 1e9) and the given return ratio
    names, columns = ["frequency"], [frequency]
    for name, gain in gains.items():
        feed = -1 / (1 + gain)
        amp = 1 + feed
        probe = np.full(gain.shape, -1e9 / (1 + 1e9), dtype=complex)
        for key, value in (("av", amp), ("fv", feed), ("pi", probe)):
            names += [f"v({key}_{name})" if key != "pi" else f"i(vpi_{name})"] * 2
            columns += [value.real, value.imag]
    write_table(path, names, columns)


def test_loop_post_takes_worst_in_either_order(tmp_path):
    frequency = np.logspace(1, 9, 801)
    steep = loop_gain(frequency, poles=(1e3, 0.5e6))
    gentle = loop_gain(frequency, poles=(1e3, 5e6))
    for first, second in ((steep, gentle), (gentle, steep)):
        write_loops(tmp_path / "loop.txt", frequency, {"one": first, "two": second})
        figures = post.loop(tmp_path)
        worst = measure.phase_margin(frequency, steep)[0]
        assert figures["phase_margin_deg"] == pytest.approx(worst, abs=0.1)
        assert worst < 40 and measure.phase_margin(frequency, gentle)[0] > 70



def test_loop_post_finds_least_detector_in_the_sweep(tmp_path):
    frequency = np.logspace(1, 9, 801)
    steep = loop_gain(frequency, poles=(1e3, 0.5e6))
    gentle = loop_gain(frequency, poles=(1e3, 5e6))
    write_loops(tmp_path / "loop.txt", frequency, {"csa": gentle})
    write_loops(tmp_path / "loop_cdet_5p.txt", frequency, {"csa": gentle})
    write_loops(tmp_path / "loop_cdet_2p.txt", frequency, {"csa": steep})
    figures = post.loop(tmp_path)
    low, high = measure.phase_margin(frequency, steep)[0], measure.phase_margin(frequency, gentle)[0]
    assert figures["phase_margin_cdet2p_deg"] == pytest.approx(low)
    assert figures["phase_margin_cdet5p_deg"] == pytest.approx(high)
    assert figures["cdet_min_pf"] == pytest.approx(2 + 3 * (45 - low) / (high - low))
    assert 2 < figures["cdet_min_pf"] < 5


def test_least_detector_in_either_order():
    assert post.least_detector({10.0: 60, 4.0: 50, 2.0: 40}, 45) == pytest.approx(3.0)
    assert post.least_detector({2.0: 40, 4.0: 50, 10.0: 60}, 45) == pytest.approx(3.0)
    # a dip below the bound above a passing point sets the least from above it
    assert post.least_detector({2.0: 50, 3.0: 40, 4.0: 50, 10.0: 60}, 45) == pytest.approx(3.5)
    assert post.least_detector({2.0: 50, 10.0: 60}, 45) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError, match="no detector"):
        post.least_detector({2.0: 30, 10.0: 40}, 45)


def test_loop_post_refuses_garbled_sweep_name(tmp_path):
    frequency = np.logspace(1, 9, 801)
    gentle = loop_gain(frequency, poles=(1e3, 5e6))
    write_loops(tmp_path / "loop.txt", frequency, {"csa": gentle})
    write_loops(tmp_path / "loop_cdet_twop.txt", frequency, {"csa": gentle})
    with pytest.raises(measure.MeasureError, match="sweep table"):
        post.loop(tmp_path)


# settling

def test_settle_time_of_exponential():
    time = grid(300e-6, 50e-9)
    signal = 0.9 + 0.1 * np.exp(-np.clip(time - 10e-6, 0, None) / 10e-6)
    settled, final = measure.settle_time(time, signal, 10e-6, 10e-3, 20e-6)
    assert settled == pytest.approx(10e-6 * np.log(10), rel=5e-3)
    assert final == pytest.approx(0.9, abs=1e-6)


def test_settle_time_refuses_moving_end():
    time = grid(100e-6, 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 0.9 + 1e3 * time, 0, 10e-3, 20e-6)


# stimulus

def test_find_pulses_charges_and_centroids():
    time = grid(40e-6, 1e-9)
    current = trapezoid(time, 2e-6, 1e-15) + trapezoid(time, 20e-6, 5e-15)
    (first, at_first), (second, at_second) = find_pulses(time, current)
    assert first == pytest.approx(1e-15, rel=1e-6)
    assert second == pytest.approx(5e-15, rel=1e-6)
    assert at_first == pytest.approx(2e-6 + 5e-9, abs=1e-11)
    assert at_second == pytest.approx(20e-6 + 5e-9, abs=1e-11)


def test_find_pulses_refuses_reversed_current_and_open_pulse():
    time = grid(10e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        find_pulses(time, -trapezoid(time, 2e-6, 1e-15))
    with pytest.raises(measure.MeasureError):
        find_pulses(time, trapezoid(time, 10e-6 - 4e-9, 1e-15))


# tables

def test_one_pulse_refuses_two():
    time = grid(10e-6)
    single = trapezoid(time, 2e-6, 1e-15)
    charge, centroid = one_pulse(time, single)
    assert charge == pytest.approx(1e-15, rel=1e-3)
    assert centroid == pytest.approx(2e-6 + 5e-9, abs=1e-9)
    with pytest.raises(measure.MeasureError, match="found 2"):
        one_pulse(time, single + trapezoid(time, 6e-6, 1e-15))


def test_read_table_refuses_garbled_and_missing(tmp_path):
    with pytest.raises(WaveError):
        read_table(CASES / "garbled.txt")
    with pytest.raises(WaveError):
        read_table(CASES / "wrong_width.txt")
    with pytest.raises(WaveError):
        read_table(tmp_path / "absent.txt")


def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("peak_mv = 392.1\nnoise: x = y\nphase_margin_deg = 61.5 deg\n")
    assert read_figures(log) == {"peak_mv": 392.1, "phase_margin_deg": 61.5}


# post scripts on written tables

def write_table(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def pulse_table(folder, stages):
    time = grid(32e-6)
    current = trapezoid(time, 2e-6, 20e-15)
    names = ["time", "i(vq)"] + post.STAGES
    write_table(folder / "pulse.txt", names, [time, current] + [shaped(time, 2e-6 + 5e-9, height) for height in stages])


def test_pulse_post_on_known_chain(tmp_path):
    pulse_table(tmp_path, [0.1, -0.078, 0.12, -0.21, 0.392])
    figures = post.pulse(tmp_path)
    assert figures["peak_mv"] == pytest.approx(392, rel=1e-3)
    assert figures["gain_mv_per_fc"] == pytest.approx(19.6, rel=1e-3)
    assert figures["peaking_us"] == pytest.approx(4 * TAU * 1e6, rel=3e-3)
    assert figures["max_stage_swing_mv"] == pytest.approx(392, rel=1e-3)


def test_pulse_post_swing_takes_worst_in_either_order(tmp_path):
    pulse_table(tmp_path, [0.1, -0.52, 0.12, -0.21, 0.392])
    first = post.pulse(tmp_path)["max_stage_swing_mv"]
    pulse_table(tmp_path, [0.1, -0.21, 0.12, -0.52, 0.392])
    assert first == pytest.approx(520, rel=1e-3)
    assert post.pulse(tmp_path)["max_stage_swing_mv"] == pytest.approx(520, rel=1e-3)


def test_post_fails_on_missing_table(tmp_path):
    assert post.main(["pulse", str(tmp_path)]) == 1


def test_linearity_post_counts_pulses(tmp_path):
    time = grid(170e-6)
    charges = [0.4, 1, 2, 4, 7, 10, 15, 20]
    current = sum(trapezoid(time, 2e-6 + 20e-6 * index, q * 1e-15) for index, q in enumerate(charges))
    out = sum(shaped(time, 2e-6 + 5e-9 + 20e-6 * index, 0.0196 * q, base=0) for index, q in enumerate(charges)) + 0.9
    write_table(tmp_path / "linearity.txt", ["time", "i(vq)", "v(out)"], [time, current, out])
    figures = post.linearity(tmp_path)
    assert figures["inl_pct"] == pytest.approx(0, abs=0.01)
    assert figures["slope_mv_per_fc"] == pytest.approx(19.6, rel=1e-3)

    write_table(tmp_path / "linearity.txt", ["time", "i(vq)", "v(out)"], [time[time < 130e-6], current[time < 130e-6], out[time < 130e-6]])
    with pytest.raises(measure.MeasureError):
        post.linearity(tmp_path)


def test_baseline_post_against_reference(tmp_path):
    time = grid(40e-6, 20e-9)
    write_table(tmp_path / "baseline.txt", ["time", "v(out)", "v(vrefsource)"],
                [time, np.full(time.shape, 0.93), np.full(time.shape, 0.9)])
    assert post.baseline(tmp_path)["offset_mv"] == pytest.approx(30, abs=1e-6)
    write_table(tmp_path / "baseline.txt", ["time", "v(out)", "v(vrefsource)"],
                [time, np.full(time.shape, 0.87), np.full(time.shape, 0.9)])
    assert post.baseline(tmp_path)["offset_mv"] == pytest.approx(-30, abs=1e-6)


def test_baseline_post_refuses_drifting_output(tmp_path):
    time = grid(40e-6, 20e-9)
    write_table(tmp_path / "baseline.txt", ["time", "v(out)", "v(vrefsource)"],
                [time, 0.9 + 100 * time, np.full(time.shape, 0.9)])
    with pytest.raises(measure.MeasureError):
        post.baseline(tmp_path)


def test_power_post_of_known_current(tmp_path):
    time = grid(20e-6, 20e-9)
    write_table(tmp_path / "power.txt", ["time", "i(vsupply)", "v(vdd)"],
                [time, np.full(time.shape, -600e-6), np.full(time.shape, 1.8)])
    assert post.power(tmp_path)["power_mw"] == pytest.approx(1.08, rel=1e-9)
    write_table(tmp_path / "power.txt", ["time", "i(vsupply)", "v(vdd)"],
                [time, np.full(time.shape, 600e-6), np.full(time.shape, 1.8)])
    with pytest.raises(measure.MeasureError):
        post.power(tmp_path)


def test_noise_post_of_flat_spectrum(tmp_path):
    frequency = np.linspace(10, 1e6 + 10, 201)
    write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], [frequency, np.full(frequency.shape, 1e-6)])
    time = grid(20e-6)
    write_table(tmp_path / "noise_pulse.txt", ["time", "i(vq)", "v(out)"],
                [time, trapezoid(time, 2e-6, 2e-15), shaped(time, 2e-6 + 5e-9, 0.04)])
    # 1 mV rms over 40 mV for 2 fC (12483 e-) is 312 e-
    assert post.noise(tmp_path)["enc_e"] == pytest.approx(1e-3 / (0.04 / (2e-15 / measure.ELECTRON)), rel=1e-3)


def test_startup_post_settling_and_supply_step(tmp_path):
    time = np.unique(np.concatenate([np.arange(0, 1.7e-3, 100e-9), np.arange(1.5499e-3, 1.5501e-3, 1e-9)]))
    vdd = np.clip(time / 1e-3, 0, 1) * 1.8 + np.where(time >= 1.6e-3, 1e-3, 0)
    current = trapezoid(time, 1.55e-3, 20e-15)
    # 100 mV settling with 20 us from the end of the ramp, 400 mV for the 20 fC pulse,
    # and 10 fC worth (200 mV) for the 1 mV supply step
    settle = 0.1 * np.exp(-np.clip(time - 1e-3, 0, None) / 20e-6) * (time >= 1e-3)
    out = 0.9 + settle + shaped(time, 1.55e-3 + 5e-9, 0.4, base=0) + shaped(time, 1.6e-3, 0.2, base=0)
    write_table(tmp_path / "startup.txt", ["time", "i(vq)", "v(out)", "v(vdd)"], [time, current, out, vdd])
    figures = post.startup(tmp_path)
    assert figures["settle_us"] == pytest.approx(20 * np.log(10), rel=0.01)
    assert figures["supply_step_fc"] == pytest.approx(10, rel=0.01)


def test_startup_post_leaves_out_figures_of_dead_channel(tmp_path, capsys):
    time = np.unique(np.concatenate([np.arange(0, 1.7e-3, 100e-9), np.arange(1.5499e-3, 1.5501e-3, 1e-9)]))
    vdd = np.clip(time / 1e-3, 0, 1) * 1.8 + np.where(time >= 1.6e-3, 1e-3, 0)
    current = trapezoid(time, 1.55e-3, 20e-15)
    # the output creeps up and never answers the test pulse
    out = 1e-3 * time / 1.7e-3
    write_table(tmp_path / "startup.txt", ["time", "i(vq)", "v(out)", "v(vdd)"], [time, current, out, vdd])
    assert post.startup(tmp_path) == {}
    assert "not measured" in capsys.readouterr().err


def test_startup_post_fails_without_supply_step(tmp_path):
    time = np.unique(np.concatenate([np.arange(0, 1.7e-3, 100e-9), np.arange(1.5499e-3, 1.5501e-3, 1e-9)]))
    vdd = np.clip(time / 1e-3, 0, 1) * 1.8
    current = trapezoid(time, 1.55e-3, 20e-15)
    out = 1e-3 * time / 1.7e-3
    write_table(tmp_path / "startup.txt", ["time", "i(vq)", "v(out)", "v(vdd)"], [time, current, out, vdd])
    with pytest.raises(measure.MeasureError, match="supply step"):
        post.startup(tmp_path)


def test_startup_post_fails_on_garbled_table(tmp_path):
    (tmp_path / "startup.txt").write_text("time i(vq) v(out) v(vdd)\n0 0 0.9\n")
    assert post.main(["startup", str(tmp_path)]) == 1


# largest rise

def test_rise_of_shaped_pulse_and_of_a_bent_one():
    time = grid(30e-6)
    assert measure.rise(time, shaped(time, 2e-6, 0.4), 2e-6, 29e-6) == pytest.approx(0.4, rel=1e-4)
    bent = shaped(time, 2e-6, 0.1) - shaped(time, 6e-6, 0.3)
    assert measure.rise(time, bent, 2e-6, 29e-6) == pytest.approx(0.1, rel=1e-3)


def test_rise_refuses_missing_baseline_and_empty_window():
    time = grid(10e-6)
    with pytest.raises(measure.MeasureError):
        measure.rise(time, shaped(time, 0.1e-6, 0.4), 0.1e-6, 9e-6)
    with pytest.raises(measure.MeasureError):
        measure.rise(time, shaped(time, 2e-6, 0.4), 2e-6, 2e-6)


# output sink demand

SINK_DEVICE = "@m.xdut.xint{}.xcore.xm{}.msky130_fd_pr__{}[id]"


def sink_table(folder, dips, sink=14e-6, fast_sink=0.0):
    """Each stage's source current dips by the given amount in a shaped pulse; the sinks hold still."""
    time = grid(20e-6, 10e-9)
    names, columns = ["time", "i(vq)"], [time, trapezoid(time, 2e-6, 20e-15)]
    for stage, dip in enumerate(dips, start=1):
        names += [SINK_DEVICE.format(stage, "6", "pfet_01v8_lvt"), SINK_DEVICE.format(stage, "7", "nfet_01v8"),
                  SINK_DEVICE.format(stage, "7f", "nfet_01v8")]
        columns += [sink + fast_sink - 0.5e-6 - signals.shaped(time, 2e-6, dip), np.full_like(time, sink),
                    np.full_like(time, fast_sink)]
    write_table(folder / "sink.txt", names, columns)


def test_sink_demand_known_answer():
    source = np.array([14.0, 4.0, 10.0, 14.0]) * 1e-6
    sink = np.full(4, 15e-6)
    demand, held = measure.sink_demand(source, sink)
    assert demand == pytest.approx(11e-6)
    assert held == pytest.approx(15e-6)
    assert measure.sink_margin_pct(demand, held) == pytest.approx(15 / 11 * 100 - 100)
    assert measure.sink_margin_pct(-1e-6, held) is None


def test_sink_demand_refuses_backward_and_garbled_currents():
    with pytest.raises(measure.MeasureError):
        measure.sink_demand(np.array([14e-6, -1e-6, 14e-6]), np.full(3, 15e-6))
    with pytest.raises(measure.MeasureError):
        measure.sink_demand(np.array([14e-6, np.nan, 14e-6]), np.full(3, 15e-6))
    with pytest.raises(measure.MeasureError):
        measure.sink_demand(np.array([14e-6, 14e-6]), np.full(3, 15e-6))


def test_sink_post_on_known_stages(tmp_path):
    sink_table(tmp_path, [5e-6, 0.0, 10e-6, 1e-6], sink=14e-6, fast_sink=16e-6)
    figures = post.sink(tmp_path)
    assert figures["sink_int1_ua"] == pytest.approx(30.0)
    assert figures["demand_int3_ua"] == pytest.approx(10.5, rel=1e-3)
    assert figures["demand_int2_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["sink_margin_pct"] == pytest.approx(30 / 10.5 * 100 - 100, rel=1e-3)


def test_sink_post_takes_worst_in_either_order(tmp_path):
    sink_table(tmp_path, [12e-6, 0.0, 6e-6, 0.0])
    first = post.sink(tmp_path)["sink_margin_pct"]
    sink_table(tmp_path, [6e-6, 0.0, 12e-6, 0.0])
    assert first == pytest.approx(14 / 12.5 * 100 - 100, rel=1e-3)
    assert post.sink(tmp_path)["sink_margin_pct"] == pytest.approx(first, rel=1e-6)


def test_sink_post_fails_without_a_stage(tmp_path):
    sink_table(tmp_path, [5e-6, 0.0, 10e-6])
    with pytest.raises(WaveError):
        post.sink(tmp_path)
    assert post.main(["pulse", str(tmp_path)]) == 1


# mode change

def mode_table(folder, rise_tau=1e-6, fall_tau=2e-6, shift=5e-3, lead=0.0):
    """Pin high from 5 to 45 us; the output's fall transient starts lead seconds before the pin crosses."""
    time = grid(85e-6, 10e-9)
    pin = np.where((time > 5e-6) & (time < 45e-6), 1.8, 0.0)
    out = np.full_like(time, 0.9)
    after_rise = (time > 5e-6) & (time < 45e-6 - lead)
    out[after_rise] += shift + 0.3 * np.exp(-(time[after_rise] - 5e-6) / rise_tau)
    after_fall = time >= 45e-6 - lead
    out[after_fall] -= 0.3 * np.exp(-(time[after_fall] - (45e-6 - lead)) / fall_tau)
    write_table(folder / "mode_change.txt", ["time", "v(fast)", "v(out)"], [time, pin, out])


def test_edges_of_a_logic_signal():
    time = grid(10e-6, 10e-9)
    pin = np.where((time > 2e-6) & (time < 7e-6), 1.8, 0.0)
    found = measure.edges(time, pin)
    assert [direction for _, direction in found] == [1, -1]
    assert found[0][0] == pytest.approx(2e-6, abs=20e-9)
    assert found[1][0] == pytest.approx(7e-6, abs=20e-9)
    with pytest.raises(measure.MeasureError):
        measure.edges(time, 0.1 * pin)


def test_mode_change_post_known_settling(tmp_path):
    mode_table(tmp_path, rise_tau=1e-6, fall_tau=2e-6)
    figures = post.mode_change(tmp_path)
    assert figures["settle_4mv_rise_us"] == pytest.approx(np.log(0.3 / 4e-3), rel=1e-2)
    assert figures["settle_4mv_fall_us"] == pytest.approx(2 * np.log(0.3 / 4e-3), rel=1e-2)
    assert figures["settle_0p4mv_fall_us"] == pytest.approx(2 * np.log(0.3 / 0.4e-3), rel=1e-2)
    assert figures["settle_4mv_us"] == figures["settle_4mv_fall_us"]
    assert figures["baseline_shift_mv"] == pytest.approx(5.0, abs=0.01)


def test_mode_change_post_reads_the_level_before_the_edge_feeds_through(tmp_path):
    # the pin's drive couples into the output a few tens of ns before the pin crosses mid-supply
    mode_table(tmp_path, rise_tau=1e-6, fall_tau=2e-6, lead=40e-9)
    figures = post.mode_change(tmp_path)
    assert figures["settle_4mv_rise_us"] == pytest.approx(np.log(0.3 / 4e-3), rel=1e-2)
    assert figures["settle_4mv_fall_us"] == pytest.approx(2 * np.log(0.3 / 4e-3), rel=1e-2)
    assert figures["baseline_shift_mv"] == pytest.approx(5.0, abs=0.01)


def test_mode_change_post_takes_worse_direction_in_either_order(tmp_path):
    mode_table(tmp_path, rise_tau=2e-6, fall_tau=1e-6)
    figures = post.mode_change(tmp_path)
    assert figures["settle_4mv_us"] == figures["settle_4mv_rise_us"]
    assert figures["settle_4mv_us"] == pytest.approx(2 * np.log(0.3 / 4e-3), rel=1e-2)


def test_mode_change_post_refuses_a_pin_that_never_falls(tmp_path):
    time = grid(85e-6, 10e-9)
    pin = np.where(time > 5e-6, 1.8, 0.0)
    write_table(tmp_path / "mode_change.txt", ["time", "v(fast)", "v(out)"], [time, pin, np.full_like(time, 0.9)])
    with pytest.raises(measure.MeasureError):
        post.mode_change(tmp_path)
    assert post.main(["mode_change", str(tmp_path / "absent")]) == 1
