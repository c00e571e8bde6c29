"""Noise breakdown parsing and grouping."""

import pytest

from nephos import measure
from nephos import noise_report
from nephos.noise_report import contributions, group

LOG = """
onoise_total = 1.0e-03
onoise_total.m.xdut.xcsa.xcore.xm2_1.msky130_fd_pr__nfet_01v8 = 5.0e-05
onoise_total.m.xdut.xcsa.xcore.xm2_1.msky130_fd_pr__nfet_01v8.1overf = 3.0e-05
onoise_total.m.xdut.xcsa.xcore.xm2_1.msky130_fd_pr__nfet_01v8.id = 4.0e-05
onoise_total.r.xdut.xcsa.xcore.xrd1_h.xr_body = 2.0e-05
"""


def test_contributions_keep_device_totals_only():
    devices = contributions(LOG)
    assert devices == {
        "m.xdut.xcsa.xcore.xm2_1.msky130_fd_pr__nfet_01v8": pytest.approx(5.0e-05),
        "r.xdut.xcsa.xcore.xrd1_h.xr_body": pytest.approx(2.0e-05),
    }


def test_contributions_refuse_log_without_summary():
    with pytest.raises(measure.MeasureError):
        contributions("onoise_total = 1.0e-03\nno per-device lines here\n")


@pytest.mark.parametrize("name, expected", [
    ("r.xdut.xcsa.xcore.xrf12.body", "xdut.xcsa.xcore.xrf*"),
    ("r.xdut.xcsa.xcore.xrd3_h.body", "xdut.xcsa.xcore.xrd*"),
    ("r.xdut.xcsa.xcore.xrpz_7.body", "xdut.xcsa.xcore.xrpz*"),
    ("r.xdut.xint1.xcore.xritrim.body", "xdut.xint1.xcore.xritrim*"),
    ("m.xdut.xcsa.xcore.xm1_10.msky130_fd_pr__pfet_01v8", "xdut.xcsa.xcore.xm1_*"),
    ("m.xdut.xcsa.xcore.xm2_3.msky130_fd_pr__nfet_01v8", "xdut.xcsa.xcore.xm2_*"),
    ("m.xdut.xint4.xcore.xm7.msky130_fd_pr__nfet_01v8", "xdut.xint4.xcore.xm*"),
])
def test_group_folds_legs_and_keeps_devices_apart(name, expected):
    assert group(name) == expected


def test_extracted_devices_fold_by_model_and_size():
    text = (".subckt csa_core in xf vss\n"
            "X0 fold in vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 w=20 l=0.5\n"
            "X2 xf net_1 vss sky130_fd_pr__res_high_po_0p35 l=200\n.ends\n")
    drawn = noise_report.extracted_devices(text)
    assert drawn == {"x0": "pfet_01v8 w=20 l=0.5", "x2": "res_high_po_0p35 l=200"}
    assert noise_report.group("r.xdut.xcsa.xcore.x2.xr_body", drawn) == "xdut.xcsa.xcore res_high_po_0p35 l=200"
    assert noise_report.group("m.xdut.xcsa.xcore.x0.msky130_fd_pr__pfet_01v8", drawn) == "xdut.xcsa.xcore pfet_01v8 w=20 l=0.5"
    assert noise_report.group("m.xdut.xint1.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt", drawn) == "xdut.xint1.xcore.xm*"


def test_sources_must_add_up_to_the_total():
    rows = [(300.0, "xrf*"), (132.0, "xm1*"), (99.0, "xm2*")]
    total = (300.0 ** 2 + 132.0 ** 2 + 99.0 ** 2) ** 0.5
    assert noise_report.check_sum(rows, total) == pytest.approx(total)
    assert noise_report.check_sum(rows[::-1], total) == pytest.approx(total)
    with pytest.raises(measure.MeasureError, match="add up"):
        noise_report.check_sum(rows[:2], total)
    with pytest.raises(measure.MeasureError):
        noise_report.check_sum([], total)
