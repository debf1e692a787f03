# ==========================================================================================
# tests/test_moscap.py: the gate capacitors' parameters, Tcl, pins, schematic and value
# ==========================================================================================
import pytest

from taflay import sizing
from taflay.layout.primitives import moscap
from taflay.layout.tcl import LayoutError
from tests import ngspice, tclcase

CALLS = {
    "moscap_a2b1.tcl": ("moscap.build('moscap_a2b1', 1.0, 0.4, {'A': 2, 'B': 1})",
                        lambda: moscap.build("moscap_a2b1", 1.0, 0.4, {"A": 2, "B": 1})),
}
COX = 4.3e-15  # F/um2, sg13_hv_pmos gate to channel with the channel inverted


@pytest.mark.parametrize("args, message", [
    ((0, 1.0, {"A": 1}), "w must be a positive length"),
    ((2.0, -1.0, {"A": 1}), "l must be a positive length"),
    ((2.0, 1.005, {"A": 1}), "not a multiple of 0.01 um"),
    ((0.49, 1.0, {"A": 1}), "below 0.5 um"),
    ((2.0, 0.39, {"A": 1}), "below the kit's 0.4 um"),
    ((2.0, 1.0, {}), "units must map each net"),
    ((2.0, 1.0, [("A", 1)]), "units must map each net"),
    ((2.0, 1.0, {"A": 0}), "net A needs a positive whole number of units, got 0"),
    ((2.0, 1.0, {"A": 1.0}), "net A needs a positive whole number of units, got 1.0"),
    ((2.0, 1.0, {"VDD": 1}), "other than VDD"),
    ((2.0, 1.0, {"a": 1}), "upper-case name"),
    (("2", 1.0, {"A": 1}), "w must be a positive length"),
])
def test_bad_parameter_raises(args, message):
    with pytest.raises(LayoutError, match=message):
        moscap.build("bad", *args)


@pytest.mark.parametrize("case", sorted(CALLS))
def test_tcl_equals_committed_case(case):
    tclcase.check(case, *CALLS[case], "test_moscap")


def test_pins_span_the_cell_on_metal():
    cell = moscap.build("c", 2.0, 1.0, {"VBP": 2, "VBPC": 3})
    assert list(cell.pins) == ["VBP", "VBPC", "VDD"]
    tracks = [cell.pins[n][0] for n in ("VBP", "VBPC")]
    for r in tracks + cell.pins["VDD"]:
        assert r.x0 == 0 and r.x1 == cell.width and 0 <= r.y0 and r.y1 <= cell.height
    assert all(r.layer == "metal3" for r in tracks) and cell.pins["VDD"][0].y0 == 0
    assert tracks[1].y0 - tracks[0].y1 > 0.299  # M3 spacing


def test_schematic_has_a_line_a_unit_in_order():
    lines = moscap.build("c", 2.0, 1.0, {"B": 1, "A": 2}).spice.splitlines()
    assert ".subckt c B A VDD" in lines
    devices = [s.split() for s in lines if s.startswith("X")]
    assert [d[1:5] for d in devices] == [["VDD", "B", "VDD", "VDD"], ["VDD", "A", "VDD", "VDD"],
                                         ["VDD", "A", "VDD", "VDD"]]
    assert all(d[5:8] == ["sg13_hv_pmos", "w=2u", "l=1u"] for d in devices)


def test_bypass_value_against_gate_area(tmp_path):
    """The section's bypass simulated at VBP's and VBPC's levels against Cox x W x L x units,
    within 10 %: a factor of 2 or a gate left out fails."""
    b = sizing.BYPASS
    cell = moscap.build("bypass", b.w, b.l, {"VBP": b.units, "VBPC": b.units})
    deck = "\n".join([
        "* bypass capacitance", ngspice.header(),
        cell.spice,
        "VDD VDD 0 3.3",
        "VP VBP 0 dc 2.15 ac 1",
        "VC VBPC 0 dc 0.85 ac 1",
        "X1 VBP VBPC VDD bypass",
        ".control", "ac lin 1 1meg 1meg",
        "let cp = -imag(i(vp)) / (2 * pi * 1meg) * 1e15",
        "let cc = -imag(i(vc)) / (2 * pi * 1meg) * 1e15",
        "print cp cc", ".endc", ".end", ""])
    out = dict(line.split(" = ") for line in ngspice.output(tmp_path, deck).splitlines()
               if line.startswith(("cp =", "cc =")))
    expected = COX * b.w * b.l * b.units * 1e15
    for name in ("cp", "cc"):
        assert float(out[name]) == pytest.approx(expected, rel=0.10), name


# rewrite the committed case after a deliberate change
if __name__ == "__main__":
    tclcase.write(CALLS, "test_moscap")
