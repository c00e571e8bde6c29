"""Tests of the grid report."""

import pytest

from nephos import crossings

PRINTOUT = """pulse ss_low_cold_1v9: peak_mv=447.3, peaking_us=1.3998, undershoot_pct=0.2
pulse ff_high_hot_1v7: peak_mv=351.9, peaking_us=2.585, undershoot_pct=1.4
pulse ss_low_cold_1v9 fast=1: peak_mv=448.6, peaking_us=0.7146, undershoot_pct=0.1
pulse ff_high_hot_1v7 fast=1: peak_mv=350.2, peaking_us=1.2699, undershoot_pct=0.3
row peaking_time, missed on the schematic: 1.39981 us (at least 1.4, at most 2.6) at ss_low_cold_1v9; 2 values from 1.3998 to 2.585, 1 outside
row undershoot, missed on the schematic: 1.4 % of peak (at most 1) at ff_high_hot_1v7; 2 values from 0.2 to 1.4, 1 outside
row function_corners, met on the schematic: 351.9 mV (at least 340, at most 460) at ff_high_hot_1v7; 2 values from 351.9 to 447.3
row peaking_time_fast, met on the schematic: 0.7146 us (at least 0.7, at most 1.3) at ss_low_cold_1v9 fast=1; 2 values from 0.7146 to 1.2699
Not a sign-off.
"""
ROWS = [("function_corners", "pulse.peak_mv", 340, 460, "mV"), ("peaking_time", "pulse.peaking_us", 1.4, 2.6, "us"),
        ("undershoot", "pulse.undershoot_pct", None, 1.0, "% of peak"),
        ("peaking_time_fast", "pulse.peaking_us", 0.7, 1.3, "us", "fast")]
NAMES = ["ss_low_cold_1v9", "ff_high_hot_1v7"]


def test_grid_has_every_combination_once():
    points = crossings.grid()
    names = [point["name"] for point in points]
    assert len(points) == 100 and len(set(names)) == 100
    split = next(point for point in points if point["name"] == "ff_rlow_chigh_hot_1v7")
    assert (split["process"], split["res"], split["cap"], split["temp"], split["vdd"]) == ("ff", "low", "high", 85, 1.7)
    assert split["params"] == {"vref": 0.85}
    assert "res" not in next(point for point in points if point["name"] == "sf_typ_cold_1v9")


def test_committed_configuration_is_the_generators():
    assert crossings.CONFIG.read_text() == crossings.config_text(crossings.grid())


def test_parse_reads_figures_and_counts():
    figures, outside = crossings.parse(PRINTOUT)
    assert figures["slow"]["pulse"]["ss_low_cold_1v9"]["peaking_us"] == pytest.approx(1.3998)
    assert figures["slow"]["pulse"]["ff_high_hot_1v7"]["undershoot_pct"] == pytest.approx(1.4)
    assert figures["fast"]["pulse"]["ss_low_cold_1v9"]["peaking_us"] == pytest.approx(0.7146)
    assert outside == {"peaking_time": ("slow", 1), "undershoot": ("slow", 1), "function_corners": ("slow", 0),
                       "peaking_time_fast": ("fast", 0)}


def test_parse_fails_on_an_unknown_mode_or_a_second_print():
    with pytest.raises(crossings.CrossingError, match="neither mode"):
        crossings.parse("pulse tt fast=0.5: peak_mv=395\n")
    with pytest.raises(crossings.CrossingError, match="neither mode"):
        crossings.parse("pulse tt vdd=1.7: peak_mv=395\n")
    with pytest.raises(crossings.CrossingError, match="twice"):
        crossings.parse("pulse tt fast=1: peak_mv=395\npulse tt fast=1: peak_mv=396\n")
    with pytest.raises(crossings.CrossingError, match="unreadable verdict"):
        crossings.parse("pulse tt: peak_mv=395\nrow peaking_time, judged: 1 us\n")


def test_row_mode_reads_at():
    assert crossings.row_mode(None) == "slow"
    assert crossings.row_mode({"fast": 1}) == "fast"
    assert crossings.row_mode({"fast": 0}) == "slow"
    for at in ({"fast": 2}, {"vdd": 1.7}, {"fast": True}):
        with pytest.raises(crossings.CrossingError):
            crossings.row_mode(at)


def test_merge_refuses_a_point_from_two_runs():
    first = {"fast": {"noise": {"tt": {"enc_e": 335.0}}}}
    merged = crossings.merge(first, {"fast": {"pulse": {"tt": {"peak_mv": 397.0}}}})
    assert merged["fast"]["noise"]["tt"]["enc_e"] == 335.0 and merged["fast"]["pulse"]["tt"]["peak_mv"] == 397.0
    with pytest.raises(crossings.CrossingError, match="two runs"):
        crossings.merge(first, {"fast": {"noise": {"tt": {"enc_e": 336.0}}}})


