# ==========================================================================================
# tests/test_response_benches.py: the hp, bs, ap and bias_gain benches against hand values
# ==========================================================================================
# The ideal biquad gives eqs. (4) to (6), solved again here by taflay/topology.py on the
# bench's own frequency grid. tests/cases/response_tanks.sp gives dips and peaks whose
# height and place have a closed form, so that each least and greatest is seen picked in
# both orders.
import math
import re

import numpy as np
import pytest

from taflay import benches, design, topology
from tests.test_biquad_benches import CASES, cell, eq8, inside, output, run

TANKS = (CASES / "response_tanks.sp").read_text()
HP_AT = 20e6


# ------------------------------------------------------------------------------------------
# Hand values
# ------------------------------------------------------------------------------------------
def grid(start: float, stop: float, points: int) -> np.ndarray:
    """The frequencies of ngspice's `ac dec points start stop`."""
    count = int(math.floor(points * math.log10(stop / start) + 1e-9)) + 1
    return start * 10 ** (np.arange(count) / points)


NOTCH_GRID = grid(float(f"{design.f0() / 2:.6g}"), float(f"{design.f0() * 2:.6g}"),
                  benches.NOTCH_POINTS)
AP_GRID = grid(10e3, 10e6, benches.AP_POINTS)
GAIN_GRID = grid(10e3, 10e6, benches.POINTS)


def db(x) -> np.ndarray:
    return 20 * np.log10(np.abs(x))


def response(frequencies, currents: dict[str, complex], values=topology.DESIGN) -> np.ndarray:
    return np.array([topology.solve(f, currents, values=values) for f in frequencies])


def scaled(scale_c: float = 1.0) -> dict[str, float]:
    return topology.DESIGN | {"C1": design.C1 * scale_c, "C2": design.C2 * scale_c}


def rewired(text: str, gains: dict[str, float], leak: float = 0.0) -> str:
    """The ideal biquad with each input of `gains` held at VCM by a sense source, its current
    copied into the filter node times the gain; `leak` copies IN1's current into IN3 too."""
    lines = text.splitlines()
    head = next(i for i, line in enumerate(lines) if line.startswith(".subckt"))
    for pin in gains:
        inner = f"X{pin}"
        for i in range(head + 1, len(lines)):
            if lines[i] and lines[i][0] not in "*.":
                lines[i] = re.sub(rf"\b{pin}\b", inner, lines[i])
    extra = []
    for pin, gain in gains.items():
        extra += [f"VSEN{pin} {pin} VCM 0", f"FCOPY{pin} VCM X{pin} VSEN{pin} {gain}"]
    if leak:
        assert "IN1" in gains, "a leak copies IN1's sensed current"
        target = "XIN3" if "IN3" in gains else "IN3"
        extra.append(f"FLEAK VCM {target} VSENIN1 {leak}")
    end = lines.index(".ends biquad")
    return "\n".join(lines[:end] + extra + lines[end:]) + "\n"


def tanks(**values) -> str:
    """response_tanks.sp with some of its parameters set."""
    text = TANKS
    for name, value in values.items():
        pattern = re.compile(rf"(\.param\b[^\n]*\s{name}=)(\S+)")
        assert pattern.search(text), f"response_tanks.sp has no parameter {name}"
        text = pattern.sub(lambda m: m.group(1) + str(value), text, count=1)
    return text


def parallel(f, r: float, centre: float, q: float):
    """A parallel RLC as response_tanks.sp draws it, in ohm."""
    s = 2j * np.pi * np.asarray(f)
    l, c = r / (2 * np.pi * centre * q), q / (2 * np.pi * centre * r)
    return 1 / (1 / r + 1 / (s * l) + s * c)


def series(f, r: float, r0: float, centre: float, q: float):
    """A series trap: resistance r with an LC of impedance r0 q at centre."""
    s = 2j * np.pi * np.asarray(f)
    l, c = r0 * q / (2 * np.pi * centre), 1 / (2 * np.pi * centre * r0 * q)
    return r + s * l + 1 / (s * c)


