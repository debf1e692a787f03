# ==========================================================================================
# tests/test_topology.py: the node table against eqs. (2) to (7)
# ==========================================================================================
import dataclasses
import math

import numpy as np
import pytest

from taflay import topology as t

# G1 != gm3, gm1 != gm2, C1 smaller than C2
UNEQUAL = {
    "gm1": 50e-6,
    "gm2": 70e-6,
    "gm3": 90e-6,
    "gm4": 30e-6,
    "G1":  60e-6,
    "G2":  45e-6,
    "C1":  4.7e-12,
    "C2":  8.2e-12,
}


# ------------------------------------------------------------------------------------------
# The table equals the equations
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("values", [t.DESIGN, UNEQUAL], ids=["design", "unequal"])
def test_table_passes(values):
    ratios = t.compare(values=values)
    assert set(ratios) == {"LP", "iBP", "HP", "BS", "AP"}
    for response, ratio in ratios.items():
        assert t.passes(ratio), (response, ratio)
    assert t.notch(values=values) <= t.TOLERANCE
    assert t.table_passes(values=values)


# ------------------------------------------------------------------------------------------
# Wrong signs fail
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["VDTA1 z+", "VDTA1 x-", "VDTA2 z+", "VDTA2 z1-", "VDTA2 x+",
                                  "VDTA2 z2-"])
def test_single_flip_fails(name):
    assert name in t.output_names()
    assert not t.table_passes(t.flipped(name))


def test_sense_out_of_pin_fails():
    table = t.sensed("out")
    assert not t.table_passes(table)
    assert all(np.allclose(ratio, -1, rtol=0, atol=t.TOLERANCE)
               for ratio in t.compare(table).values())


@pytest.mark.parametrize("table", [t.flipped("VDTA2 z2-"), t.sensed("out"),
                                   t.flipped("VDTA2 x+")], ids=["z2-", "out", "x+"])
def test_magnitude_check_misses_flip(table):
    ratio = t.compare(table)["LP"]
    assert t.magnitude_passes(ratio)
    assert not t.passes(ratio)


# ------------------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("name, value, message", [
    ("gm1", 0.0,        "must be positive"),
    ("gm4", -73.2e-6,   "must be positive"),
    ("C2",  math.nan,   "must be finite"),
    ("C1",  0.0,        "must be positive"),
    ("G1",  math.inf,   "must be finite"),
])
def test_bad_value(name, value, message):
    with pytest.raises(t.TopologyError, match=f"{name} {message}"):
        t.compare(values={**t.DESIGN, name: value})


def test_unknown_node():
    output = dataclasses.replace(t.TABLE.outputs[0], node="N5")
    table = dataclasses.replace(t.TABLE, outputs=(output,) + t.TABLE.outputs[1:])
    with pytest.raises(t.TopologyError, match="unknown node 'N5'"):
        t.solve(1e6, {"IN2": 1.0}, table)


def test_node_without_path_to_ground():
    table = dataclasses.replace(t.TABLE, passives=t.TABLE.passives[:2] + t.TABLE.passives[3:])
    with pytest.raises(t.TopologyError, match="node N3 has no passive element"):
        t.solve(1e6, {"IN2": 1.0}, table)


def test_bad_drive():
    with pytest.raises(t.TopologyError, match="unknown input 'IN4'"):
        t.solve(1e6, {"IN4": 1.0})
    with pytest.raises(t.TopologyError, match="IN1 must be finite"):
        t.solve(1e6, {"IN1": math.nan})
    with pytest.raises(t.TopologyError, match="frequency must be positive"):
        t.solve(0.0, {"IN1": 1.0})


def test_a_load_on_n4_is_a_larger_g2():
    # a bench's conductance on N4 adds to G2 in eq. (3)
    values = dict(t.DESIGN, G2=t.DESIGN["G2"] + 1e-6)
    for f in (1e5, 1.6e6, 1e7):
        loaded = t.solve(f, {"IN3": 1.0}, loads={"N4": 1e-6})
        assert loaded == pytest.approx(t.bandpass(2j * math.pi * f, values), rel=1e-9)


@pytest.mark.parametrize("loads, word", [({"N9": 1e-6}, "unknown node"),
                                         ({"N2": -1e-6}, "positive"),
                                         ({"N2": "1u"}, "real number")])
def test_a_bad_load_raises(loads, word):
    with pytest.raises(t.TopologyError, match=word):
        t.solve(1e6, {"IN2": 1.0}, loads=loads)


# ------------------------------------------------------------------------------------------
# Strays, and f0 and Q as the bp bench measures them
# ------------------------------------------------------------------------------------------

def test_band_pass_figures_are_eq_8_without_strays():
    f0, q = t.bandpass_f0_q()
    assert f0 == pytest.approx(t.f0(), rel=1e-9)
    assert q == pytest.approx(t.DESIGN["G2"] / t.DESIGN["gm4"]
                              * math.sqrt(t.DESIGN["C1"] / t.DESIGN["C2"]), rel=1e-9)


def test_a_stray_to_ground_adds_to_its_capacitor():
    f0, q = t.bandpass_f0_q(strays={("N1", "VSS"): 0.2e-12})
    c1 = t.DESIGN["C1"] + 0.2e-12
    assert f0 == pytest.approx(t.f0(c1=c1), rel=1e-9)
    assert q == pytest.approx(t.DESIGN["G2"] / t.DESIGN["gm4"]
                              * math.sqrt(c1 / t.DESIGN["C2"]), rel=1e-9)


@pytest.mark.parametrize("key", [("N1", "N2"), ("N2", "N1")])
def test_c1_to_c2_coupling_against_the_hand_formula(key):
    # s^2 (C1 C2 + Cc (C1 + C2)) + s (gm4 gm2 / G2) (C2 + Cc) + gm1 gm2 = 0, with gm1 = gm2
    v, cc = t.DESIGN, 0.15e-12
    d = v["C1"] * v["C2"] + cc * (v["C1"] + v["C2"])
    a = v["gm4"] * v["gm2"] / v["G2"]
    f0, q = t.bandpass_f0_q(strays={key: cc})
    assert f0 == pytest.approx(math.sqrt(v["gm1"] * v["gm2"] / d) / (2 * math.pi), rel=1e-6)
    assert q == pytest.approx(math.sqrt(v["gm1"] * v["gm2"] * d) / (a * (v["C2"] + cc)),
                              rel=1e-6)


def test_a_stray_on_n4_lowers_q():
    _, q = t.bandpass_f0_q(strays={("N4", "VCM"): 100e-15})
    assert q < t.bandpass_f0_q()[1]


@pytest.mark.parametrize("strays, word", [
    ({("N9", "VSS"): 1e-15}, "joins no node"),
    ({("VCM", "VSS"): 1e-15}, "joins no node"),
    ({("N1", "N1"): 1e-15}, "joins no node"),
    ({("N1", "VDD"): 1e-15}, "joins no node"),
    ({("N1", "VSS"): -1e-15}, "0 F or more"),
    ({("N1", "VSS"): "1f"}, "0 F or more"),
    ({"N1": 1e-15}, "named by two nets"),
])
def test_a_bad_stray_raises(strays, word):
    with pytest.raises(t.TopologyError, match=word):
        t.solve(1e6, {"IN2": 1.0}, strays=strays)
