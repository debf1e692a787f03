# ==========================================================================================
# tests/test_fit.py: the eq. (8) fit against kit pairs with hand values
# ==========================================================================================
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import least_squares

from taflay import design, sizing
from taflay.checks import fit
from taflay.netlist import spice
from tests import ngspice

ROOT     = Path(__file__).resolve().parents[1]
CASE     = Path(__file__).with_name("cases") / "fit" / "biquad.spice"
OP       = Path(__file__).with_name("fixtures") / "fit" / "op.out"
FIGURE   = re.compile(r"^(\w+)\s*=\s*(\S+)$", re.MULTILINE)
VT       = design.vt(27)

# The case's tails in A and devices a side, by section
TAILS    = {"gm1": 6.6e-6, "gm2": 6.6e-6, "gm3": 8.2e-6, "gm4": 7.8e-6}
SIDE     = {"gm1": 2, "gm2": 2, "gm3": 4, "gm4": 2}
WIRING   = {"C1": 60e-15, "C2": 50e-15}

# The case's R1 and R2: segments of 1 um rppd and their lengths in um
CHAINS   = {"R1": (5, 9.85), "R2": (9, 10.79)}

# Read gm over IC / VT: the kit's npn13G2 gives 0.978 of it, and the offset moves a side
DEVICE   = (0.95, 1.0)
SECTION  = (0.96, 0.99)


def rows() -> dict[str, dict]:
    text = (ROOT / "signoff" / "biquad.toml").read_text()
    return {row["name"]: row for row in tomllib.loads(text)["spec"]}


LIMITS = {name: rows()[name]["max"] for name in ("fit_f0_err", "fit_q_err")}


def run_check(tmp_path, header, netlist, top="biquad"):
    run = ngspice.command("taflay.checks.fit", tmp_path, header, netlist, top)
    return run, {name: float(value) for name, value in FIGURE.findall(run.stdout)}


def planted(tmp_path, lines: str) -> Path:
    """The case with lines added inside its top."""
    path = tmp_path / "planted.spice"
    path.write_text(CASE.read_text().replace(".ends biquad", lines + "\n.ends biquad"))
    return path


def devices() -> tuple[dict[str, list[fit.Pair]], list[spice.Hbt]]:
    found, _, _ = fit.pairs(spice.flatten(spice.parse(CASE.read_text()), "biquad"))
    return found, [h for group in found.values() for pair in group
                   for h in pair.signal + pair.common]


# ------------------------------------------------------------------------------------------
# Hand values on the case
# ------------------------------------------------------------------------------------------
def test_known(tmp_path, header):
    run, figures = run_check(tmp_path, header, CASE)
    assert run.returncode == 0, run.stderr

    # each section against IT / 4VT
    for name, tail in TAILS.items():
        read = figures[f"{name}_us"] * 1e-6
        assert SECTION[0] <= read / (tail / (4 * VT)) <= SECTION[1], name
    assert figures["gm3a_us"] == pytest.approx(figures["gm3b_us"], rel=1e-4)

    # G1 and G2 against the rppd model's chains
    for name, key in (("g1_us", "R1"), ("g2_us", "R2")):
        segments, length = CHAINS[key]
        hand = 1 / (segments * sizing.rppd_ohms(1.0, length))
        assert figures[name] * 1e-6 == pytest.approx(hand, rel=5e-3)

    # C1 and C2: the units alone, the wiring apart
    unit = figures["unit_ff"] * 1e-15
    assert unit == pytest.approx(sizing.CAPACITORS.unit_ff * 1e-15, rel=2e-3)
    for name, count in (("C1", sizing.CAPACITORS.units1), ("C2", sizing.CAPACITORS.units2)):
        assert figures[f"{name.lower()}_pf"] * 1e-12 == pytest.approx(count * unit, rel=1e-4)
        assert figures[f"{name.lower()}_wiring_ff"] * 1e-15 == pytest.approx(WIRING[name])

    # eq. (7) from the printed values, with and without the wiring
    measured = [figures[f"gm{n}_us"] * 1e-6 for n in range(1, 5)]
    measured += [figures["g1_us"] * 1e-6, figures["g2_us"] * 1e-6]
    c1, c2 = figures["c1_pf"] * 1e-12, figures["c2_pf"] * 1e-12
    f0, q = fit.eq7(*measured, c1, c2)
    assert figures["eq7_f0_mhz"] == pytest.approx(f0 / 1e6, rel=1e-4)
    assert figures["eq7_q"] == pytest.approx(q, rel=1e-4)
    f0, q = fit.eq7(*measured, c1 + WIRING["C1"], c2 + WIRING["C2"])
    assert figures["eq7w_f0_mhz"] == pytest.approx(f0 / 1e6, rel=1e-4)
    assert figures["eq7w_q"] == pytest.approx(q, rel=1e-4)

    # the fits beside eq. (7): the case's wiring goes to VSS, so eq7w is the circuit's
    for kind in fit.RESPONSES:
        assert figures[f"{kind}_f0_mhz"] == pytest.approx(figures["eq7w_f0_mhz"], rel=2e-3)
        assert figures[f"{kind}_q"] == pytest.approx(figures["eq7w_q"], rel=1e-2)
    assert 0.5 < figures["f0_err_pct"] < 1.5
    assert figures["q_err_pct"] < 2

    assert "fit: pairs by emitter: gm1 xdut.e1 gm2 xdut.e2 gm3 xdut.e3a xdut.e3b gm4 xdut.e4" \
        in run.stdout
    assert "fit: 28 npn13G2 in pairs, skipped 1 replicas and 2 dummies" in run.stdout
    assert "fit: R1 5 and R2 9 resistors in series to VCM" in run.stdout
    assert "fit: C1 86 and C2 45 units, the wiring only in eq7w" in run.stdout