def node_a(f, r0=1e3, rb=1e-3, fb=1e6, qb=3, rt1=1e9, ft1=1.2e6, qt1=2, rt2=1e9, ft2=2e6,
           qt2=2):
    """Node A's impedance over R0: IOUT over the sum of IN1 and IN2 at g = 1/(2 R0)."""
    branch = r0 + parallel(f, rb, fb, qb)
    z = 1 / (1 / branch + 1 / series(f, rt1, r0, ft1, qt1) + 1 / series(f, rt2, r0, ft2, qt2))
    return z / r0


def depth_r(decibels: float, r0: float = 1e3) -> float:
    """The trap resistance that dips node A by `decibels` (negative) at its centre."""
    d = 10 ** (decibels / 20)
    return r0 * d / (1 - d)


def bump_r(decibels: float, r0: float = 1e3) -> float:
    """The bump tank's resistance that lifts node A by `decibels` at its centre."""
    return r0 * (10 ** (decibels / 20) - 1)


# ------------------------------------------------------------------------------------------
# hp: 0 dB at 20 MHz with ratio +1, and an inverted IN1
# ------------------------------------------------------------------------------------------
def test_hp_is_unity_and_positive(tmp_path):
    f = run(tmp_path, "hp", cell())
    hand = topology.highpass(2j * math.pi * HP_AT, topology.DESIGN)
    assert f["gain_db"] == pytest.approx(0.0, abs=0.05)
    assert f["gain_db"] == pytest.approx(db(hand), abs=0.002)
    assert f["ratio"] == pytest.approx(hand.real, abs=0.001)
    assert inside("hp_gain", f["gain_db"]) and inside("hp_gain_ratio", f["ratio"])


def test_an_inverted_in1_fails_the_hp_ratio_and_gives_no_notch(tmp_path):
    text = rewired(cell(), {"IN1": -1.0})
    (tmp_path / "hp").mkdir()
    f = run(tmp_path / "hp", "hp", text)
    hand = topology.highpass(2j * math.pi * HP_AT, topology.DESIGN)
    assert f["gain_db"] == pytest.approx(db(hand), abs=0.002)
    assert f["ratio"] == pytest.approx(-hand.real, abs=0.001)
    assert inside("hp_gain", f["gain_db"]) and not inside("hp_gain_ratio", f["ratio"])

    (tmp_path / "bs").mkdir()
    f = run(tmp_path / "bs", "bs", text)
    least = db(response(NOTCH_GRID, {"IN1": -1.0, "IN2": 1.0})).min()
    assert least > -20
    assert f["notch_db"] == pytest.approx(least, abs=0.01)
    assert not inside("bs_notch", f["notch_db"])


@pytest.mark.parametrize("gain_db", [1.01, -1.01])
def test_hp_just_past_its_row(tmp_path, gain_db):
    kout = 10 ** (gain_db / 20)
    f = run(tmp_path, "hp", cell(kout=kout))
    hand = kout * topology.highpass(2j * math.pi * HP_AT, topology.DESIGN)
    assert f["gain_db"] == pytest.approx(db(hand), abs=0.002)
    assert not inside("hp_gain", f["gain_db"])


@pytest.mark.parametrize("ratio", [0.8900, 1.1230])
def test_hp_ratio_just_past_its_row(tmp_path, ratio):
    # at 0.8900 the gain, -0.96 dB, still passes hp_gain: the ratio alone fails
    hand = topology.highpass(2j * math.pi * HP_AT, topology.DESIGN)
    kout = ratio / hand.real
    f = run(tmp_path, "hp", cell(kout=kout))
    assert f["ratio"] == pytest.approx(ratio, abs=0.001)
    assert not inside("hp_gain_ratio", f["ratio"])
    assert inside("hp_gain", f["gain_db"]) == (ratio < 1)


