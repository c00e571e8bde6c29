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


def test_worst_of_the_other_corners_in_either_order():
    values = {("noise", "tt"): 340.8, ("noise", "a"): 391.0, ("noise", "b"): 384.0,
              ("peaking_time", "a"): 1.41, ("peaking_time", "b"): 2.57}
    limits = {"noise": (None, 400, "e- rms"), "peaking_time": (1.4, 2.6, "us")}
    rows = [("noise", "ENC", "e-", 1, "extracted"), ("peaking_time", "peaking", "us", 3, "extracted")]
    for extra in (["a", "b"], ["b", "a"]):
        text = results_table.table(values, rows=rows, corners=["tt"], extra=extra, limits=limits)
        assert "| ENC | e- | extracted | 340.8 | 391.0 (a) |" in text
        assert "| peaking | us | extracted |  | 1.410 (a) |" in text
    assert results_table.worst(values, "noise", ["c"], limits) is None


def test_project_corners_and_bounds_read_the_configuration():
    names = results_table.project_corners()
    assert names and "tt" not in names
    limits = results_table.bounds()
    assert limits["noise"] == (None, 400, "e- rms")
    assert limits["peaking_time"][:2] == (1.4, 2.6)


def test_summary_gives_the_worst_of_every_corner():
    values = {("noise", "tt"): 340.8, ("noise", "ss_hot"): 389.4, ("noise", "a"): 384.0}
    limits = {"noise": (None, 400, "e- rms")}
    text = results_table.summary(values, limits, rows=[("noise", "ENC", "e-", 1, "extracted")], names=["noise"])
    assert "| ENC | at most 400 e- | 389.4 | ss_hot |" in text
    with pytest.raises(results_table.TableError):
        results_table.summary({}, limits, rows=[("noise", "ENC", "e-", 1, "extracted")], names=["noise"])


LOG = """model: pulse through the model
peak_error_pct = 0.0663633
model_minus_transistor_pct = -0.0663633
model_peak_mv = 395.2
model_peaking_us = 1.93358
transistor_peak_mv = 395.461
transistor_peaking_us = 1.93717
inl64_pct = 0.0243692
"""


def test_model_table_reads_each_corner_log(tmp_path):
    for corner in ("tt", "ss_hot"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(LOG)
    text = results_table.model_table(tmp_path, ["ss_hot", "tt"])
    assert text.splitlines()[2].startswith("| ss_hot | 395.5 | 395.2 | -0.07 | 1.937 | 1.934 | 0.024 |")
    (tmp_path / "tt" / "command.log").write_text(LOG.replace("inl64_pct = 0.0243692\n", ""))
    with pytest.raises(results_table.TableError, match="inl64_pct"):
        results_table.model_table(tmp_path, ["tt"])
    (tmp_path / "tt" / "command.log").write_text("model_peak_mv = lots\n")
    with pytest.raises(results_table.TableError, match="unreadable"):
        results_table.model_table(tmp_path, ["tt"])


def test_values_of_a_row_with_a_parameter_are_keyed_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "peaking_time_fast,tt fast=1,0.967,us,extracted\n"
                    "peaking_time,tt,1.938,us,extracted\n"
                    "baseline_fast,\"tt fast=1, 30 samples\",60.1,mV,extracted\n")
    values = results_table.read_values(path)
    assert values[("peaking_time_fast", "tt")] == 0.967
    assert values[("peaking_time", "tt")] == 1.938
    assert values[("baseline_fast", "tt")] == 60.1


def test_row_corners_from_the_configuration(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[corner]]\nname = "extra_1v7"\n[[spec]]\nname = "a"\ncorners = ["tt"]\n[[spec]]\nname = "b"\n')
    assert results_table.row_corners("a", path) == ["tt"]
    assert results_table.row_corners("b", path) == results_table.CORNERS + ["extra_1v7"]
    with pytest.raises(results_table.TableError):
        results_table.row_corners("c", path)
