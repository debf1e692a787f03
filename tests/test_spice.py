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
def test_flat():
    cells = spice.parse((CASES / "vce_flat.spice").read_text())
    assert spice.flatten(cells, "biquad") == [
        spice.Hbt("x26", "vss", "vss", "vss"),
        spice.Hbt("x28", "xdut.x1_x1_c2", "vcm", "xdut.x1_x1_e1"),
        spice.Hbt("x30", "xdut.x1_x1_c1", "in2", "xdut.x1_x1_e1"),
        spice.Hbt("x31", "xdut.x2_cr", "vcm", "xdut.x2_er"),
    ]


def test_hierarchy():
    cells = spice.parse((CASES / "vce_known.spice").read_text())
    assert spice.flatten(cells, "biquad") == [
        spice.Hbt("x1.xq1", "xdut.c1", "vcm", "xdut.e1"),
        spice.Hbt("x1.xq2", "xdut.x1.ci", "vcm", "xdut.e1"),
        spice.Hbt("xqt", "xdut.ct", "xdut.bt", "xdut.et"),
        spice.Hbt("xqd", "vss", "vss", "vss"),
    ]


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