# ------------------------------------------------------------------------------------------
# bs: a notch under -40 dB at f0, and the deeper of two dips
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("scale", [1.0, 1.1, 0.9])
def test_bs_notch_is_deep_at_f0(tmp_path, scale):
    f = run(tmp_path, "bs", cell(scale_c=scale))
    assert f["notch_db"] < -40
    assert f["notch_mhz"] == pytest.approx(eq8(scale_c=scale)[0], rel=0.01)
    hand = response(NOTCH_GRID, {"IN1": 1.0, "IN2": 1.0}, scaled(scale))
    assert f["notch_mhz"] * 1e6 == pytest.approx(NOTCH_GRID[np.argmin(np.abs(hand))], rel=1e-4)


def test_bs_just_past_its_row(tmp_path):
    # a share of IN1's current also into IN3 adds the BP response, whose gain at f0 is 1
    leak = 10 ** (-19.9 / 20)
    f = run(tmp_path, "bs", rewired(cell(), {"IN1": 1.0}, leak=leak))
    hand = db(response(NOTCH_GRID, {"IN1": 1.0, "IN2": 1.0, "IN3": leak})).min()
    assert hand == pytest.approx(-19.9, abs=0.05)
    assert f["notch_db"] == pytest.approx(hand, abs=0.01)
    assert not inside("bs_notch", f["notch_db"])


@pytest.mark.parametrize("deeper", ["first", "second"])
def test_bs_picks_the_deeper_of_two_dips_in_both_orders(tmp_path, deeper):
    rt1, rt2 = (depth_r(-34), depth_r(-26)) if deeper == "first" else (depth_r(-26),
                                                                       depth_r(-34))
    f = run(tmp_path, "bs", tanks(rt1=rt1, rt2=rt2, cancel=0))
    hand = db(node_a(NOTCH_GRID, rt1=rt1, rt2=rt2))
    at = NOTCH_GRID[np.argmin(hand)]
    assert at == pytest.approx(1.2e6 if deeper == "first" else 2.0e6, rel=0.01)
    assert f["notch_db"] == pytest.approx(hand.min(), abs=0.01)
    assert f["notch_mhz"] * 1e6 == pytest.approx(at, rel=1e-4)


# ------------------------------------------------------------------------------------------
# ap: flat within 0.1 dB, -180 deg at f0, and the greatest deviation of two
# ------------------------------------------------------------------------------------------
def test_ap_is_flat_with_its_phase_at_f0(tmp_path):
    f = run(tmp_path, "ap", cell())
    assert f["ripple_db"] < 0.1

    # f0 as the deck reads it from the BP response
    f0 = math.sqrt(f["fl"] * f["fu"])
    assert f0 / 1e6 == pytest.approx(eq8()[0], rel=0.01)
    hand = math.degrees(np.unwrap(np.angle([
        topology.allpass(2j * math.pi * x, topology.DESIGN) for x in (10e3, f0)]))[-1])
    assert f["phase_f0_deg"] == pytest.approx(-180, abs=2.0)
    assert f["phase_f0_deg"] == pytest.approx(hand, abs=0.3)


@pytest.mark.parametrize("gain_db", [1.01, -1.01])
def test_ap_just_past_its_row(tmp_path, gain_db):
    f = run(tmp_path, "ap", cell(kout=10 ** (gain_db / 20)))
    assert f["ripple_db"] == pytest.approx(abs(gain_db), abs=0.002)
    assert not inside("ap_flatness", f["ripple_db"])


