# ==========================================================================================
# tests/test_cap_array.py: the capacitor unit, its placement, parameters and drawn array
# ==========================================================================================
import inspect
import re

import klayout.db as db
import pytest

from taflay.layout import tcl
from taflay.layout.build import GRID
from taflay.layout.primitives import cap_array
from taflay.layout.tcl import LayoutError
from tests import ngspice, tclcase

SIDE = inspect.signature(cap_array.build).parameters["side"].default
AREA_FF = 1.5       # fF/um2, the kit's cap_carea at tt
SIDEWALL_FF = 0.04  # fF/um, the kit's CJSW
UNIT_FF = 100.0

CALLS = {
    "cap_array_a2b2.tcl": ("cap_array.build('cap_case_a2b2', {'A': 2, 'B': 2})",
                           lambda: cap_array.build("cap_case_a2b2", {"A": 2, "B": 2})),
}
# unequal counts in both orders: the dealing picks the net furthest behind its share
PLACED = [{"A": 2, "B": 2}, {"C1": 82, "C2": 47}, {"C2": 47, "C1": 82}, {"A": 4, "B": 4, "C": 2},
          {"A": 3, "B": 4, "C": 6}, {"C": 6, "B": 4, "A": 3}, {"A": 5}, {"P": 1, "Q": 6},
          {"Q": 6, "P": 1}]


# ---------------------------------------------------------------------------------------
# The unit
# ---------------------------------------------------------------------------------------

def test_unit_is_a_tenth_of_a_picofarad(tmp_path):
    deck = f"""* one cap_cmim unit of the array's side
{ngspice.header()}
V1 A 0 dc 0 ac 1
XC1 A 0 cap_cmim w={SIDE}u l={SIDE}u
.control
ac lin 1 1meg 1meg
let c_ff = 1e15 * abs(imag(i(v1))) / (2 * pi * 1e6)
print c_ff
.endc
.end
"""
    f = ngspice.run(tmp_path, deck)
    assert "c_ff" in f, "ngspice printed no c_ff"
    hand = AREA_FF * SIDE ** 2 + SIDEWALL_FF * 4 * SIDE
    assert f["c_ff"] == pytest.approx(hand, rel=0.005)
    assert f["c_ff"] == pytest.approx(UNIT_FF, rel=0.005)


