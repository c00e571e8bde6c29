"""Tests of the typed-out cells."""

import re
import subprocess
import sys
from pathlib import Path

from nephos.netlist import duplicates

ROOT = Path(__file__).resolve().parent.parent
TYPED = ["csa_core.spice", "csa_bias.spice"]


def test_duplicates_finds_a_repeated_instance():
    text = ".subckt a x y\ncw_rd4_1 x 0 1f\nr1 x y 1k\nCW_RD4_1 y 0 1f\n.ends\n"
    assert duplicates(text) == ["CW_RD4_1"]


def test_duplicates_keeps_subcircuits_apart():
    text = ".subckt a x\nr1 x 0 1k\n.ends\n.subckt b x\nr1 x 0 1k\n* r1 x 0 1k\n.ends\n"
    assert duplicates(text) == []


def test_typed_out_cells_have_no_duplicate_instance():
    for name in TYPED:
        print(f"checking {name}")
        assert duplicates((ROOT / "cells" / name).read_text()) == [], name


def test_generated_files_are_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "cells" / "make_csa_pz.py"), f"out={tmp_path}"], check=True, capture_output=True)
    for name in TYPED:
        assert (tmp_path / name).read_text() == (ROOT / "cells" / name).read_text(), name
    result = subprocess.run([sys.executable, "-m", "nephos.oppoint", "--check"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout


def test_testbenches_name_no_machine_path():
    decks = sorted((ROOT / "benches").rglob("*.spice"))
    assert decks
    for deck in decks:
        lines = [line for line in deck.read_text().splitlines() if line.startswith(".lib ")]
        if deck.parent.name == "model":
            assert not lines, deck
        else:
            assert lines == [".lib sky130.lib.spice tt"], deck


def legs(text, prefix):
    """(w, l) of each res_high_po instance whose name starts with prefix, in netlist order."""
    found = re.findall(rf"(?m)^{prefix}\S* .*sky130_fd_pr__res_high_po w=([\d.]+) l=([\d.]+)", text)
    return [(float(w), float(l)) for w, l in found]


def test_divider_and_loop_copies_use_the_integrators_legs():
    integrator = (ROOT / "cells" / "integrator.spice").read_text()
    rin, ri = legs(integrator, "xrin[0-9]"), legs(integrator, "xri[0-9t]")
    fast_rin, fast_ri = legs(integrator, "xrinf"), legs(integrator, "xrif")
    assert len(rin) == 3 and len(ri) == 7
    assert len(fast_rin) == 2 and len(fast_ri) == 5
    bias = (ROOT / "cells" / "csa_bias.spice").read_text()
    for string in range(1, 5):
        print(f"checking divider string {string}")
        assert legs(bias, f"xrd{string}_")[-len(rin):] == rin
        assert legs(bias, f"xrv{string}_") == ri
        assert legs(bias, f"xrdf{string}_") == fast_rin
        # the divider's twin runs from vref towards ref1, the integrator's from o towards vm
        assert legs(bias, f"xrvf{string}_") == fast_ri
    assert legs((ROOT / "benches" / "core_loop.spice").read_text(), "xrin") == rin