def test_parse_fails_on_a_garbled_figure():
    with pytest.raises(crossings.CrossingError, match="unreadable"):
        crossings.parse("pulse sf_typ_cold_1v7: peak_mv=nan mV\n")


def test_parse_fails_without_figures():
    with pytest.raises(crossings.CrossingError, match="no figures"):
        crossings.parse("Not a sign-off.\n")


def test_margin_in_percent_and_degrees():
    assert crossings.margin(1.414, 1.4, 2.6, "us") == pytest.approx(1.0)
    assert crossings.margin(2.574, 1.4, 2.6, "us") == pytest.approx(1.0)
    assert crossings.margin(390, None, 400, "e- rms") == pytest.approx(2.5)
    assert crossings.margin(48, 45, None, "deg") == pytest.approx(3.0)
    assert crossings.margin(1.39, 1.4, 2.6, "us") < 0
    assert crossings.thin(2.9, "deg") and not crossings.thin(2.9, "us")


def test_judge_picks_the_worst_point_in_either_order():
    figures, outside = crossings.parse(PRINTOUT)
    for names in (NAMES, NAMES[::-1]):
        margins, worst = crossings.judge(figures, names, ROWS)
        by_row = {entry.row.name: entry for entry in worst}
        assert by_row["peaking_time"].point == "ss_low_cold_1v9"
        assert by_row["undershoot"].point == "ff_high_hot_1v7"
        assert by_row["function_corners"].point == "ss_low_cold_1v9"
        assert by_row["peaking_time"].count == 1
        assert margins["slow"]["ff_high_hot_1v7"]["undershoot"][1] == pytest.approx(-40.0)

        # the fast row is judged on the fast figures only
        assert by_row["peaking_time_fast"].point == "ss_low_cold_1v9"
        assert by_row["peaking_time_fast"].value == pytest.approx(0.7146)
        assert by_row["peaking_time_fast"].count == 0
        assert "peaking_time_fast" not in margins["slow"]["ss_low_cold_1v9"]


def test_judge_fails_on_a_missing_figure():
    figures, _ = crossings.parse(PRINTOUT)
    with pytest.raises(crossings.CrossingError, match="no figure"):
        crossings.judge(figures, NAMES, [("noise", "noise.enc_e", None, 400, "e- rms")])
    with pytest.raises(crossings.CrossingError, match="fast mode"):
        crossings.judge(figures, NAMES, [("undershoot_fast", "pulse.undershoot_pct", None, 1.0, "%", "fast"),
                                         ("stage_swing_fast", "pulse.max_stage_swing_mv", None, 500, "mV", "fast")])


def test_counts_must_agree_with_the_signoff(monkeypatch):
    figures, outside = crossings.parse(PRINTOUT)
    _, worst = crossings.judge(figures, NAMES, ROWS)
    monkeypatch.setattr(crossings, "limits", lambda paths=None: ROWS)
    crossings.check_counts(worst, outside)
    with pytest.raises(crossings.CrossingError, match="by the sign-off"):
        crossings.check_counts(worst, dict(outside, undershoot=("slow", 0)))
    with pytest.raises(crossings.CrossingError, match="fast mode by the sign-off"):
        crossings.check_counts(worst, dict(outside, peaking_time=("fast", 1)))
    with pytest.raises(crossings.CrossingError, match="not measured"):
        crossings.check_counts(worst, dict(outside, undershoot=(None, None)))
    with pytest.raises(crossings.CrossingError, match="no verdict"):
        crossings.check_counts(worst, {"peaking_time": ("slow", 1)})


def test_largest_in_either_order_and_missing():
    figures = {"baseline": {"a": {"offset_mv": -61.0}, "b": {"offset_mv": 40.0}}}
    assert crossings.largest(figures, ["a", "b"], "baseline", "offset_mv") == ("a", -61.0)
    assert crossings.largest(figures, ["b", "a"], "baseline", "offset_mv") == ("a", -61.0)
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.largest(figures, ["a", "b", "c"], "baseline", "offset_mv")