def test_hand_terms_are_the_kits_model():
    # the subcircuit hands the model w and l in um as if in m, so CJ is per um2, CJSW per um
    model = (ngspice.MODELS / "capacitors_mod.lib").read_text()
    line = re.search(r"^\.model cmim_core C \((.*)\)", model, re.M | re.I)
    assert line, "the kit's capacitors_mod.lib has no cmim_core model"
    terms = dict(re.findall(r"(\w+)=(\S+)", line[1]))
    assert terms["CJ"] == "cap_carea"
    assert float(terms["CJSW"]) * 1e15 == pytest.approx(SIDEWALL_FF)
    corners = (ngspice.MODELS / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB cap_typ\n(.*?)^\.ENDL cap_typ", corners, re.M | re.S)
    assert typical, "the kit's cornerCAP.lib has no cap_typ section"
    carea = re.search(r"cap_carea\s*=\s*(\S+)", typical[1])
    assert carea and float(carea[1]) * 1e15 == pytest.approx(AREA_FF)


# ---------------------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("units", PLACED)
def test_each_centroid_is_at_the_centre(units):
    cells = cap_array.placement(units)
    centre = ((len(cells) - 1) / 2, (len(cells[0]) - 1) / 2)
    for net in units:
        row, col = cap_array.centroid(cells, net)
        assert abs(row - centre[0]) < 0.5 and abs(col - centre[1]) < 0.5, net
        assert (row, col) == pytest.approx(centre, abs=1e-9), net  # point symmetry: exact


@pytest.mark.parametrize("units", PLACED)
def test_placement_is_point_symmetric_and_complete(units):
    cells = cap_array.placement(units)
    rows, cols = len(cells), len(cells[0])
    assert all(len(row) == cols for row in cells)
    for r in range(rows):
        for c in range(cols):
            assert cells[r][c] == cells[rows - 1 - r][cols - 1 - c], (r, c)
    for net, count in units.items():
        assert sum(row.count(net) for row in cells) == count, net


@pytest.mark.parametrize("units", PLACED)
def test_dummy_ring_is_complete(units):
    cells = cap_array.placement(units)
    border = list(cells[0]) + list(cells[-1]) + [row[0] for row in cells]
    border += [row[-1] for row in cells]
    assert set(border) == {cap_array.DUMMY}


@pytest.mark.parametrize("units", PLACED)
def test_extra_dummies_stand_at_the_ends_of_rows(units):
    for row in cap_array.placement(units)[1:-1]:
        units_at = [c for c, net in enumerate(row) if net != cap_array.DUMMY]
        assert cap_array.DUMMY not in row[units_at[0]:units_at[-1] + 1], row


def test_the_filters_array_is_9_by_15_with_6_extra_dummies():
    cells = cap_array.placement({"C1": 82, "C2": 47})
    assert (len(cells), len(cells[0])) == (11, 17)
    assert sum(row.count(cap_array.DUMMY) for row in cells) == 2 * 17 + 2 * 9 + 6
    assert cells[5][8] == "C2"  # the odd count holds the centre


def test_the_biquads_array_is_13_by_11_in_its_ring():
    cells = cap_array.placement({"C1": 86, "C2": 45}, rows=13)
    assert (len(cells), len(cells[0])) == (15, 13)
    assert sum(row.count(cap_array.DUMMY) for row in cells) == 2 * 13 + 2 * 13 + 12
    assert cells[7][6] == "C2"


@pytest.mark.parametrize("units, rows, shape", [
    ({"A": 2, "B": 2}, 1, (3, 6)), ({"A": 2, "B": 2}, 3, (5, 4)),
    ({"A": 2, "B": 2}, None, (4, 4)),
    ({"A": 20, "B": 20}, 4, (6, 12)),  # just inside the aspect ratio of 2
])
def test_rows_set_the_grid_and_the_default_takes_the_fewest_cells(units, rows, shape):
    cells = cap_array.placement(units, rows=rows)
    assert (len(cells), len(cells[0])) == shape


@pytest.mark.parametrize("units, rows, message", [
    ({"C1": 86, "C2": 45}, 12, "12 rows: C2's odd count holds the centre"),
    ({"A": 2, "B": 2}, 1.0, "rows must be a positive integer"),
    ({"A": 2, "B": 2}, 0, "rows must be a positive integer"),
    ({"A": 2, "B": 2}, True, "rows must be a positive integer"),
    ({"A": 20, "B": 20}, 3, "no grid within an aspect ratio of 2 holds 40 units in 3 rows"),
])
def test_bad_rows_raise(units, rows, message):
    with pytest.raises(LayoutError, match=message):
        cap_array.placement(units, rows=rows)


@pytest.mark.parametrize("units", [{"A": 1, "B": 1}, {"A": 3, "B": 5, "C": 2},
                                   {"C1": 81, "C2": 47}])
def test_two_odd_counts_cannot_be_placed(units):
    with pytest.raises(LayoutError, match="odd counts; only one net can hold the centre"):
        cap_array.placement(units)


# ---------------------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("units, kwargs, message", [
    ({}, {}, "units must be a non-empty dict"),
    ([("A", 2)], {}, "units must be a non-empty dict"),
    ({"A": 0}, {}, "count of A must be a positive integer, got 0"),
    ({"A": -2}, {}, "count of A must be a positive integer, got -2"),
    ({"A": 2.0}, {}, "count of A must be a positive integer, got 2.0"),
    ({"A": True}, {}, "count of A must be a positive integer, got True"),
    ({"A": 2, "B": "2"}, {}, "count of B must be a positive integer"),
    ({"VSS": 2}, {}, "net 'VSS' is the dummies' net"),
    ({"A": 2, "vss": 2}, {}, "net 'vss' is the dummies' net"),
    ({"2A": 2}, {}, "net name '2A' is not a plain SPICE name"),
    ({"A": 2, "B": 2}, {"side": 1.99}, "side 1.99 um is outside the kit's 2.0 to 30.0 um"),
    ({"A": 2, "B": 2}, {"side": 30.01}, "side 30.01 um is outside the kit's 2.0 to 30.0 um"),
    ({"A": 2, "B": 2}, {"side": 8.115}, "side 8.115 um is not a multiple of 0.01 um"),
    ({"A": 2, "B": 2}, {"side": 0}, "side must be a positive length"),
    ({"A": 2, "B": 2}, {"side": -8.11}, "side must be a positive length"),
    ({"A": 2, "B": 2}, {"side": True}, "side must be a positive length"),
    ({"A": 2, "B": 2}, {"side": "8.11"}, "side must be a positive length"),
    ({"A": 2, "B": 2}, {"side": 6.29}, "2 tracks of TopMetal2 do not fit over a 6.29 um unit"),
    ({"A": 2}, {"side": 6.29}, "2 tracks of TopMetal2 do not fit"),
    ({"A": 2, "B": 2, "C": 2}, {}, "3 tracks of TopMetal2 do not fit over a 8.11 um unit "
                                   r"\(its plate holds 2\)"),
    ({"A": 2, "B": 2, "C": 2}, {"side": 10.29}, "3 tracks of TopMetal2 do not fit"),
])
def test_bad_parameter_raises(units, kwargs, message):
    with pytest.raises(LayoutError, match=message):
        cap_array.build("bad", units, **kwargs)


