# ==========================================================================================
# tests/test_vdta.py: the VDTAs' schematics, layouts and channel router
# ==========================================================================================
import re
from collections import Counter

import pytest

from taflay import design, sizing
from taflay.layout.blocks import ota, vdta
from taflay.layout.tcl import LayoutError, Rect
from taflay.netlist import render
from tests.test_ota_layout import kit_devices


def flat_devices(text: str, top: str) -> Counter:
    """Kit devices of `top` with every subcircuit of the file expanded."""
    bodies, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith(".subckt"):
            name = words[1]
            bodies[name] = []
        elif line.startswith(".ends"):
            name = None
        elif name and line.startswith("X"):
            bodies[name].append(line)

    def expand(cell: str) -> Counter:
        total = Counter()
        for line in bodies[cell]:
            words = [w for w in line.split() if "=" not in w]
            if words[-1] in bodies:
                total += expand(words[-1])
            else:
                total += kit_devices(line)
        return total

    return expand(top)


def block_devices(cell) -> Counter:
    """Kit devices that a drawn block places, blocks below it expanded."""
    placed = Counter(re.findall(r"^getcell (\S+) child", cell.tcl, re.M))
    kids = {c.name: c for c in cell.children}
    total = Counter()
    for name, n in placed.items():
        kid = kids[name]
        for key, count in (kit_devices(kid.spice) if kid.spice else block_devices(kid)).items():
            total[key] += n * count
    return total


# ------------------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("name, sections", [("vdta1", ["ota", "ota"]),
                                            ("vdta2", ["ota2", "ota"])])
def test_vdta_sections_and_pins(name, sections):
    text = render.render_vdta(name)
    subckt = next(l for l in text.splitlines() if l.startswith(f".subckt {name} "))
    pins = {"vdta1": "P N ZP ZN XP XN IBA IBB VCM VDD VSS",
            "vdta2": "P N ZP ZN1 ZN2 XP XN IBA IBB VCM VDD VSS"}[name]
    assert subckt.split()[2:] == pins.split()
    body = text[text.index(subckt):]
    x1 = next(l for l in body.splitlines() if l.startswith("X1 "))
    x2 = next(l for l in body.splitlines() if l.startswith("X2 "))
    assert [x1.split()[-1], x2.split()[-1]] == sections
    # section 2 takes section 1's Z+ output against VCM
    assert x2.split()[1:3] == ["ZP", "VCM"]
    assert x1.split()[3] == "ZP"


def test_no_multiplier_on_own_subcircuits():
    text = render.render_biquad()
    own = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    for line in text.splitlines():
        words = line.split()
        if line.startswith("X") and words[-1] in own:
            assert not any(w.startswith("m=") for w in words), line


def test_replica_is_shared_by_both_sections():
    for name in render.VDTAS:
        text = render.render_vdta(name, children=False)
        lines = [l for l in text.splitlines() if l.startswith("X")]
        assert sum(" VCAS " in f" {l} " for l in lines if l.split()[-1] in ("ota", "ota2")) == 2
        # the replica's shift diode is the one device that drives VCAS
        assert re.search(r"^XMRD VCAS VCAS ER VSS sg13_hv_nmos", text, re.M)
        assert re.search(r"^XMRQ VCAS PR VDD VDD sg13_hv_pmos", text, re.M)


def test_gm4_section_follows_its_own_ratio(monkeypatch):
    monkeypatch.setitem(design.TAIL_RATIO, "gm4", 8)
    text = render.render_vdta("vdta2")
    assert ".subckt ota_t8 " in text
    x2 = next(l for l in text.splitlines() if l.startswith("X2 "))
    assert x2.split()[-1] == "ota_t8"
    assert "ota_t8" in render.schematics() and "ota_t8" not in render.render_vdta("vdta1")


def test_unknown_vdta_is_an_error():
    with pytest.raises(ValueError, match="unknown VDTA"):
        render.render_vdta("vdta3")


