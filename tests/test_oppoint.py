"""Folding margins from the operating-point printout."""

import pytest

from nephos import oppoint
from nephos.oppoint import OppointError, fold_margins, worst

PRINTOUT = """op node fold: 0.52 V
op xm1_1: id 32.9513 uA, vds 1.30686 V, vdsat 0.0985833 V, margin 1208.27 mV
op xm2_1: id 35.2365 uA, vds 0.52 V, vdsat 0.44 V, margin 80 mV
op xm3_1: id 2.28524 uA, vds 0.2 V, vdsat 0.13 V, margin 70 mV
op xm2d: id 35.2365 uA, vds 0.1 V, vdsat 0.44 V, margin -340 mV
"""


def test_margins_are_vds_less_vdsat_of_the_first_units():
    found = fold_margins(PRINTOUT)
    assert found == {"sink": pytest.approx(80), "cascode": pytest.approx(70)}


def test_margin_below_saturation_is_negative():
    text = PRINTOUT.replace("vds 0.52 V, vdsat 0.44 V, margin 80", "vds 0.383 V, vdsat 0.462 V, margin -79")
    assert fold_margins(text)["sink"] == pytest.approx(-79)


def test_exponent_form_is_read():
    text = PRINTOUT.replace("vds 0.2 V", "vds 2e-01 V")
    assert fold_margins(text)["cascode"] == pytest.approx(70)


def test_garbled_line_fails():
    text = PRINTOUT.replace("vds 0.52 V", "vds nan V")
    with pytest.raises(OppointError, match="unreadable line for xm2_1"):
        fold_margins(text)


def test_missing_cascode_fails():
    text = "\n".join(line for line in PRINTOUT.splitlines() if "xm3_1" not in line)
    with pytest.raises(OppointError, match="no line for xm3_1"):
        fold_margins(text)


def test_worst_picks_the_least_margin_in_both_orders():
    first = {"sink": 90.0, "cascode": 60.0}
    second = {"sink": 65.0, "cascode": 120.0}
    for margins in ({"a": first, "b": second}, {"b": second, "a": first}):
        print(f"order {list(margins)}")
        assert worst(margins) == {"sink": ("b", 65.0), "cascode": ("a", 60.0)}


def test_worst_of_nothing_fails():
    with pytest.raises(OppointError):
        worst({})


def test_table_ends_with_the_least_margins():
    lines = oppoint.table({"ss_low_hot_1v7": {"sink": 71.4, "cascode": 82.0},
                           "ss_high_cold_1v7": {"sink": 63.2, "cascode": 223.0}}).splitlines()
    assert lines[2] == "| ss_low_hot_1v7 | 71 | 82 |"
    assert lines[-1] == "| least | 63 at ss_high_cold_1v7 | 82 at ss_low_hot_1v7 |"


def test_extremes_are_grid_points():
    from nephos.crossings import grid
    names = {point["name"] for point in grid()}
    print(f"{len(oppoint.EXTREMES)} extremes")
    assert set(oppoint.EXTREMES) <= names
