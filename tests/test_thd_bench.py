# ==========================================================================================
# tests/test_thd_bench.py: the thd bench against a cubic output's closed form
# ==========================================================================================
# The ideal biquad's z2- output carries IOUT = kout gm3 (v + cubic v^3), v = v(IN1) - v(VCM).
# That output lies outside the filter's loop, so v(IN1) stays a pure sine of amplitude V and
# the cube alone gives HD3 = (cubic V^2 / 4) / (1 + 3 cubic V^2 / 4), which is then the THD.
import math
import re

import pytest

from taflay import benches, design, topology
from tests import ngspice
from tests.test_biquad_benches import BROKEN, ROWS, cell, inside, output, run

CUBIC   = ".param cubic=0 "
FOURIER = re.compile(r"THD:\s*(\S+)\s*%")
# harmonic 1: frequency, magnitude, phase, then 1 and 0 normalised
FIRST   = re.compile(r"^\s*1\s+\S+\s+(\S+)\s+(\S+)\s+1\s+0\s*$", re.MULTILINE)
WINDOW  = re.compile(r"from=(\S+)")
LEVELS  = (1.0, benches.K_LOW)
FIGURES = ("thd_pct", "thd_k040_pct")


# ------------------------------------------------------------------------------------------
# Hand values
# ------------------------------------------------------------------------------------------
def peak() -> float:
    assert benches.THD_PEAK.endswith("u"), "THD_PEAK is no longer given in uA"
    return float(benches.THD_PEAK[:-1]) * 1e-6


def lowpass(k: float) -> complex:
    """I(IOUT) / I(IN2) at the bench's frequency, gm1 and gm2 scaled by k as IB1 and IB2."""
    values = topology.DESIGN | {"gm1": design.GM1 * k, "gm2": design.GM2 * k}
    return topology.solve(benches.THD_AT, {"IN2": 1.0}, values=values)


def amplitude(k: float) -> float:
    """V, the peak of v(IN1) - v(VCM)."""
    return peak() * abs(lowpass(k)) / design.GM3


def hand_thd(cubic: float, k: float = 1.0) -> float:
    """THD in % of the cubic output."""
    x = cubic * amplitude(k) ** 2 / 4
    return 100 * abs(x / (1 + 3 * x))


def cubic_for(thd_pct: float) -> float:
    """The cubic that gives thd_pct at k = 1; a negative THD asks for a compressive cube."""
    s = thd_pct / 100
    return 4 * (s / (1 - 3 * s)) / amplitude(1.0) ** 2


def cubic_cell(cubic: float) -> str:
    text = cell()
    assert text.count(CUBIC) == 1, "ideal_biquad.sp has changed shape"
    return text.replace(CUBIC, f".param cubic={cubic:.8g} ")


# ------------------------------------------------------------------------------------------
# A pure sine, and a window off whole periods
# ------------------------------------------------------------------------------------------
def test_a_pure_sine_reads_nil(tmp_path):
    f = run(tmp_path, "thd", cell())
    assert f["thd_pct"] < 0.01
    assert f["thd_k040_pct"] < 0.01


@pytest.mark.parametrize("fraction", [0.01, 0.25])
def test_a_window_off_whole_periods_reads_distortion(tmp_path, monkeypatch, fraction):
    period = 1 / benches.THD_AT
    start = (benches.THD_PERIODS - 1) * period
    render = benches.render

    def shifted(template: str, values: dict) -> str:
        text = render(template, values)
        if template != "thd":
            return text
        starts = [float(s) for s in WINDOW.findall(text)]
        assert starts and all(math.isclose(s, start) for s in starts), "the window has moved"
        return WINDOW.sub(f"from={start + fraction * period:.9g}", text)

    monkeypatch.setattr(benches, "render", shifted)
    f = run(tmp_path, "thd", cell())
    assert f["thd_pct"] > 0.01
    assert f["thd_k040_pct"] > 0.01


# ------------------------------------------------------------------------------------------
# A known cube, at both k
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("thd_pct", [0.3, 3.0, -3.0])
def test_thd_reads_the_closed_form(tmp_path, thd_pct):
    cubic = cubic_for(thd_pct)
    f = run(tmp_path, "thd", cubic_cell(cubic))
    assert hand_thd(cubic) == pytest.approx(abs(thd_pct), rel=1e-9)
    assert f["thd_pct"] == pytest.approx(hand_thd(cubic), rel=0.05)
    assert f["thd_k040_pct"] == pytest.approx(hand_thd(cubic, benches.K_LOW), rel=0.05)


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_thd_just_past_its_row(tmp_path, factor):
    limit = ROWS["thd"]["max"]
    figure = ROWS["thd"]["figure"].split(".")[1]
    cubic = cubic_for(limit * factor)
    f = run(tmp_path, "thd", cubic_cell(cubic))
    assert f[figure] == pytest.approx(hand_thd(cubic), rel=0.003)
    assert inside("thd", f[figure]) == (factor < 1)


def test_thd_agrees_with_ngspice_fourier_at_each_k(tmp_path):
    # the fundamental's phase tells that the second run is at k = K_LOW
    text = output(tmp_path, "thd", cubic_cell(cubic_for(3.0)))
    f = ngspice.figures(text)
    lines = [float(x) for x in FOURIER.findall(text)]
    firsts = FIRST.findall(text)
    assert len(lines) == len(firsts) == len(LEVELS)
    for name, fourier, (_, phase), k in zip(FIGURES, lines, firsts, LEVELS):
        assert f[name] == pytest.approx(fourier, rel=0.01), name
        hand = math.degrees(math.atan2(lowpass(k).imag, lowpass(k).real))
        assert float(phase) == pytest.approx(hand, abs=0.5), name


# ------------------------------------------------------------------------------------------
# N2's swing against the nodal solve
# ------------------------------------------------------------------------------------------
def test_n2_swing_reads_the_nodal_solve(tmp_path):
    f = run(tmp_path, "thd", cell())
    for name, k in zip(("in2_mv", "in2_k040_mv"), LEVELS):
        values = topology.DESIGN | {"gm1": design.GM1 * k, "gm2": design.GM2 * k}
        hand = abs(topology.levels(benches.THD_AT, {"N2": peak()}, values=values)["N2"])
        assert f[name] == pytest.approx(hand * 1e3, rel=5e-3), name


@pytest.mark.parametrize("offset", [1e-6, -1e-6])
def test_n2_swing_takes_the_greater_side_in_both_orders(tmp_path, offset):
    # a DC current into N2 moves the sine off VCM, up or down
    f = run(tmp_path, "thd", cell(extra=f"IOFFSET VCM IN2 dc {offset:g}"))
    shift = topology.levels(1e-3, {"N2": offset})["N2"].real
    swing = abs(topology.levels(benches.THD_AT, {"N2": peak()})["N2"])
    assert abs(shift) > 0.2 * swing
    assert f["in2_mv"] == pytest.approx((abs(shift) + swing) * 1e3, rel=5e-3)


# ------------------------------------------------------------------------------------------
# A dead output, a missing or a garbled cell
# ------------------------------------------------------------------------------------------
def test_an_output_that_carries_nothing_fails(tmp_path):
    with pytest.raises(AssertionError, match="no current at .* reaches IOUT"):
        output(tmp_path, "thd", cell(kout=0.0))


@pytest.mark.parametrize("kind", sorted(BROKEN))
def test_a_missing_or_garbled_cell_fails(tmp_path, kind):
    with pytest.raises(AssertionError):
        run(tmp_path, "thd", BROKEN[kind], benches.NODESET)
