# ==========================================================================================
# tests/test_cascode.py: the cascode row's parameters, Tcl, pins and schematic
# ==========================================================================================
import pytest

from taflay.layout.primitives import cascode
from taflay.layout.tcl import LayoutError
from tests import tclcase

CALLS = {
    "cascode_n2.tcl": ("cascode.build('cascode_n2', 2.0, 0.5, 2)",
                       lambda: cascode.build("cascode_n2", 2.0, 0.5, 2)),
}


@pytest.mark.parametrize("args, kwargs, message", [
    ((0, 0.5, 2), {}, "w must be a positive length"),
    ((-2.0, 0.5, 2), {}, "w must be a positive length"),
    ((2.0, 0, 2), {}, "l must be a positive length"),
    ((2.0, 0.505, 2), {}, "not a multiple of 0.01 um"),
    ((0.4, 0.5, 2), {}, "below 0.5 um"),
    ((2.0, 0.4, 2), {}, "below the kit's 0.45 um"),
    ((2.0, 0.5, 0), {}, "units must be a positive integer, got 0"),
    ((2.0, 0.5, -1), {}, "units must be a positive integer, got -1"),
    ((2.0, 0.5, 2.0), {}, "units must be a positive integer, got 2.0"),
    ((2.0, 0.5, 2), {"dummies": -1}, "dummies must be a non-negative"),
    (("2", 0.5, 2), {}, "w must be a positive length"),
])
def test_bad_parameter_raises(args, kwargs, message):
    with pytest.raises(LayoutError, match=message):
        cascode.build("bad", *args, **kwargs)


@pytest.mark.parametrize("case", sorted(CALLS))
def test_tcl_equals_committed_case(case):
    tclcase.check(case, *CALLS[case], "test_cascode")


def test_pins_span_the_cell_on_metal():
    cell = cascode.build("c", 2.0, 0.5, 3)
    assert list(cell.pins) == ["G", "D1", "S1", "D2", "S2", "D3", "S3", "VSS"]
    tracks = [cell.pins[n][0] for n in list(cell.pins)[:-1]]
    for r in tracks + cell.pins["VSS"]:
        assert r.x0 == 0 and r.x1 == cell.width and 0 <= r.y0 and r.y1 <= cell.height
    assert all(r.layer == "metal3" for r in tracks) and cell.pins["VSS"][0].y0 == 0
    assert all(b.y0 - a.y1 > 0.299 for a, b in zip(tracks, tracks[1:]))  # M3 spacing


def test_schematic_has_a_line_an_active_unit():
    lines = cascode.build("c", 2.0, 0.5, 2, dummies=2).spice.splitlines()
    assert ".subckt c G D1 S1 D2 S2 VSS" in lines
    devices = [s.split() for s in lines if s.startswith("X")]
    assert [d[1:5] for d in devices] == [["D1", "G", "S1", "VSS"], ["D2", "G", "S2", "VSS"]]
    assert all(d[5:8] == ["sg13_hv_nmos", "w=2u", "l=0.5u"] for d in devices)


# rewrite the committed case after a deliberate change
if __name__ == "__main__":
    tclcase.write(CALLS, "test_cascode")
