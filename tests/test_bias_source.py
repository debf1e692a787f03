# ==========================================================================================
# tests/test_bias_source.py: the bench's bias currents against taflay/design.py
# ==========================================================================================
import re
from pathlib import Path

import pytest

from taflay import design, sizing
from tests import ngspice

SOURCE = Path(__file__).resolve().parents[1] / "benches" / "bias_source.sp"


def numbers() -> dict[str, float]:
    text = SOURCE.read_text()
    ptat = re.findall(r"^BIB([12]) VDD IB\1 I = k \* (\S+) \* \(temper \+ 273\.15\)$", text, re.M)
    mirror = re.findall(r"^FIB([34]) VDD IB\1 VRS (\S+)$", text, re.M)
    rppd = re.search(r"^XRB\s+RS\s+VSS VSS rppd w=(\S+)u l=(\S+)u m=1 b=0$", text, re.M)
    assert len(ptat) == 2 and len(mirror) == 2 and rppd, "bias_source.sp has changed shape"
    out = {f"ib{n}": float(v) for n, v in ptat + mirror}
    out["w"], out["l"] = float(rppd.group(1)), float(rppd.group(2))
    return out


def test_numbers_are_the_design_point():
    n = numbers()
    assert n["ib1"] == pytest.approx(design.bias("gm1", 0.0) / design.T0, rel=1e-6)
    assert n["ib2"] == pytest.approx(design.bias("gm2", 0.0) / design.T0, rel=1e-6)
    assert n["ib3"] == pytest.approx(1 / design.IDEALITY, rel=1e-6)
    assert n["ib4"] == pytest.approx(design.GM4 / design.G1 / design.IDEALITY, rel=1e-6)
    # the bench resistor is R1's size, so n VT / R gives gm3 = G1
    assert (n["w"], n["l"]) == (sizing.RESISTORS.w, sizing.RESISTORS.l1)


def currents(tmp_path, corner: str, temp: float) -> dict[str, float]:
    deck = f"""* bias_source at {corner}, {temp} C
{ngspice.header(corner, temp)}
.include {SOURCE}
VDD VDD 0 3.3
VSS VSS 0 0
VM1 IB1 0 0
VM2 IB2 0 0
VM3 IB3 0 0
VM4 IB4 0 0
XB IB1 IB2 IB3 IB4 VDD VSS bias_source
VR A 0 1
XR A 0 0 rppd w={sizing.RESISTORS.w}u l={sizing.RESISTORS.l1}u m=1 b=0
.control
op
let ib1 = i(vm1)
let ib2 = i(vm2)
let ib3 = i(vm3)
let ib4 = i(vm4)
let r = -1 / i(vr)
print ib1 ib2 ib3 ib4 r
.endc
.end
"""
    return ngspice.run(tmp_path, deck)


@pytest.mark.parametrize("temp", [0.0, 27.0, 85.0])
def test_ptat_inputs_follow_the_tail_table(tmp_path, temp):
    f = currents(tmp_path, "tt", temp)
    assert f["ib1"] == pytest.approx(design.bias("gm1", temp), rel=1e-4)
    assert f["ib2"] == pytest.approx(design.bias("gm2", temp), rel=1e-4)


def test_resistor_inputs_at_tt_are_the_design_point(tmp_path):
    # R1 as drawn is 13.001 kohm, 1/G1 is 13.004: IB3 and IB4 land within 0.05 %
    f = currents(tmp_path, "tt", 27.0)
    assert f["ib3"] == pytest.approx(design.bias("gm3", 27.0), rel=5e-4)
    assert f["ib4"] == pytest.approx(design.bias("gm4", 27.0), rel=5e-4)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_resistor_inputs_follow_the_sheet(tmp_path, corner):
    # hand value n VT / R, with R simulated apart at the corner
    f = currents(tmp_path, corner, 27.0)
    vt = design.vt(27.0)
    assert f["ib3"] == pytest.approx(vt / f["r"] / design.IDEALITY, rel=1e-4)
    assert f["ib4"] == pytest.approx(vt / f["r"] * design.GM4 / design.G1 / design.IDEALITY,
                                     rel=1e-4)
    tt = currents(tmp_path, "tt", 27.0)
    assert f["ib3"] / tt["ib3"] == pytest.approx(tt["r"] / f["r"], rel=1e-4)
    assert f["ib1"] == pytest.approx(tt["ib1"], rel=1e-9)


# ------------------------------------------------------------------------------------------
# The noise bench's quiet source
# ------------------------------------------------------------------------------------------
def quiet(tmp_path, cell: str) -> dict[str, float]:
    deck = f"""* {cell}: DC and noise of IB3
{ngspice.header("tt", 27.0)}
.include {SOURCE}
VDD VDD 0 3.3 ac 1
VSS VSS 0 0
VM1 IB1 0 0
VM2 IB2 0 0
VM3 IB3 0 0
VM4 IB4 0 0
HS  S   0 VM3 1
XB IB1 IB2 IB3 IB4 VDD VSS {cell}
.control
op
let ib3 = i(vm3)
let ib4 = i(vm4)
print ib3 ib4
noise v(s) vdd dec 20 10k 10meg
let ib3_noise = onoise_total
print ib3_noise
.endc
.end
"""
    return ngspice.run(tmp_path, deck)


def test_quiet_source_keeps_the_dc_and_drops_the_rppd_noise(tmp_path):
    (tmp_path / "plain").mkdir()
    (tmp_path / "quiet").mkdir()
    plain = quiet(tmp_path / "plain", "bias_source")
    calm = quiet(tmp_path / "quiet", "bias_source_quiet")
    assert calm["ib3"] == pytest.approx(plain["ib3"], rel=1e-9)
    assert calm["ib4"] == pytest.approx(plain["ib4"], rel=1e-9)
    # 1 Hz against a band from 10 kHz: the rppd's noise falls by 1e4 at least
    assert plain["ib3_noise"] > 0
    assert calm["ib3_noise"] < 1e-4 * plain["ib3_noise"]