def test_fixture_op():
    found, hbts = devices()
    gm = fit.values(OP.read_text(), hbts)

    # every device against IC / VT, IC the tail over its devices
    for name, group in found.items():
        for pair in group:
            for hbt in pair.signal + pair.common:
                hand = TAILS[name] / (2 * SIDE[name]) / VT
                assert DEVICE[0] <= gm[hbt.name] / hand <= DEVICE[1], hbt.name

    # gm1's sides as printed: x103 and x104 on IN2, x101 and x102 on VCM
    assert [h.name for h in found["gm1"][0].signal] == ["x103", "x104"]
    signal, common = 2 * 6.175750e-05, 2 * 6.266469e-05
    sections = fit.sections(found, gm)
    assert sections["gm1"] == [pytest.approx(signal * common / (signal + common), rel=1e-9)]
    assert len(sections["gm3"]) == 2


# ------------------------------------------------------------------------------------------
# Sides, pairs and the greatest error
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("signal, common", [(40e-6, 60e-6), (60e-6, 40e-6)])
def test_sides_in_both_orders(signal, common):
    assert fit.section(signal, common) == pytest.approx(24e-6, rel=1e-12)
    with pytest.raises(fit.FitError, match="a side of a pair has gm 0"):
        fit.section(signal, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_pairs_in_both_orders(order):
    hbts = [spice.Hbt("xa", "c1", "in2", "e"), spice.Hbt("xb", "c2", "vcm", "e"),
            spice.Hbt("xc", "c3", f"{spice.TOP}.n1", "f"), spice.Hbt("xd", "c4", "vcm", "f"),
            spice.Hbt("xe", "c5", "in1", "g"), spice.Hbt("xf", "c6", "vcm", "g"),
            spice.Hbt("xg", "c7", "in1", "h"), spice.Hbt("xh", "c8", "vcm", "h"),
            spice.Hbt("xi", "c9", "in3", "i"), spice.Hbt("xj", "c0", "vcm", "i")][::order]
    found, replicas, dummies = fit.pairs(hbts)
    assert [h.name for h in found["gm1"][0].signal] == ["xa"]
    assert [h.name for h in found["gm1"][0].common] == ["xb"]
    gm = {h.name: (30e-6 if h.base == "vcm" else 20e-6) for h in hbts}
    assert fit.sections(found, gm)["gm4"] == [pytest.approx(12e-6, rel=1e-12)]
    assert (replicas, dummies) == (0, 0)


def test_pairs_that_are_not_the_biquad():
    _, hbts = devices()
    with pytest.raises(fit.FitError, match="section gm4 has 0 pairs"):
        fit.pairs([h for h in hbts if h.emitter != "xdut.e4"])
    with pytest.raises(fit.FitError, match="bases on 3 nets"):
        fit.pairs(hbts + [spice.Hbt("xz", "c", "in3", "xdut.e1")])
    with pytest.raises(fit.FitError, match="2 devices on in2 and 1 on VCM"):
        fit.pairs([h for h in hbts if h.name != "x101"])
    with pytest.raises(fit.FitError, match="no base on VCM"):
        fit.pairs(hbts + [spice.Hbt("xy", "c", "in1", "z"), spice.Hbt("xz", "c", "in3", "z")])


def exact(f0: float, q: float, off_f0=(0, 0, 0), off_q=(0, 0, 0)) -> dict[str, fit.Fit]:
    return {kind: fit.Fit(f0 * (1 + df), q * (1 + dq), 1.0, 0.0)
            for kind, df, dq in zip(fit.RESPONSES, off_f0, off_q)}


@pytest.mark.parametrize("off", [(0.01, 0.03, 0.0), (0.0, -0.03, 0.01)])
def test_greatest_error_in_both_orders(off):
    f0_err, q_err = fit.errors(exact(1.6e6, 0.73, off, off[::-1]), 1.6e6, 0.73)
    assert f0_err == pytest.approx(3.0)
    assert q_err == pytest.approx(3.0)


# ------------------------------------------------------------------------------------------
# Planted C errors
# ------------------------------------------------------------------------------------------
GM = {"gm1": [design.GM1], "gm2": [design.GM2], "gm3": [design.GM3] * 2, "gm4": [design.GM4]}
G  = {"G1": design.G1, "G2": design.G2}
C  = {"C1": design.C1, "C2": design.C2}

NO_WIRING = {"C1": 0.0, "C2": 0.0}


def error_of(c: dict[str, float]) -> dict[str, float]:
    """f0_err_pct and q_err_pct for fits on the design point against eq. (7) with c."""
    f0, q = fit.eq7(design.GM1, design.GM2, design.GM3, design.GM4, design.G1, design.G2,
                    design.C1, design.C2)
    lines = fit.report(GM, G, c, NO_WIRING, exact(f0, q))
    return {name: float(value) for name, value in FIGURE.findall("\n".join(lines))}


@pytest.mark.parametrize("past, scale", [(False, 0.9995), (True, 1.0005)])
def test_c1_just_past_f0_limit(past, scale):
    # C1 read k times too great moves eq. (7)'s f0 by 1 / sqrt(k), and Q by sqrt(k)
    limit = LIMITS["fit_f0_err"] / 100
    k = ((1 + limit) * scale) ** 2
    figures = error_of({"C1": design.C1 * k, "C2": design.C2})
    assert (figures["f0_err_pct"] > LIMITS["fit_f0_err"]) == past
    assert figures["q_err_pct"] < LIMITS["fit_q_err"]


@pytest.mark.parametrize("past, scale", [(False, 0.9995), (True, 1.0005)])
def test_c_ratio_just_past_q_limit(past, scale):
    # C1 k times and C2 1 / k times too great keep f0 and move Q by k
    k = 1 / (1 - LIMITS["fit_q_err"] / 100 * scale)
    figures = error_of({"C1": design.C1 * k, "C2": design.C2 / k})
    assert figures["f0_err_pct"] == pytest.approx(0, abs=1e-3)
    assert (figures["q_err_pct"] > LIMITS["fit_q_err"]) == past


def test_hidden_c_fails_the_row(tmp_path, header):
    # ten units on N1 behind a 0 V source: in the circuit, but neither a unit nor wiring of N1
    netlist = planted(tmp_path, "VHIDE n1 hide 0\nXHIDE hide VSS cap_cmim w=8.11u l=8.11u m=10")
    run, figures = run_check(tmp_path, header, netlist)
    assert run.returncode == 0, run.stderr
    assert figures["c1_pf"] == pytest.approx(86 * figures["unit_ff"] / 1e3, rel=1e-4)
    assert figures["f0_err_pct"] > LIMITS["fit_f0_err"]


# ------------------------------------------------------------------------------------------
# The fit on closed forms
# ------------------------------------------------------------------------------------------
FREQ = np.logspace(4, 8, 201)
W0   = 2 * math.pi * 1.6e6


def real_gain_fit(kind: str, h: np.ndarray, at: float) -> tuple[float, float]:
    """f0 and Q of a complex fit with a real K, which follows excess phase by moving w0."""
    band = (FREQ >= at / fit.BAND) & (FREQ <= at * fit.BAND)
    s, h = 2j * math.pi * FREQ[band], h[band]

    def residuals(p):
        r = (p[2] * fit.model(kind, s, math.exp(p[0]), math.exp(p[1])) - h) / np.abs(h)
        return np.concatenate([r.real, r.imag])

    result = least_squares(residuals, [math.log(2 * math.pi * at), math.log(0.7), 1.0],
                           method="lm", xtol=1e-12, ftol=1e-12, gtol=1e-12)
    return math.exp(result.x[0]) / (2 * math.pi), math.exp(result.x[1])


@pytest.mark.parametrize("kind, gain", [("lp", 2.0), ("bp", -1.0), ("hp", 0.5)])
def test_fit_recovers_a_second_order(kind, gain):
    h = gain * fit.model(kind, 2j * math.pi * FREQ, W0, 0.73)
    result = fit.fit(kind, FREQ, h, 1.5e6)
    assert result.f0 == pytest.approx(1.6e6, rel=1e-7)
    assert result.q == pytest.approx(0.73, rel=1e-7)
    assert result.gain == pytest.approx(abs(gain), rel=1e-7)
    assert result.residual < 1e-9


@pytest.mark.parametrize("kind", fit.RESPONSES)
def test_fit_past_a_constant_phase(kind):
    # a constant 4 degree lag, near what the extracted biquad's parasitic poles leave at f0
    h = fit.model(kind, 2j * math.pi * FREQ, W0, 0.73) * np.exp(-1j * math.radians(4))
    result = fit.fit(kind, FREQ, h, 1.5e6)
    assert result.f0 == pytest.approx(1.6e6, rel=5e-3)
    assert result.q == pytest.approx(0.73, rel=5e-3)

    # a real K follows the phase by moving w0 about 4 %
    f0, q = real_gain_fit(kind, h, 1.5e6)
    assert abs(f0 / 1.6e6 - 1) > 0.04
    assert abs(f0 / 1.6e6 - 1) > 8 * abs(result.f0 / 1.6e6 - 1)


def test_fit_fails_past_second_order():
    # a real pole at f0 is no second-order response
    s = 2j * math.pi * FREQ
    h = fit.model("lp", s, W0, 0.73) / (1 + s / W0)
    with pytest.raises(fit.FitError, match="no second-order response"):
        fit.fit("lp", FREQ, h, 1.6e6)


@pytest.mark.parametrize("past, scale", [(False, 0.98), (True, 1.02)])
def test_fit_just_past_its_residual(past, scale):
    # ln |H| off by a step of alternating sign, which no second-order curve follows
    ripple = fit.RESIDUAL * scale * (-1.0) ** np.arange(len(FREQ))
    h = fit.model("bp", 2j * math.pi * FREQ, W0, 0.73) * np.exp(ripple)
    if past:
        with pytest.raises(fit.FitError, match="no second-order response"):
            fit.fit("bp", FREQ, h, 1.6e6)
    else:
        result = fit.fit("bp", FREQ, h, 1.6e6)
        assert result.residual == pytest.approx(fit.RESIDUAL * scale, rel=5e-3)
        assert result.f0 == pytest.approx(1.6e6, rel=1e-3)


def test_peak_at_the_sweep_end():
    sweeps = {"bp": {"frequency": FREQ, "i(vout)": FREQ.astype(complex)}}
    with pytest.raises(fit.FitError, match="peak lies at the sweep's end"):
        fit.centre(sweeps)


def test_eq7_is_eq8_where_gm3_is_g1():
    f0, q = fit.eq7(design.GM1, design.GM2, design.G1, design.GM4, design.G1, design.G2,
                    design.C1, design.C2)
    assert f0 == pytest.approx(design.f0(), rel=1e-12)
    assert q == pytest.approx(design.q(), rel=1e-12)
    with pytest.raises(fit.FitError, match="C2 is 0"):
        fit.eq7(1, 1, 1, 1, 1, 1, 1, 0)


# ------------------------------------------------------------------------------------------
# Meters and units
# ------------------------------------------------------------------------------------------
def test_meters():
    copy, segments = fit.metered(CASE.read_text(), "biquad")
    assert segments == {"G1": 5, "G2": 9}
    assert "vfit_g1 IN1 fit_g1 0\nX202 fit_g1 r1a VSS rppd w=1u l=9.85u" in copy
    assert "vfit_g2 IN3 fit_g2 0\nX211 r2a fit_g2 VSS rppd w=1u l=10.79u" in copy


def test_meters_on_a_branching_chain():
    text = CASE.read_text().replace(".ends biquad", "X299 r1b VCM VSS rppd w=1u l=9.85u\n"
                                    ".ends biquad")
    with pytest.raises(fit.FitError, match="chain from IN1 stops at net r1b"):
        fit.metered(text, "biquad")


@pytest.mark.parametrize("old, new, message", [
    ("n1   VSS  cap_cmim w=8.11u l=8.11u m=86", "n1   VSS  cap_cmim w=8.11u l=8.11u m=85",
     "C1 has 85 units in the netlist, 86 drawn"),
    ("IN2  VSS  cap_cmim w=8.11u l=8.11u", "IN2  VSS  cap_cmim w=8u l=8.11u",
     "C2 holds a 8 x 8.11 um cap_cmim"),
])
def test_units(old, new, message):
    text = CASE.read_text()
    assert fit.units(spice.parse(text), "biquad") == {"C1": 86, "C2": 45}
    with pytest.raises(fit.FitError, match=message):
        fit.units(spice.parse(text.replace(old, new)), "biquad")


# ------------------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------------------
def test_missing_and_garbled_op():
    _, hbts = devices()
    text = OP.read_text()
    with pytest.raises(fit.FitError, match="printed no gm"):
        fit.values("Error: no such vector\n", hbts)
    with pytest.raises(fit.FitError, match=f"no gm for {hbts[27].name}"):
        fit.values(text.replace("gm27 = ", "gm 27 = "), hbts)
    with pytest.raises(fit.FitError, match=f"no gm for {hbts[5].name}"):
        fit.values(text.replace("gm5 = 6.207152e-05", "gm5 = 6.2O7152e-05"), hbts)
    with pytest.raises(fit.FitError, match=f"no gm for {hbts[0].name}"):
        fit.values(text.replace("gm0 = 6.175750e-05", "gm0 = -6.175750e-05"), hbts)


@pytest.mark.parametrize("lines, message", [
    (None, "no sweep fit_lp.dat"),
    ([], "fit_lp.dat: no rows"),
    (["frequency i(vout)", "1e4 1"], "is not the frequency and complex vectors"),
    (["frequency i(vout) i(vout)", "1e4 1 nan"], "line 2 is not 3 finite numbers"),
    (["frequency i(vout) i(vout)", "1e4 1 0", "1e4 1 0"], "the frequencies do not rise"),
    (["frequency i(vout) i(vout)", "1e4 1 0"], "no vector v(in1)"),
])
def test_missing_and_garbled_sweep(tmp_path, lines, message):
    path = tmp_path / "fit_lp.dat"
    if lines is not None:
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError, match=re.escape(message)):
        fit.sweep(path)


@pytest.mark.parametrize("netlist, message", [
    ("absent.spice", "cannot read the netlist"),
    ("planted", "C1 has 87 units in the netlist, 86 drawn"),
])
def test_fails_with_one_line(tmp_path, header, netlist, message):
    path = (planted(tmp_path, "X399 n1 VSS cap_cmim w=8.11u l=8.11u") if netlist == "planted"
            else tmp_path / netlist)
    run, figures = run_check(tmp_path, header, path)
    assert run.returncode == 1
    assert figures == {}
    assert run.stderr.startswith("fit: error: ")
    assert message in run.stderr
    assert run.stderr.count("\n") == 1


def test_failed_simulation(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib absent.lib hbt_typ\n")
    run, figures = run_check(tmp_path, header, CASE)
    assert run.returncode == 1
    assert figures == {}
    assert run.stderr.startswith("fit: error: ")
