# ==========================================================================================
# tests/test_ota_layout.py: the drawn OTA sections against their schematics
# ==========================================================================================
# The device count here is the layout's own bookkeeping (the children's subcircuits times
# their instances), a quick guard while editing. LVS by `signoff run` is the judge.
import re
from collections import Counter

import pytest

from taflay import design
from taflay.layout.blocks import ota
from taflay.layout.tcl import LayoutError
from taflay.netlist import render


def kit_devices(spice: str, skip_dummies: bool = True) -> Counter:
    """(model, w, l) -> count, m expanded; an HBT with all three terminals on one net is a
    dummy, which LVS drops."""
    out = Counter()
    for line in spice.splitlines():
        if not line.startswith("X"):
            continue
        w = line.split()
        model = next(t for t in w[1:] if t.startswith(("sg13_", "npn13G2")))
        nodes = w[1:w.index(model)]
        if skip_dummies and model == "npn13G2" and len(set(nodes[:3])) == 1:
            continue
        params = dict(t.split("=") for t in w[w.index(model) + 1:])
        size = tuple(float(params[k].rstrip("u")) for k in "wl") if model.startswith(
            "sg13") else ()
        out[(model,) + size] += int(params.get("m", 1))
    return out


def layout_devices(cell) -> Counter:
    placed = Counter(re.findall(r"^getcell (\S+) child", cell.tcl, re.M))
    kids = {c.name: c for c in cell.children}
    total = Counter()
    for name, n in placed.items():
        for dev, k in kit_devices(kids[name].spice).items():
            total[dev] += n * k
    return total


@pytest.mark.parametrize("base", ["ota", "ota2"])
def test_layout_holds_the_schematic_devices(base):
    assert layout_devices(ota.build(base)) == kit_devices(render.render(base))


@pytest.mark.parametrize("base", ["ota", "ota2"])
def test_ports_in_schematic_order(base):
    cell = ota.build(base)
    order = re.findall(r"^label (\S+) c \S+\nport make (\d+)", cell.tcl, re.M)
    subckt = next(s for s in render.render(base).splitlines() if s.startswith(".subckt"))
    assert [n for n, _ in order] == subckt.split()[2:]
    assert [int(i) for _, i in order] == list(range(1, len(order) + 1))


def test_tail_ratio_follows_design(monkeypatch):
    monkeypatch.setitem(design.TAIL_RATIO, "gm1", 6)
    cell = ota.build("ota")
    assert cell.name == "ota_t6" and all(c.name.startswith("ota_t6_") for c in cell.children)
    assert layout_devices(cell) == kit_devices(render.render("ota"))
    tail = next(c for c in cell.children if c.name == "ota_t6_tail")
    assert sum(line.startswith("X") and " D1 " in line for line in tail.spice.splitlines()) == 6


def test_unknown_section_is_an_error():
    with pytest.raises(LayoutError, match="unknown OTA section 'ota3'"):
        ota.build("ota3")


@pytest.mark.parametrize("base", ["ota", "ota2"])
def test_each_line_lands_once_a_track(base):
    """A via3 a track of the net: E1 joins the tail and the pair, VBPC the tail, the load
    and the bypass, VBP the load and the bypass, C1 the pair and its cascode."""
    cell = ota.build(base)
    vias = len(re.findall(r"^paint via3$", cell.tcl, re.M))
    npairs, loads = (1, 2) if base == "ota" else (2, 3)
    # INP and INN a strap each a pair; OP, ON.. the cascode and the load; IB; VCAS; E the
    # tail and its pair; VBPC the tail, the load and the bypass; VBP the load and the bypass;
    # each collector the pair and a cascode
    expect = 2 * npairs + 2 * loads + 1 + 1 + 2 * npairs + 3 + 2 + 2 * 2 * npairs
    if base == "ota2":
        expect += 3  # VDD: the unloaded cascode's drain, and stacks on the load's and the
        # bypass's rails
    assert vias == expect
