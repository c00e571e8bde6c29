"""Tests of the crossing report."""

import pytest

from nephos import crossings

PRINTOUT = """pulse ss_cold_1v9: peak_mv=420.5, peaking_us=2.31, undershoot_pct=0.2
pulse sf_cold: peak_mv=380.25, peaking_us=1.95, undershoot_pct=1.4
row function_corners, met on the schematic: 420.5 mV (at least 340, at most 460) at ss_cold_1v9
row undershoot, missed on the schematic: 1.4 % of peak (at most 1) at sf_cold
row noise_stretch, missed on the schematic: 300 e- rms (at most 250) at sf_cold
Not a sign-off.
"""


def test_parse_reads_each_corner():
    figures, verdicts = crossings.parse("pulse", PRINTOUT)
    assert figures["ss_cold_1v9"]["peak_mv"] == pytest.approx(420.5)
    assert figures["sf_cold"]["undershoot_pct"] == pytest.approx(1.4)
    assert verdicts["sf_cold"][0] == ("undershoot", False, pytest.approx(1.4))
    assert verdicts["ss_cold_1v9"] == [("function_corners", True, pytest.approx(420.5))]


def test_parse_takes_the_baseline_from_its_row():
    text = ("baseline sf_hot mismatch: offset_mv=-17.7..42.8(sigma 13.4)\n"
            "row baseline, met on the schematic: 52.49 mV (at least -80, at most 80) at sf_hot, 3sigma of 30 samples\n")
    figures, _ = crossings.parse("baseline", text)
    assert figures["sf_hot"] == {"offset_mv": pytest.approx(52.49)}


def test_parse_fails_on_a_garbled_figure():
    with pytest.raises(crossings.CrossingError, match="unreadable"):
        crossings.parse("pulse", "pulse sf_cold: peak_mv=nan mV\n")


def test_parse_fails_without_figures():
    with pytest.raises(crossings.CrossingError, match="no figures"):
        crossings.parse("pulse", "csa_loop sf_cold: phase_margin_deg=60\n")


def test_table_lists_misses_and_absent_figures_but_not_stretch_rows():
    figures, verdicts = crossings.parse("pulse", PRINTOUT)
    head, rows = crossings.table({"pulse": figures}, verdicts, ["sf_cold", "ss_cold_1v9"], {"noise_stretch"})
    by_name = {row[0]: row for row in rows}
    assert by_name["sf_cold"][-1].startswith("undershoot, ")
    assert "noise_stretch" not in by_name["sf_cold"][-1]
    assert "ENC (e-) not measured" in by_name["ss_cold_1v9"][-1]
    assert by_name["ss_cold_1v9"][head.index("peak (mV)")] == "420.5"


def test_printed_tells_a_corner_from_a_longer_name():
    text = "pulse ff_rchigh_hot_1v7: peak_mv=350\nbaseline sf_hot mismatch: offset_mv=-1..2(sigma 1)\n"
    assert crossings.printed("pulse", "ff_rchigh_hot_1v7", text)
    assert not crossings.printed("pulse", "ff_rchigh_hot", text)
    assert crossings.printed("baseline", "sf_hot", text)
    assert not crossings.printed("pulse", "sf_hot", text)
