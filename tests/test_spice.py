# ==========================================================================================
# tests/test_spice.py: the SPICE reader on netlists with known hierarchies
# ==========================================================================================
from pathlib import Path

import pytest

from taflay.netlist import spice

CASES = Path(__file__).with_name("cases")


# ------------------------------------------------------------------------------------------
# The npn13G2 below a top
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("case, hbts", [
    ("vce_flat.spice", [("x26", "vss", "vss", "vss"),
                        ("x28", "xdut.x1_x1_c2", "vcm", "xdut.x1_x1_e1"),
                        ("x30", "xdut.x1_x1_c1", "in2", "xdut.x1_x1_e1"),
                        ("x31", "xdut.x2_cr", "vcm", "xdut.x2_er")]),
    ("vce_known.spice", [("x1.xq1", "xdut.c1", "vcm", "xdut.e1"),
                         ("x1.xq2", "xdut.x1.ci", "vcm", "xdut.e1"),
                         ("xqt", "xdut.ct", "xdut.bt", "xdut.et"),
                         ("xqd", "vss", "vss", "vss")]),
])
def test_hbts_below_the_top(case, hbts):
    cells = spice.parse((CASES / case).read_text())
    assert spice.flatten(cells, "biquad") == [spice.Hbt(*h) for h in hbts]


# ------------------------------------------------------------------------------------------
# Garbled netlists
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    (".subckt top A\nXQ1 A A npn13G2\n.ends\n", "has 2 nodes"),
    (".subckt top A\nX1 npn13G2\n.ends\n", "too few nodes"),
    (".subckt top A\nQ1 A A\n.ends\n", "not understood"),
    (".subckt top A\n.include cells.spice\n.ends\n", "unexpected card"),
    ("+ A B\n", "continuation"),
    (".ends\n", "outside any .subckt"),
    ("R1 A B 1k\n", "outside any .subckt"),
])
def test_garbled(text, message):
    with pytest.raises(spice.NetlistError, match=message):
        spice.flatten(spice.parse(text), "top")
