# ==========================================================================================
# tests/test_passives.py: R1 and R2 against their hand values; the C1 and C2 counts
# ==========================================================================================
import pytest

from taflay import design, sizing
from taflay.netlist import render
from tests import ngspice

R = sizing.RESISTORS
C = sizing.CAPACITORS


def resistors(tmp_path, corner="tt") -> dict[str, float]:
    deck = f"""* R1 and R2 of the biquad
{ngspice.header(corner)}
V1 A1 0 1
V2 A2 0 1
XR1 A1 0 0 rppd w={R.w}u l={R.l1}u m=1 b=0
XR2 A2 0 0 rppd w={R.w}u l={R.l2}u m=1 b=0
.control
op
let r1 = -1 / i(v1)
let r2 = -1 / i(v2)
print r1 r2
.endc
.end
"""
    return ngspice.run(tmp_path, deck)


def test_r1_r2_at_tt_are_the_design_point(tmp_path):
    f = resistors(tmp_path)
    assert f["r1"] == pytest.approx(1 / design.G1, rel=0.01)
    assert f["r2"] == pytest.approx(sizing.R2_OVER / design.G2, rel=0.01)
    # closer still: 13.00 and 26.20 kohm to four digits
    assert round(f["r1"] / 1e3, 2) == 13.00
    assert round(f["r2"] / 1e3, 2) == 26.20


def test_r1_and_r2_are_not_swapped(tmp_path):
    # R2 is about twice R1: a swapped or halved resistor misses 1 % by far
    f = resistors(tmp_path)
    assert f["r2"] / f["r1"] == pytest.approx(sizing.R2_OVER * design.G1 / design.G2, rel=0.01)


def test_resistor_corners_move_the_sheet(tmp_path):
    tt = resistors(tmp_path)
    slow = resistors(tmp_path, "slow")
    # 286 against 260 ohm/sq at the slow corner
    assert slow["r1"] / tt["r1"] == pytest.approx(286 / 260, rel=0.01)


def test_capacitor_counts_keep_the_design_product():
    # re-centred on the extracted biquad: C1 C2 kept for f0, C1/C2 raised for Q
    unit = C.unit_ff * 1e-15
    assert C.units1 * C.units2 * unit ** 2 == pytest.approx(design.C1 * design.C2, rel=0.005)
    assert C.units1 / C.units2 == pytest.approx(1.096 * design.C1 / design.C2, rel=0.002)
    text = render.render_biquad()
    assert f"m={C.units1}\n" in text and f"m={C.units2}\n" in text
