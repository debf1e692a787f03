# ==========================================================================================
# tests/test_guard_ring.py: the guard ring's parameters, Tcl and hole
# ==========================================================================================
import pytest

from taflay.layout.primitives import guard_ring
from taflay.layout.tcl import LayoutError
from tests import tclcase

CALLS = {
    "guard_ring_sub.tcl": ("guard_ring.build('ring_case_sub', 'substrate', 2.0, 1.5)",
                           lambda: guard_ring.build("ring_case_sub", "substrate", 2.0, 1.5)),
    "guard_ring_nwell.tcl": ("guard_ring.build('ring_case_nwell', 'nwell', 1.5, 2.0, "
                             "width=0.6)",
                             lambda: guard_ring.build("ring_case_nwell", "nwell", 1.5, 2.0,
                                                      width=0.6)),
}


@pytest.mark.parametrize("args, kwargs, message", [
    (("substrate", 0, 2.0), {}, "inner_w must be positive"),
    (("substrate", 2.0, 0), {}, "inner_h must be positive"),
    (("nwell", -1.0, 2.0), {}, "inner_w must be positive"),
    (("nwell", 2.0, -0.5), {}, "inner_h must be positive"),
    (("substrate", 2.0, 2.0), {"width": 0}, "width must be positive"),
    (("substrate", 2.0, 2.0), {"width": -0.5}, "width must be positive"),
    (("substrate", 2.0, 2.0), {"width": 0.2}, "holds no contact"),
    (("substrate", 2.0001, 2.0), {}, "off the 5 nm grid"),
    (("pwell", 2.0, 2.0), {}, "unknown kind 'pwell'"),
    (("", 2.0, 2.0), {}, "unknown kind ''"),
    (("substrate", 4.0, 4.0), {"hole_device": "resistor"}, "unknown hole_device"),
    (("nwell", 4.0, 4.0), {"hole_device": "sg13_hv_nmos"}, "floating body"),
    (("nwell", 3.0, 4.0), {"hole_device": "cap_cmim"}, "does not fit"),
])
def test_bad_parameter_raises(args, kwargs, message):
    with pytest.raises(LayoutError, match=message):
        guard_ring.build("bad", *args, **kwargs)


@pytest.mark.parametrize("case", sorted(CALLS))
def test_tcl_equals_committed_case(case):
    tclcase.check(case, *CALLS[case], "test_guard_ring")


def shapes(tcl_text):
    """(layer, x0, y0, x1, y1) of each `box` followed by `paint`."""
    lines = tcl_text.splitlines()
    return [(paint.split()[1], *map(float, box.split()[1:]))
            for box, paint in zip(lines, lines[1:])
            if box.startswith("box ") and paint.startswith("paint ")]


@pytest.mark.parametrize("kind, net", [("substrate", "VSS"), ("nwell", "VDD")])
def test_hole_and_box_are_clear_of_the_ring(kind, net):
    width, w, h = 0.6, 3.0, 2.0
    cell = guard_ring.build("r", kind, w, h, width=width)
    o = guard_ring.hole_origin(width)
    assert (cell.width, cell.height) == (round(w + 2 * o, 3), round(h + 2 * o, 3))
    assert list(cell.pins) == [net] and len(cell.pins[net]) == 4
    drawn = shapes(cell.tcl)
    assert {s[0] for s in drawn} >= {"metal1"} | ({"nwell"} if kind == "nwell" else set())
    for layer, x0, y0, x1, y1 in drawn:
        # the tap keeps CLEAR from the hole and from the box; NWell, NW_E less (NW.d1)
        c = guard_ring.CLEAR - (guard_ring.NW_E if layer == "nwell" else 0) - 1e-9
        assert x1 <= o - c or x0 >= o + w + c or y1 <= o - c or y0 >= o + h + c, layer
        assert min(x0, y0) >= c and x1 <= cell.width - c and y1 <= cell.height - c, layer


def test_hole_device_sits_in_the_hole_and_joins_the_schematic():
    cell = guard_ring.build("ring_sub", "substrate", 4.0, 3.0, hole_device="sg13_hv_nmos")
    assert ".subckt ring_sub VSS D G S" in cell.spice
    assert "XM1 D G S VSS sg13_hv_nmos w=1u l=1u ng=1 m=1" in cell.spice
    h = guard_ring.hole_origin()
    for net in "DGS":
        r = cell.pin(net)
        assert h <= r.x0 < r.x1 <= h + 4.0 and h <= r.y0 < r.y1 <= h + 3.0


# rewrite the committed cases after a deliberate change
if __name__ == "__main__":
    tclcase.write(CALLS, "test_guard_ring")
