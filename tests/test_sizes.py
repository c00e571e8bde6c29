"""Tests of the shared sizes of the drawn core."""

import pytest

from layout import capacitors, resistors
from nephos.sizes import SizeError, core_sizes, mim_side


def test_core_sizes_reads_units_as_tuples():
    sizes = core_sizes()
    print("input unit", sizes["m1"])
    assert sizes["m1"] == (80, 0.5, 4)
    assert sizes["copies"] == 10


def test_mim_side_of_the_compensation_capacitors():
    assert mim_side(0.5) == 15.66
    assert mim_side(2.0) == 31.47


def test_layout_draws_the_shared_sizes():
    sizes = core_sizes()
    assert resistors.RF_COUNT == sizes["rf_legs"]
    assert resistors.RPZ_LENGTH == sizes["leg"]
    assert capacitors.UNIT == sizes["cunit"]
    assert capacitors.CC == mim_side(sizes["cc"])


@pytest.mark.parametrize("text", ["m1 = [80, 0.5]\n", "copies = \"ten\"\n", "m1 = [80, 0.5, 4\n"])
def test_core_sizes_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(SizeError):
        core_sizes(path)
