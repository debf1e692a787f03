# ==========================================================================================
# tests/test_mirror.py: the mirror's parameters, Tcl, order, pins and schematic
# ==========================================================================================
import pytest

from taflay.layout.primitives import mirror
from taflay.layout.tcl import LayoutError
from tests import tclcase

CALLS = {
    "mirror_n12.tcl": ("mirror.build('mirror_n12', 'nmos', 2.0, 2.0, [1, 2], dummies=1)",
                       lambda: mirror.build("mirror_n12", "nmos", 2.0, 2.0, [1, 2],
                                            dummies=1)),
}


@pytest.mark.parametrize("args, kwargs, message", [
    (("cmos", 2.0, 2.0, [1, 2]), {}, "unknown kind 'cmos'"),
    (("nmos", 0, 2.0, [1, 2]), {}, "w must be a positive length"),
    (("nmos", -2.0, 2.0, [1, 2]), {}, "w must be a positive length"),
    (("pmos", 2.0, 0.0, [1, 2]), {}, "l must be a positive length"),
    (("pmos", 2.0, -1.0, [1, 2]), {}, "l must be a positive length"),
    (("nmos", 2.005, 2.0, [1, 2]), {}, "not a multiple of 0.01 um"),
    (("nmos", 0.3, 2.0, [1, 2]), {}, "below 0.5 um"),
    (("nmos", 2.0, 0.4, [1, 2]), {}, "below the kit's 0.45 um"),
    (("nmos", 2.0, 2.0, []), {}, "at least one output"),
    (("nmos", 2.0, 2.0, [1]), {}, "at least one output"),
    (("nmos", 2.0, 2.0, [1, 1.5]), {}, "positive integer, got 1.5"),
    (("nmos", 2.0, 2.0, [1, 0]), {}, "positive integer, got 0"),
    (("pmos", 2.0, 2.0, [-1, 2]), {}, "positive integer, got -1"),
    (("nmos", 2.0, 2.0, [1, 2]), {"dummies": -1}, "dummies must be a non-negative"),
    (("pmos", 2.0, 4.0, [1, 2]), {"cl": 1.0}, "a simple mirror has none"),
    (("pmos", 2.0, 4.0, [1, 2]), {"cascode": True, "cl": 0.35}, "cl 0.35 um is below the kit's"),
    (("nmos", 2.0, 4.0, [1, 2]), {"cascode": True, "cw": 0.4}, "cw 0.4 um is below 0.5 um"),
    (("nmos", 2.0, 4.0, [1, 2]), {"cascode": True, "cw": 0}, "cw must be a positive length"),
    (("nmos", 2.0, 4.0, [1, 2]), {"cascode": True, "cl": -1.0}, "cl must be a positive length"),
    (("nmos", 2.0, 4.0, [1, 2]), {"track_pitch": 0.59}, "at least 0.6 um, got 0.59"),
    (("nmos", 2.0, 4.0, [1, 2]), {"track_pitch": "1"}, "at least 0.6 um, got '1'"),
    (("nmos", 2.0, 4.0, [1, 2]), {"track_pitch": 1.205}, "track_pitch 1.205 um is not"),
])
def test_bad_parameter_raises(args, kwargs, message):
    with pytest.raises(LayoutError, match=message):
        mirror.build("bad", *args, **kwargs)


@pytest.mark.parametrize("case", sorted(CALLS))
def test_tcl_equals_committed_case(case):
    tclcase.check(case, *CALLS[case], "test_mirror")


@pytest.mark.parametrize("ratios, row", [
    ([1, 4], [1, 1, 0, 1, 1]),
    ([1, 2, 2], [2, 1, 0, 1, 2]),
    ([2, 4], [1, 0, 1, 1, 0, 1]),
])
def test_order_is_common_centroid(ratios, row):
    assert mirror.order(ratios) == row
    centre = (len(row) - 1) / 2
    for g, r in enumerate(ratios):
        places = [i for i, x in enumerate(row) if x == g]
        assert len(places) == r and sum(places) / r == centre


@pytest.mark.parametrize("kind, cascode, pins", [
    ("nmos", False, ["G", "D1", "D2", "VSS"]),
    ("pmos", True, ["G", "GC", "D1", "D2", "VDD"]),
])
def test_pins_span_the_cell_on_metal(kind, cascode, pins):
    cell = mirror.build("m", kind, 2.0, 4.0, [1, 2, 2], cascode=cascode)
    assert list(cell.pins) == pins
    for net, (r, *_) in cell.pins.items():
        assert r.layer.startswith("metal") and r.x0 == 0 and r.x1 == cell.width, net
        assert 0 <= r.y0 and r.y1 <= cell.height, net
    rail = cell.pins[pins[-1]][0]
    assert (rail.y0 == 0) if kind == "nmos" else (rail.y1 == cell.height)


@pytest.mark.parametrize("kind, cascode", [("nmos", False), ("pmos", True)])
def test_tracks_lie_the_pitch_apart(kind, cascode):
    for pitch in (0.6, 1.2):
        cell = mirror.build("m", kind, 2.0, 4.0, [1, 2, 2], cascode=cascode, track_pitch=pitch)
        names = ["GC", "D1", "D2"] if cascode else ["G", "D1", "D2"]
        ys = sorted(cell.pins[n][0].y0 for n in names)
        assert [round(b - a, 6) for a, b in zip(ys, ys[1:])] == [pitch, pitch]
        assert all(cell.pins[n][0].y1 <= cell.height for n in names)


def test_schematic_has_a_line_a_unit():
    spice = mirror.build("m", "pmos", 2.0, 4.0, [1, 2, 2], cascode=True).spice
    lines = spice.splitlines()
    assert ".subckt m G GC D1 D2 VDD" in lines
    devices = [s.split() for s in lines if s.startswith("X")]
    assert len(devices) == 10 and all(d[5] == "sg13_hv_pmos" for d in devices)
    assert ["GC", "GC", "G", "VDD"] in [d[1:5] for d in devices]  # the upper diode
    assert sum(d[1] == "D2" for d in devices) == 2


@pytest.mark.parametrize("l, cl", [(4.0, 1.0), (1.0, 4.0)])
def test_cascode_row_takes_its_own_size(l, cl):
    """Each row's devices carry their own size, both ways round, and the pitch fits the
    longer one, so no two units of a row overlap."""
    cell = mirror.build("m", "pmos", 2.0, l, [1, 2], cascode=True, cw=3.0, cl=cl)
    devices = [s.split() for s in cell.spice.splitlines() if s.startswith("X")]
    lower = {tuple(d[6:8]) for d in devices if not d[0].startswith("XMC")}
    upper = {tuple(d[6:8]) for d in devices if d[0].startswith("XMC")}
    assert lower == {("w=2u", f"l={l:g}u")} and upper == {("w=3u", f"l={cl:g}u")}
    pitch = max(l, cl) + 2 * mirror.DIFF_X + mirror.GAP
    assert cell.width == pytest.approx(2 * mirror.NW_UNIT + 5 * pitch - mirror.GAP)
    assert f"w 3.0 l {cl}" in cell.tcl and f"w 2.0 l {l}" in cell.tcl


# rewrite the committed case after a deliberate change
if __name__ == "__main__":
    tclcase.write(CALLS, "test_mirror")