def test_thin_points_name_the_signoff_corner():
    points = [dict(name="ss_high_hot_1v7", process="ss", vdd=1.7, temp=85, res="high", cap="high"),
              dict(name="tt_typ_cold_1v9", process="tt", vdd=1.9, temp=-20)]
    margins = {"ss_high_hot_1v7": {"noise": (392.0, 2.0 - 0.01, "e- rms")},
               "tt_typ_cold_1v9": {"noise": (300.0, 25.0, "e- rms"), "dummy_stability": (47.0, 2.0, "deg")}}
    found = crossings.thin_points(margins, points)
    assert found == [("ss_high_hot_1v7", ["noise"], "ss_hot"), ("tt_typ_cold_1v9", ["dummy_stability"], None)]


def test_thin_points_need_the_corner_in_a_rows_own_list():
    points = [dict(name="ss_high_hot_1v7", process="ss", vdd=1.7, temp=85, res="high", cap="high")]
    margins = {"ss_high_hot_1v7": {"noise_fast": (392.0, 1.5, "e- rms")}}
    corners = [dict(name="ss_hot", process="ss", vdd=1.7, temp=85, res="high", cap="high")]
    held = crossings.thin_points(margins, points, corners=corners, lists={"noise_fast": {"tt", "ss_hot"}})
    assert held == [("ss_high_hot_1v7", ["noise_fast"], "ss_hot")]
    left = crossings.thin_points(margins, points, corners=corners, lists={"noise_fast": {"tt", "ff_cold"}})
    assert left == [("ss_high_hot_1v7", ["noise_fast"], None)]
    anywhere = crossings.thin_points(margins, points, corners=corners, lists={})
    assert anywhere == held


def test_thin_points_leave_out_open_rows(tmp_path):
    points = [dict(name="sf_low_cold_1v7", process="sf", vdd=1.7, temp=-20, res="low", cap="low")]
    margins = {"sf_low_cold_1v7": {"csa_open_loop_gain": (55.5, -30.7, "dB"), "peaking_time": (1.45, 3.6, "us")}}
    pending = tmp_path / "pending"
    pending.write_text("nephos:spec:csa_open_loop_gain  55 dB at sf_low_cold_1v7\nsecond_shaping_time  not built\n")
    assert crossings.open_rows(pending) == {"csa_open_loop_gain"}
    assert crossings.thin_points(margins, points, {"csa_open_loop_gain"}) == []
    assert crossings.thin_points(margins, points)[0][1] == ["csa_open_loop_gain"]


def test_reuse_reads_the_earlier_log_and_fails_without_one(tmp_path):
    (tmp_path / "rows").mkdir()
    (tmp_path / "rows" / "crossings.log").write_text("pulse tt: peak_mv=395.6\n")
    assert crossings.reuse(["pulse"], ["tt"], 1, False, tmp_path / "rows") == "pulse tt: peak_mv=395.6\n"
    with pytest.raises(crossings.CrossingError, match="no earlier run"):
        crossings.reuse(["pulse"], ["tt"], 1, False, tmp_path / "fast")


LOST = """pulse tt: peak_mv=395.6, peaking_us=1.938
integrator_loop tt: phase_margin_deg=81.4
integrator_loop tt fast=1: ngspice: exit code -9; see run.log
integrator_loop ss_cold fast=1: phase_margin_deg=70.2
row integrator_stability, met on the schematic: 81.4 deg (at least 45) at tt; 1 values from 81.4 to 81.4
row integrator_stability_fast, not measured: 1 of 2 runs gave no value
"""


def test_failed_runs_name_the_bench_and_mode():
    assert crossings.failed_runs(LOST) == [("integrator_loop", "fast")]
    assert crossings.failed_runs("pulse tt: peak_mv=395.6\n") == []


def test_splice_takes_one_bench_in_one_mode_from_the_new_run():
    again = ("integrator_loop tt fast=1: phase_margin_deg=66.0\n"
             "integrator_loop ss_cold fast=1: phase_margin_deg=70.1\n"
             "row integrator_stability, met on the schematic: 66.0 deg (at least 45) at tt fast=1; 2 values from 66 to 70.1\n"
             "row integrator_stability_fast, met on the schematic: 66.0 deg (at least 45) at tt fast=1; 2 values from 66 to 70.1\n")
    text = crossings.splice(LOST, again, "integrator_loop", "fast")
    assert "exit code" not in text
    assert "integrator_loop ss_cold fast=1: phase_margin_deg=70.1" in text
    assert "phase_margin_deg=70.2" not in text
    # the slow mode's figures and the slow row's verdict stay as they were
    assert "integrator_loop tt: phase_margin_deg=81.4" in text
    assert "row integrator_stability, met on the schematic: 81.4 deg" in text
    assert "row integrator_stability_fast, met on the schematic: 66.0 deg" in text
    assert "not measured" not in text
    assert crossings.failed_runs(text) == []