def test_biquad_pins_and_passives():
    text = render.render_biquad()
    subckt = next(l for l in text.splitlines() if l.startswith(".subckt biquad "))
    assert subckt.split()[2:] == "IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS".split()
    assert re.search(r"^XR1 IN1 VCM VSS rppd_r1$", text, re.M)
    assert re.search(r"^XR2 IN3 VCM VSS rppd_r2$", text, re.M)
    assert re.search(r"^\.subckt rppd_r1 A B VSS$", text, re.M)
    assert re.search(rf"^XC1 N1 VSS cap_cmim .* m={sizing.CAPACITORS.units1}$", text, re.M)
    assert re.search(rf"^XC2 IN2 VSS cap_cmim .* m={sizing.CAPACITORS.units2}$", text, re.M)


def test_resistors_are_the_grids_rppd_cells():
    assert render.resistor("R2").splitlines()[1] == ".subckt rppd_r2 A B VSS"
    with pytest.raises(ValueError, match="unknown resistor 'R3'"):
        render.resistor("R3")


def test_no_ideal_element_in_the_biquad():
    body = [l for l in render.render_biquad().splitlines() if l and l[0] in "RCLVIEFGHBDQM"]
    assert body == []


# ------------------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["vdta1", "vdta2"])
def test_layout_holds_the_schematic_devices(name):
    assert block_devices(vdta.build(name)) == flat_devices(render.render_vdta(name), name)


@pytest.mark.parametrize("name", ["vdta1", "vdta2"])
def test_ports_in_schematic_order(name):
    cell = vdta.build(name)
    order = re.findall(r"^label (\S+) c \S+\nport make (\d+)", cell.tcl, re.M)
    assert [n for n, _ in order] == vdta.vdta_ports(name)


def test_layout_builds_the_patched_section(monkeypatch):
    monkeypatch.setitem(design.TAIL_RATIO, "gm4", 8)
    cell = vdta.build("vdta2")
    assert [c.name for c in cell.children] == ["ota2", "vdta2_rep", "ota_t8"]
    assert block_devices(cell) == flat_devices(render.render_vdta("vdta2"), "vdta2")


def test_unknown_vdta_layout_is_an_error():
    with pytest.raises(LayoutError, match="unknown VDTA 'vdta3'"):
        vdta.build("vdta3")


# ------------------------------------------------------------------------------------------
# Channel router
# ------------------------------------------------------------------------------------------

def line(x: float, y0: float = 0.0, y1: float = 10.0) -> Rect:
    return Rect("metal4", x - 0.15, y0, x + 0.15, y1)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_shared_x_puts_the_net_from_below_lower(reverse):
    # Z's line from below and A's from above share x = 5, so Z's bus lies under A's, against
    # the names' order; the lines' order in the lists does not matter
    below = [("Z", line(5.0)), ("A", line(9.0))]
    above = [("A", line(5.0)), ("Z", line(12.0))]
    if reverse:
        below.reverse()
        above.reverse()
    assert vdta._order(below, above, set()) == ["Z", "A"]


def test_lines_that_cross_both_ways_are_an_error():
    below = [("A", line(5.0)), ("B", line(9.0))]
    above = [("B", line(5.0)), ("A", line(9.0))]
    with pytest.raises(LayoutError, match="cross each other"):
        vdta._order(below, above, set())


def test_nets_seen_below_take_the_low_buses():
    order = vdta._order([("Z", line(1.0)), ("Z", line(3.0)), ("M", line(5.0))],
                        [("A", line(8.0)), ("A", line(9.0)), ("M", line(11.0))], set())
    assert order == ["Z", "M", "A"]


def test_a_lone_line_gets_a_bus_only_as_a_port():
    assert vdta._order([("P", line(1.0))], [], set()) == []
    assert vdta._order([("P", line(1.0))], [], {"P"}) == ["P"]


