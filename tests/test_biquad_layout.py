# ==========================================================================================
# tests/test_biquad_layout.py: the biquad's floorplan, channel and ports
# ==========================================================================================
import re

import pytest

from taflay.layout import tcl
from taflay.layout.blocks import biquad
from taflay.layout.tcl import LayoutError
from taflay.netlist import render


@pytest.fixture(scope="module")
def cell():
    return biquad.build()


def line_x(cell, net: str) -> float:
    """x of a net's channel line, read back from the drawn Metal4."""
    return tcl.snap(biquad.CH_EDGE + cell.children[0].width
                       + biquad.CHANNEL.index(net) * biquad.CH_PITCH)


# ------------------------------------------------------------------------------------------
# Wiring read from the schematic
# ------------------------------------------------------------------------------------------

def test_connections_follow_the_schematic():
    wiring = biquad.connections()
    assert wiring["vdta1"]["N"] == "IN2" and wiring["vdta1"]["ZP"] == "N1"
    assert wiring["vdta2"]["P"] == "IN1" and wiring["vdta2"]["ZN2"] == "IOUT"
    assert [p for p, n in wiring["vdta1"].items() if n == "VDD"] == ["ZN", "XP", "VDD"]
    assert wiring["rppd_r1"] == {"A": "IN1", "B": "VCM", "VSS": "VSS"}
    assert wiring["rppd_r2"]["A"] == "IN3"


def test_resistors_without_a_shared_end_fail(monkeypatch):
    text = render.render_biquad()
    monkeypatch.setattr(render, "render_biquad",
                        lambda: text.replace("XR2 IN3 VCM VSS", "XR2 IN3 IN2 VSS"))
    with pytest.raises(LayoutError, match="one net at B"):
        biquad.build()


def test_a_schematic_without_vdta2_fails(monkeypatch):
    text = render.render_biquad()
    monkeypatch.setattr(render, "render_biquad",
                        lambda: re.sub(r"^X2 .*\n", "", text, flags=re.M))
    with pytest.raises(LayoutError, match="no instance of vdta2"):
        biquad.connections()


def test_a_net_without_a_channel_line_fails(monkeypatch):
    monkeypatch.setattr(biquad, "CHANNEL", [n for n in biquad.CHANNEL if n != "IOUT"])
    with pytest.raises(LayoutError, match="ZN2 is on IOUT, which has no channel line"):
        biquad.build()


def test_only_the_biquad_is_drawn():
    with pytest.raises(LayoutError, match="draws biquad, not 'vdta1'"):
        biquad.build("vdta1")


# ------------------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------------------

def test_ports_in_schematic_order(cell):
    order = re.findall(r"^label (\S+) c \S+\nport make (\d+)", cell.tcl, re.M)
    subckt = next(l for l in render.render_biquad().splitlines()
                  if l.startswith(".subckt biquad "))
    assert [n for n, _ in order] == subckt.split()[2:]
    assert [int(i) for _, i in order] == list(range(1, 12))


def test_bias_pins_on_top_and_signal_pins_on_the_left(cell):
    for net in ("IB1", "IB2", "IB3", "IB4"):
        assert cell.pin(net).y1 == cell.height
    for net in ("IN1", "IN2", "IN3", "IOUT", "VCM"):
        assert cell.pin(net).x0 == 0.0
    for net in ("VDD", "VSS"):
        rail = cell.pin(net)
        assert (rail.x0, rail.x1) == (0.0, cell.width)


def test_the_rails_lie_above_and_below_the_vdtas(cell):
    assert cell.pin("VSS").y1 < cell.pin("VDD").y0
    assert cell.pin("VDD").y1 < cell.height


# ------------------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------------------

def test_the_vdd_line_lies_beside_vcm_alone():
    k = biquad.CHANNEL.index("VDD")
    neighbours = biquad.CHANNEL[max(0, k - 1):k] + biquad.CHANNEL[k + 1:k + 2]
    assert k == 0 and neighbours == ["VCM"]


def test_every_line_is_drawn_once(cell):
    lines = [(round(r.cx, 3)) for r in _rects(cell, "metal4")
             if r.x1 - r.x0 == pytest.approx(0.3) and r.y1 - r.y0 > 20]
    assert sorted(lines) == sorted(line_x(cell, n) for n in biquad.CHANNEL)


def test_vdta1_is_mirrored_and_vdta2_is_not(cell):
    placed = re.findall(r"^getcell (\S+)(?: (\S+))? child 0 0", cell.tcl, re.M)
    assert ("vdta1", "h") in placed and ("vdta2", "") in placed


def test_an_unknown_orientation_is_an_error():
    with pytest.raises(LayoutError, match="orientation 'v'"):
        tcl.place("vdta1", "X1", 0.0, 0.0, "v")


def _rects(cell, layer: str):
    for x0, y0, x1, y1, name in re.findall(
            r"^box (\S+) (\S+) (\S+) (\S+)\npaint (\S+)$", cell.tcl, re.M):
        if name == layer:
            yield tcl.Rect(name, float(x0), float(y0), float(x1), float(y1))