@pytest.mark.parametrize("units, side", [({"A": 2, "B": 2}, 30.0), ({"A": 2, "B": 2}, 6.3),
                                         ({"A": 2}, 6.3), ({"A": 2, "B": 2, "C": 2}, 10.3)])
def test_sides_at_the_limits_build(units, side):
    cell = cap_array.build("edge", units, side=side)
    assert cell.spice.count(f"cap_cmim w={side:g}u l={side:g}u m=1") == len(
        cap_array.placement(units)) * len(cap_array.placement(units)[0])


def test_a_dummy_between_units_has_no_way_to_vss():
    row = ("VSS", "A", "VSS", "B", "VSS")
    with pytest.raises(LayoutError, match="row 3 has a dummy between its units"):
        cap_array._row_spans("bad", 3, row, [("A", "left"), ("B", "right")])


# ---------------------------------------------------------------------------------------
# The drawn cell
# ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("case", sorted(CALLS))
def test_tcl_equals_committed_case(case):
    tclcase.check(case, *CALLS[case], "test_cap_array")


def test_schematic_has_a_line_a_cell_and_vss_last():
    lines = cap_array.build("c", {"A": 2, "B": 2}).spice.splitlines()
    assert ".subckt c A B VSS" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 16
    assert all(d[3:] == ["cap_cmim", f"w={SIDE:g}u", f"l={SIDE:g}u", "m=1"] for d in devices)
    plates = [tuple(d[1:3]) for d in devices]
    assert (plates.count(("A", "VSS")), plates.count(("B", "VSS")),
            plates.count(("VSS", "VSS"))) == (2, 2, 12)


def test_pins_are_spines_at_the_sides_and_the_sheet():
    cell = cap_array.build("c", {"A": 2, "B": 2})
    assert list(cell.pins) == ["A", "B", "VSS"]
    a, b = cell.pins["A"][0], cell.pins["B"][0]
    assert (a.layer, a.x0) == ("metal6", 0) and (b.layer, b.x1) == ("metal6", cell.width)
    left, right, sheet = cell.pins["VSS"]
    assert (left.layer, right.layer, sheet.layer) == ("metal6", "metal6", "metal5")
    assert (sheet.x0, sheet.x1) == (left.x0, right.x1) and sheet.y1 == cell.height
    for r in [a, b, left, right]:
        assert 0 <= r.y0 < r.y1 <= cell.height


def painted(tcl_text, layer):
    """(x0, y0, x1, y1) of each `box` followed by `paint layer`."""
    lines = tcl_text.splitlines()
    return [tuple(map(float, box.split()[1:])) for box, paint in zip(lines, lines[1:])
            if box.startswith("box ") and paint == f"paint {layer}"]


@pytest.mark.parametrize("units, side", [({"A": 2, "B": 2}, SIDE), ({"A": 2}, SIDE),
                                         ({"C1": 82, "C2": 47}, SIDE),
                                         ({"A": 2, "B": 2, "C": 2}, 10.3)])
@pytest.mark.parametrize("layer, space", [("metal7", 2.0), ("metal6", 1.64)])
def test_tracks_and_spines_keep_their_width_and_space(units, side, layer, space):
    # a port paints its spine once more
    shapes = sorted(set(painted(cap_array.build("c", units, side=side).tcl, layer)))
    assert shapes
    for x0, y0, x1, y1 in shapes:
        assert min(x1 - x0, y1 - y0) >= space - 1e-9
    for i, a in enumerate(shapes):
        for b in shapes[i + 1:]:
            dx = max(0.0, b[0] - a[2], a[0] - b[2])
            dy = max(0.0, b[1] - a[3], a[1] - b[3])
            assert (dx * dx + dy * dy) ** 0.5 >= space - 1e-9, (a, b)


@pytest.mark.parametrize("name", ["cap_a2b2", "cap_c1c2"])
def test_magic_draws_one_mim_a_cell(tmp_path, name):
    """One Magic run of a grid cell (about 1 s for cap_a2b2, 4 s for cap_c1c2)."""
    module, params = GRID[name]
    assert module == "cap_array"
    cell = cap_array.build(name, **params)
    cells = cap_array.placement(params["units"], rows=params.get("rows"))
    layout = db.Layout()
    layout.read(str(tcl.run(cell, tmp_path)))
    top = layout.cell(name)
    mims = db.Region(top.begin_shapes_rec(layout.layer(36, 0))).merged()
    side = round(SIDE / layout.dbu)
    assert mims.count() == len(cells) * len(cells[0])
    assert all((p.bbox().width(), p.bbox().height()) == (side, side) for p in mims.each())
    labels = {s.text_string for s in top.shapes(layout.layer(126, 25)).each() if s.is_text()}
    assert labels == set(params["units"]) | {cap_array.DUMMY}


# rewrite the committed case after a deliberate change
if __name__ == "__main__":
    tclcase.write(CALLS, "test_cap_array")