def test_channel_joins_each_net_and_runs_ports_to_the_left_edge():
    rects, buses = vdta._channel(10.0, [("A", line(5.0)), ("A", line(7.0))],
                                 [("B", line(6.0, 12.0, 20.0))], {"B"})
    vias = [r for r in rects if r.layer == "via4"]
    assert len(vias) == 3
    assert buses["B"][0].x0 == 0.0
    a_bus = next(r for r in rects if r.layer == "metal5" and r.x0 > 0)
    assert a_bus.x0 < 5.0 and a_bus.x1 > 7.0


# ------------------------------------------------------------------------------------------
# VCM between a VDD-tied output's bus and the filter nodes
# ------------------------------------------------------------------------------------------

def test_outputs_tied_to_vdd_are_read_from_the_biquad():
    assert vdta.tied("vdta1") == ("ZN", "XP")
    assert vdta.tied("vdta2") == ("XN",)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_tied_bus_takes_the_top_with_vcm_under_it(reverse):
    # unshielded, VCM and X (both seen below only) go by name, VCM under X, X beside T
    below = [("VCM", line(1.0)), ("VCM", line(2.0)), ("X", line(3.0)), ("X", line(9.0))]
    above = [("T", line(5.0))]
    if reverse:
        below.reverse()
    assert vdta._order(below, above, {"T"}) == ["VCM", "X", "T"]
    assert vdta._order(below, above, {"T"}, ("T",)) == ["X", "VCM", "T"]


def test_the_shield_spans_the_tied_bus():
    rects, buses = vdta._channel(10.0, [("F", line(2.0)), ("F", line(9.0)),
                                        ("VCM", line(4.0))],
                                 [("T", line(12.0, 16.0, 20.0))], {"T"}, ("T",))
    tied = buses["T"][0]
    shield = next(r for r in rects if r.layer == "metal5"
                  and abs(r.cy - (tied.cy - vdta.BUS_PITCH)) < 1e-6)
    assert shield.x0 == 0.0 and shield.x1 >= tied.x1


def test_a_tied_bus_with_no_vcm_line_is_an_error():
    with pytest.raises(LayoutError, match="no VCM line to shield T"):
        vdta._order([("F", line(1.0)), ("F", line(3.0))], [("T", line(5.0))], {"T"}, ("T",))


def test_a_tied_bus_that_must_stay_low_is_an_error():
    # T's line from below shares x with F's from above, so T must lie under F
    below = [("T", line(5.0)), ("VCM", line(1.0))]
    above = [("F", line(5.0)), ("F", line(8.0))]
    with pytest.raises(LayoutError, match="cross once T take the top"):
        vdta._order(below, above, {"T"}, ("T",))


@pytest.mark.parametrize("name", ["vdta1", "vdta2"])
def test_no_filter_bus_lies_beside_a_vdd_tied_bus(name):
    """In both channels of the drawn VDTA a tied output's bus has only VCM's or another
    tied bus beside it."""
    first, second = render.VDTAS[name]
    x1 = ota.build(render.SECTIONS[first], first)
    x2 = ota.build(render.SECTIONS[second], second)
    rep = vdta.band(f"{name}_rep", max(x1.width, x2.width))
    nets1, nets2 = vdta.SECTION_NETS[name]
    band = {n: n for n in vdta.BAND_PORTS + [vdta.PASS]}
    ports = vdta.vdta_ports(name)
    ports_a = {n for n in ports if n not in vdta.CHANNEL_B_PORTS and n not in ("VDD", "VSS")}
    tied = vdta.tied(name)
    seen = []
    for below, above, channel in (
            (vdta._ends(x1, 0, 0, nets1), vdta._ends(rep, 0, 0, band), ports_a),
            (vdta._ends(rep, 0, 0, band), vdta._ends(x2, 0, 0, nets2),
             set(vdta.CHANNEL_B_PORTS))):
        mine = tuple(n for n in tied if n in channel)
        order = vdta._order(below, above, channel, mine)
        for i, net in enumerate(order):
            if net in tied:
                seen.append(net)
                beside = order[max(i - 1, 0):i] + order[i + 1:i + 2]
                assert set(beside) <= set(tied) | {"VCM"}, (net, order)
    assert sorted(seen) == sorted(tied)
