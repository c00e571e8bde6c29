"""Results table from a sign-off run's values"""

import pytest

from nephos import results_table

HEAD = "row,where,value,unit,netlist\n"


def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + 'noise,ss_hot,388.74,e-,schematic\nbaseline_corners,"tt, 3sigma of 30 samples",53.6,mV,schematic\n')
    values = results_table.read_values(path)
    assert values[("noise", "ss_hot")] == pytest.approx(388.74)
    assert values[("baseline_corners", "tt")] == pytest.approx(53.6)


def test_table_puts_each_value_under_its_corner():
    values = {("noise", "tt"): 340.8, ("noise", "ss_hot"): 388.7}
    text = results_table.table(values, rows=[("noise", "ENC", "e-", 1, "extracted")], corners=["ss_hot", "tt"])
    assert "| ENC | e- | extracted | 388.7 | 340.8 |" in text


def test_table_refuses_a_row_with_no_value():
    with pytest.raises(results_table.TableError):
        results_table.table({}, rows=[("noise", "ENC", "e-", 1, "extracted")], corners=["tt"])


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "noise,tt,lots,e-,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(path)
    path.write_text("a,b\n1,2\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(path)
    with pytest.raises(OSError):
        results_table.read_values(tmp_path / "missing.csv")
