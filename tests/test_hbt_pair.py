# ==========================================================================================
# tests/test_hbt_pair.py: the HBT pair's parameters, Tcl, schematic and placement
# ==========================================================================================
import re

import pytest

from taflay.layout import tcl
from taflay.layout.primitives import hbt_pair
from taflay.layout.tcl import LayoutError
from tests import tclcase

CALL = "hbt_pair.build('pair_abba_d1', devices='ABBA', dummies=1)"
EXPECTED = "hbt_pair_abba_d1.tcl"


def small_case():
    return hbt_pair.build("pair_abba_d1", devices="ABBA", dummies=1)


@pytest.mark.parametrize("kwargs, message", [
    (dict(devices=""), "empty device pattern"),
    (dict(devices="ABA"), "odd length"),
    (dict(devices="ABBAA"), "odd length"),
    (dict(devices="ABAB"), "not common-centroid"),
    (dict(devices="AABB"), "not common-centroid"),
    (dict(devices="AAAA"), "as many A as B"),
    (dict(devices="ABBAABBAABBAABBAABBA"), "more than 8 devices a side"),
    (dict(devices="ACCA"), "other than A and B"),
    (dict(dummies=-1), "dummies must be"),
    (dict(dummies=1.5), "dummies must be"),
    (dict(pitch=0), "pitch must be positive"),
    (dict(pitch=-6.7), "pitch must be positive"),
    (dict(pitch=6.0), "under the npn13G2 cell's width"),
    (dict(pitch=6.9), "pSD.b"),
    (dict(pitch=7.001), "off the 5 nm grid"),
])
def test_bad_parameter_raises(kwargs, message):
    with pytest.raises(LayoutError, match=message):
        hbt_pair.build("bad", **kwargs)


def test_tcl_equals_committed_case():
    tclcase.check(EXPECTED, CALL, small_case, "test_hbt_pair")


def test_schematic_names_every_device_in_row_order():
    spice = small_case().spice.splitlines()
    assert ".subckt pair_abba_d1 C1 C2 B1 B2 E VSS" in spice
    devices = [line for line in spice if line.startswith("X")]
    assert devices == [
        "XQD1 VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u",
        "XQ1A C1 B1 E VSS npn13G2 le=0.9u we=0.07u",
        "XQ2A C2 B2 E VSS npn13G2 le=0.9u we=0.07u",
        "XQ2B C2 B2 E VSS npn13G2 le=0.9u we=0.07u",
        "XQ1B C1 B1 E VSS npn13G2 le=0.9u we=0.07u",
        "XQD2 VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u",
    ]


@pytest.mark.parametrize("per_side, devices", [(2, "ABBA"), (4, "ABBAABBA"),
                                               (8, "ABBAABBAABBAABBA")])
def test_pattern_is_common_centroid(per_side, devices):
    assert hbt_pair.pattern(per_side) == devices
    spice = hbt_pair.build("p", devices=devices, dummies=0).spice.splitlines()
    assert sum(line.startswith("XQ") for line in spice) == 2 * per_side


@pytest.mark.parametrize("per_side", [0, 1, 3, 2.0, True, "2"])
def test_pattern_of_a_bad_count_raises(per_side):
    with pytest.raises(LayoutError, match="devices a side must be"):
        hbt_pair.pattern(per_side)


def test_four_a_side_are_named_in_row_order():
    spice = hbt_pair.build("p", devices="ABBAABBA", dummies=0).spice.splitlines()
    names = [line.split()[0] for line in spice if line.startswith("X")]
    assert names == ["XQ1A", "XQ2A", "XQ2B", "XQ1B", "XQ1C", "XQ2C", "XQ2D", "XQ1D"]


def test_every_pin_reaches_both_sides_of_the_box():
    cell = small_case()
    assert set(cell.pins) == {"C1", "C2", "B1", "B2", "E", "VSS"}
    for net, rects in cell.pins.items():
        r = rects[0]
        assert r.layer.startswith("metal"), net
        assert (r.x0, r.x1) == (0.0, cell.width), net
        assert 0 <= r.y0 < r.y1 <= cell.height, net


def test_magic_places_each_device_by_its_origin(tmp_path):
    """One Magic run (about a second): the saved cell holds each npn13G2 under its name,
    its origin at the pitch, and the six ports."""
    cell = small_case()
    tcl.run(cell, tmp_path)
    mag = (tmp_path / "build" / "magic" / cell.name / f"{cell.name}.mag").read_text()
    uses = re.findall(r"use npn13G2\s+(\w+)\n(?:timestamp \d+\n)?transform 1 0 (-?\d+) 0 1 "
                      r"(-?\d+)", mag)
    origins = {name: (int(x), int(y)) for name, x, y in uses}
    # .mag units are 0.01 um, or 0.005 um under "magscale 1 2"
    scale = re.search(r"^magscale (\d+) (\d+)$", mag, re.M)
    per_um = 100 * (int(scale[2]) / int(scale[1]) if scale else 1)
    row = ["QD1", "Q1A", "Q2A", "Q2B", "Q1B", "QD2"]
    assert sorted(origins) == sorted(row)
    for i, name in enumerate(row):
        # the first cell's GDS box starts at the cell's left side; the E, B1, B2 straps,
        # VSS and their gaps lie under the row
        assert origins[name] == (round((3.35 + 6.7 * i) * per_um),
                                 round(6.73 * per_um)), name
    assert len(re.findall(r"^port \d+ ", mag, re.M)) == 6
    assert (tmp_path / "build" / "gds" / f"{cell.name}.gds").exists()


# rewrite the committed case after a deliberate change
if __name__ == "__main__":
    tclcase.write({EXPECTED: (CALL, small_case)}, "test_hbt_pair")
