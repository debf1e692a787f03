# ==========================================================================================
# tests/test_netlist.py: the rendered OTA schematics, output senses and tail ratios
# ==========================================================================================
import re

import pytest

from taflay import design
from taflay.netlist import render


def devices(text):
    """name -> node list of every X line."""
    out = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            out[words[0]] = words[1:]
    return out


def test_ota_pair_is_four_named_hbts():
    d = devices(render.render("ota"))
    hbts = {k: v for k, v in d.items() if "npn13G2" in v}
    assert sorted(hbts) == ["XQ1A", "XQ1B", "XQ2A", "XQ2B"]
    assert hbts["XQ1A"][1] == hbts["XQ1B"][1] == "INP"
    assert hbts["XQ2A"][1] == hbts["XQ2B"][1] == "INN"


def test_op_is_side_2_collector():
    # OP's cascode source is side 2's collector (the INN side)
    d = devices(render.render("ota"))
    c2 = d["XQ2A"][0]
    assert d["XMC2"][:3] == ["OP", "VCAS", c2]
    assert d["XMC1"][:3] == ["ON", "VCAS", d["XQ1A"][0]]


def test_ota2_on2_is_pair_b_side_1():
    # ON2 sinks like ON1 (side 1, INP); pair B's side 2 goes to VDD
    d = devices(render.render("ota2"))
    assert d["XQ3A"][1] == "INP" and d["XQ4A"][1] == "INN"
    by_drain = {v[0]: v for k, v in d.items() if k.startswith("XMC")}
    assert by_drain["ON2"][2] == d["XQ3A"][0]
    assert by_drain["ON1"][2] == d["XQ1A"][0]
    assert by_drain["VDD"][2] == d["XQ4A"][0]


def test_tail_ratio_names_the_cell():
    text = render.render("ota", ratio=8)
    assert ".subckt ota_t8 " in text
    assert re.search(r"^XMT1 E1 IB VSS VSS .* m=8$", text, re.M)
    assert ".subckt ota " in render.render("ota")


def test_tail_ratio_follows_design(monkeypatch):
    monkeypatch.setitem(design.TAIL_RATIO, "gm1", 6)
    assert ".subckt ota_t6 " in render.render("ota")


@pytest.mark.parametrize("ratio", [0, -4, 2.5])
def test_bad_ratio_is_an_error(ratio):
    with pytest.raises(design.DesignError, match="ratio"):
        render.render("ota", ratio=ratio)


def test_unknown_cell_is_an_error():
    with pytest.raises(ValueError, match="unknown cell"):
        render.render("ota3")


def test_no_ideal_element_in_the_cells():
    for cell in render.CELLS:
        for name in devices(render.render(cell)):
            assert name[:1] == "X", name
        body = [l for l in render.render(cell).splitlines() if l and l[0] in "RCLVIEFGHB"]
        assert body == []


def test_hbt_sizes_are_the_drawn_device():
    # signoff's LVS compares an npn13G2 by its emitter count only, not le and we (seen with
    # hbt_pair_d2: le=5u we=1u matched); this stands in: every HBT of the schematics carries
    # the drawn emitter of the kit cell that hbt_pair places
    from taflay.layout.primitives import hbt_pair
    for cell in render.CELLS:
        for name, nodes in devices(render.render(cell)).items():
            if "npn13G2" in nodes:
                assert " ".join(nodes[nodes.index("npn13G2") + 1:]) == "Nx=1 " + hbt_pair.SPICE_PARAMS


@pytest.mark.parametrize("ratio, units", [(4, 2), (8, 4), (2, 1)])
def test_loads_follow_the_tail_ratio(ratio, units):
    text = render.render("ota", ratio)
    loads = [l for l in text.splitlines() if l.startswith("XML") and not l.startswith("XMLC")]
    assert len(loads) == 2 * units


def test_an_odd_tail_ratio_raises():
    with pytest.raises(design.DesignError, match="odd"):
        render.render("ota", 5)