@pytest.mark.parametrize("greater", ["dip", "bump"])
def test_ap_picks_the_greatest_deviation_in_both_orders(tmp_path, greater):
    # a narrow dip at 4 MHz and a bump at 1 MHz; max(dB) alone would read the bump
    dip, bump = (-0.8, 0.5) if greater == "dip" else (-0.5, 0.8)
    values = dict(rt1=depth_r(dip), ft1=4e6, qt1=100, rb=bump_r(bump), fb=1e6, qb=3)
    f = run(tmp_path, "ap", tanks(**values))
    hand = np.abs(db(node_a(AP_GRID, **values)))
    at = AP_GRID[np.argmax(hand)]
    assert at == pytest.approx(4e6 if greater == "dip" else 1e6, rel=0.05)
    assert f["ripple_db"] == pytest.approx(hand.max(), abs=0.002)
    assert f["ripple_mhz"] * 1e6 == pytest.approx(at, rel=1e-4)

    # the phase of node A at the band pass's centre, 1.6 MHz
    phase = np.degrees(np.unwrap(np.angle(node_a(np.array([10e3, 1.6e6]), **values))))[-1]
    assert f["phase_f0_deg"] == pytest.approx(phase, abs=0.3)


# ------------------------------------------------------------------------------------------
# bias_gain: each input's peak and IB3's place, against the tanks
# ------------------------------------------------------------------------------------------
def bias_hand(**values) -> dict[str, float]:
    v = dict(gi=1e-3, r1=2e3, f1=300e3, q1=1, r2=3e3, f2=600e3, q2=1, r3a=4e3, f3a=1e6,
             q3a=2, r3b=2e3, f3b=4e6, q3b=2, r4=1e3, f4=2.5e6, q4=1) | values
    f = GAIN_GRID
    gains = {
        "ib1": v["gi"] * np.abs(parallel(f, v["r1"], v["f1"], v["q1"])),
        "ib2": v["gi"] * np.abs(parallel(f, v["r2"], v["f2"], v["q2"])),
        "ib3": v["gi"] * np.abs(parallel(f, v["r3a"], v["f3a"], v["q3a"])
                                + parallel(f, v["r3b"], v["f3b"], v["q3b"])),
        "ib4": v["gi"] * np.abs(parallel(f, v["r4"], v["f4"], v["q4"])),
    }
    hand = {name: float(g.max()) for name, g in gains.items()}
    hand["ib3_mhz"] = float(f[np.argmax(gains["ib3"])]) / 1e6
    return hand


def test_bias_gain_reads_each_input(tmp_path):
    f = run(tmp_path, "bias_gain", tanks())
    hand = bias_hand()
    # four unequal peaks, so a figure under another input's name is seen
    assert len({round(hand[f"ib{n}"], 2) for n in range(1, 5)}) == 4
    for name, value in hand.items():
        assert f[name] == pytest.approx(value, rel=2e-5), name


@pytest.mark.parametrize("higher", ["first", "second"])
def test_bias_gain_picks_the_higher_of_two_peaks_in_both_orders(tmp_path, higher):
    values = dict(r3a=4e3, r3b=2e3) if higher == "first" else dict(r3a=2e3, r3b=4e3)
    f = run(tmp_path, "bias_gain", tanks(**values))
    hand = bias_hand(**values)
    assert hand["ib3_mhz"] == pytest.approx(1.0 if higher == "first" else 4.0, rel=0.06)
    assert f["ib3"] == pytest.approx(hand["ib3"], rel=2e-5)
    assert f["ib3_mhz"] == pytest.approx(hand["ib3_mhz"], rel=1e-4)


def test_bias_gain_of_an_input_that_reaches_nothing_fails(tmp_path):
    with pytest.raises(AssertionError, match="no current reaches IOUT from IB2"):
        output(tmp_path, "bias_gain", tanks().replace("GI2  IOUT VCM  IB2  VSS  {gi}", ""))


@pytest.mark.parametrize("bench", ["hp", "bs", "ap", "bias_gain", "noise"])
def test_an_output_that_carries_nothing_fails(tmp_path, bench):
    silent = re.sub(r"^BZ22 .*$", "", cell(), flags=re.MULTILINE)
    assert silent != cell()
    with pytest.raises(AssertionError):
        run(tmp_path, bench, silent)
