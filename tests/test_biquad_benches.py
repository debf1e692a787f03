# ==========================================================================================
# tests/test_biquad_benches.py: the biquad's benches on the behavioural biquad
# ==========================================================================================
# tests/cases/ideal_biquad.sp holds eqs. (2) to (7) with ideal elements, so every figure has
# a hand value: eq. (8) for f0 and Q, a nodal solve (taflay/topology.py) for the currents.
import math
import re
import tomllib
from pathlib import Path

import pytest

from taflay import benches, design, topology
from taflay.netlist import spice
from tests import ngspice

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).with_name("cases")
IDEAL  = (CASES / "ideal_biquad.sp").read_text()
PARAMS = ".param gm1=62.1u gm2=62.1u gm3=76.9u gm4=73.2u g1=76.9u g2=39.1u c1=8.2p c2=4.7p kout=1"
TUNE   = re.compile(r"^tune: k (\S+) f0 (\S+) MHz q (\S+)$", re.MULTILINE)
VDD    = 3.3


def limits() -> dict[str, dict]:
    """Every row of the specification and of the project's configuration, by name."""
    rows = {}
    for name in ("biquad.limits.toml", "biquad.toml"):
        for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


ROWS = limits()


def inside(row: str, value: float) -> bool:
    r = ROWS[row]
    return r.get("min", -math.inf) <= value <= r.get("max", math.inf)


def cell(scale_c=1.0, scale_gm4=1.0, kout=1.0, extra="") -> str:
    """The ideal biquad with both capacitors and gm4 scaled, the z2- output scaled by kout
    and `extra` lines added inside it."""
    line = (f".param gm1={design.GM1} gm2={design.GM2} gm3={design.GM3} "
            f"gm4={design.GM4 * scale_gm4} g1={design.G1} g2={design.G2} "
            f"c1={design.C1 * scale_c} c2={design.C2 * scale_c} kout={kout}")
    assert PARAMS in IDEAL, "ideal_biquad.sp has changed shape"
    text = IDEAL.replace(PARAMS, line)
    return text.replace(".ends biquad", extra + "\n.ends biquad") if extra else text


def start_of(cell_text: str) -> str:
    """The start made from the cell the bench runs on: the bias inputs and filter nodes alone
    for a cell without npn13G2, which names nothing else."""
    try:
        nodeset = benches.start(cell_text)
    except spice.NetlistError as error:
        if "no npn13G2" not in str(error):
            raise
        nodeset = benches.NODESET
    assert not benches.missing(nodeset, cell_text)
    return nodeset


def output(tmp_path: Path, bench: str, cell_text: str, nodeset: str | None = None) -> str:
    """Render the bench with `nodeset`, by default the cell's own start, fill {vdd} and $ROOT
    as signoff would, add the kit's tt models and the cell, run ngspice."""
    benches.write_all(tmp_path, nodeset or start_of(cell_text))
    return simulate(tmp_path, (tmp_path / f"{bench}.sp").read_text(), cell_text)


def simulate(folder: Path, deck: str, cell_text: str) -> str:
    """A rendered deck with {vdd} and $ROOT filled, the kit's tt models and the cell."""
    deck = deck.replace("{vdd}", str(VDD)).replace("$ROOT", str(ROOT))
    (folder / "cell.sp").write_text(cell_text)
    deck = deck.replace(".control", f"{ngspice.header('tt', 27)}\n.include cell.sp\n.control", 1)
    return ngspice.output(folder, deck)


def run(tmp_path: Path, bench: str, cell_text: str,
        nodeset: str | None = None) -> dict[str, float]:
    return ngspice.figures(output(tmp_path, bench, cell_text, nodeset))


def eq8(scale_c=1.0, scale_gm4=1.0, k=1.0) -> tuple[float, float]:
    """f0 in MHz and Q of eq. (8) for the ideal biquad so scaled."""
    c1, c2 = design.C1 * scale_c, design.C2 * scale_c
    gm1, gm2 = design.GM1 * k, design.GM2 * k
    return (design.f0(gm1, gm2, c1, c2) / 1e6,
            design.q(gm1, gm2, design.GM4 * scale_gm4, design.G2, c1, c2))


def scale_for(f0_mhz: float) -> float:
    """The capacitor scale that puts eq. (8)'s f0 at f0_mhz."""
    return eq8()[0] / f0_mhz


# ------------------------------------------------------------------------------------------
# bp: f0 and Q within 1 % of eq. (8)
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("case, scale", [
    ("design point", 1.0),
    ("grid point 10^6.2 Hz", scale_for(10 ** 0.2)),
    ("between grid points", scale_for(1.679)),
    ("C +10 %", 1.1),
    ("C -10 %", 0.9),
])
def test_bp_reads_eq8(tmp_path, case, scale):
    f = run(tmp_path, "bp", cell(scale_c=scale))
    f0, q = eq8(scale_c=scale)
    assert f["f0_mhz"] == pytest.approx(f0, rel=0.01), case
    assert f["q"] == pytest.approx(q, rel=0.01), case


@pytest.mark.parametrize("row, f0_mhz", [("f0_nominal", 1.8400), ("f0_nominal", 1.3450)])
def test_f0_just_past_its_row_is_printed_as_is(tmp_path, row, f0_mhz):
    f = run(tmp_path, "bp", cell(scale_c=scale_for(f0_mhz)))
    assert f["f0_mhz"] == pytest.approx(f0_mhz, rel=0.003)
    assert not inside(row, f["f0_mhz"])


@pytest.mark.parametrize("q", [0.7820, 0.6320])
def test_q_just_past_its_row_is_printed_as_is(tmp_path, q):
    scale = eq8()[1] / q
    f = run(tmp_path, "bp", cell(scale_gm4=scale))
    assert f["q"] == pytest.approx(q, rel=0.003)
    assert not inside("q_butterworth", f["q"])


# ------------------------------------------------------------------------------------------
# tune: each k of the list within 1 % of eq. (8), and the ends of the list
# ------------------------------------------------------------------------------------------
def tune(tmp_path: Path, cell_text: str) -> tuple[list[tuple[float, float, float]], dict]:
    text = output(tmp_path, "tune", cell_text)
    points = [tuple(float(v) for v in m) for m in TUNE.findall(text)]
    return points, ngspice.figures(text)


def test_tune_reads_eq8_at_every_k(tmp_path):
    points, f = tune(tmp_path, cell())
    assert [k for k, _, _ in points] == list(benches.TUNING)
    for k, f0, q in points:
        hand_f0, hand_q = eq8(k=k)
        assert f0 == pytest.approx(hand_f0, rel=0.01), k
        assert q == pytest.approx(hand_q, rel=0.01), k
    assert f["points"] == len(benches.TUNING)
    assert f["f0_low_mhz"] == min(p[1] for p in points)
    assert f["f0_high_mhz"] == max(p[1] for p in points)
    assert f["q_min"] == min(p[2] for p in points)
    assert f["q_max"] == max(p[2] for p in points)


GM1_LAW = "BZ1  VCM  N1   I = {gm1} * v(IB1) / ({ib1} * {rsense})"
GM2_LAW = "BX1  IN1  VCM  I = {gm2} * v(IB2) / ({ib2} * {rsense})"


def law(text: str, old: str, new: str) -> str:
    assert old in text, "ideal_biquad.sp has changed shape"
    return text.replace(old, new)


@pytest.mark.parametrize("falling", [False, True])
def test_tune_picks_f0_ends_in_both_orders(tmp_path, falling):
    # gm1 and gm2 against IB in place of with it: f0 falls with k, its least at the last k
    text = cell()
    if falling:
        text = law(text, GM1_LAW, "BZ1  VCM  N1   I = {gm1} * ({ib1} * {rsense}) / v(IB1)")
        text = law(text, GM2_LAW, "BX1  IN1  VCM  I = {gm2} * ({ib2} * {rsense}) / v(IB2)")
    points, f = tune(tmp_path, text)
    f0s = [p[1] for p in points]
    assert f0s == sorted(f0s, reverse=falling)
    assert (f["f0_low_mhz"], f["f0_high_mhz"]) == (min(f0s), max(f0s))
    ends = [eq8(k=k if not falling else 1 / k)[0] for k in (benches.TUNING[0], benches.TUNING[-1])]
    assert f["f0_low_mhz"] == pytest.approx(min(ends), rel=0.01)
    assert f["f0_high_mhz"] == pytest.approx(max(ends), rel=0.01)


@pytest.mark.parametrize("follows", ["gm1", "gm2"])
def test_tune_picks_q_ends_in_both_orders(tmp_path, follows):
    # the other of gm1 and gm2 fixed: Q goes as sqrt(gm1 / gm2), rising with k or falling
    if follows == "gm1":
        text = law(cell(), GM2_LAW, "BX1  IN1  VCM  I = {gm2}")
        ends = [eq8()[1] * k ** 0.5 for k in (benches.TUNING[0], benches.TUNING[-1])]
    else:
        text = law(cell(), GM1_LAW, "BZ1  VCM  N1   I = {gm1}")
        ends = [eq8()[1] / k ** 0.5 for k in (benches.TUNING[0], benches.TUNING[-1])]
    points, f = tune(tmp_path, text)
    qs = [p[2] for p in points]
    assert qs.index(min(qs)) != qs.index(max(qs))
    assert (f["q_min"], f["q_max"]) == (min(qs), max(qs))
    assert f["q_min"] == pytest.approx(min(ends), rel=0.01)
    assert f["q_max"] == pytest.approx(max(ends), rel=0.01)


def test_ideal_cell_has_the_design_bias():
    for n, section in ((1, "gm1"), (2, "gm2")):
        value = re.search(rf"ib{n}=(\S+)u", IDEAL).group(1)
        assert float(value) * 1e-6 == pytest.approx(design.bias(section, 27.0), rel=1e-6)


def test_tuning_list_spans_its_ends():
    k = benches.TUNING
    assert (len(k), k[0], k[-1]) == (11, 0.4, 2.5)
    assert 1.0 in k
    ratios = [b / a for a, b in zip(k, k[1:])]
    assert max(ratios) / min(ratios) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("row, f0_nominal", [
    ("tune_f0_low", 0.805 / 0.4),     # the lowest f0 just over 0.8 MHz
    ("tune_f0_high", 3.19 / 2.5),     # the highest just under 3.2 MHz
])
def test_tuning_ends_just_past_their_rows(tmp_path, row, f0_nominal):
    _, f = tune(tmp_path, cell(scale_c=scale_for(f0_nominal)))
    figure = ROWS[row]["figure"].split(".")[1]
    end = 0.4 if row == "tune_f0_low" else 2.5
    assert f[figure] == pytest.approx(f0_nominal * end, rel=0.003)
    assert not inside(row, f[figure])


@pytest.mark.parametrize("row, q", [("tune_q_min", 0.6320), ("tune_q_max", 0.7820)])
def test_tuning_q_just_past_its_rows(tmp_path, row, q):
    # Q reads up to 0.6 % low at a k whose peak falls between grid points
    _, f = tune(tmp_path, cell(scale_gm4=eq8()[1] / q))
    figure = ROWS[row]["figure"].split(".")[1]
    assert f[figure] == pytest.approx(q, rel=0.01)
    assert not inside(row, f[figure])


# ------------------------------------------------------------------------------------------
# lp: 0 dB within 0.05 dB, and the sign of the ratio
# ------------------------------------------------------------------------------------------
def test_lp_is_unity_and_positive(tmp_path):
    f = run(tmp_path, "lp", cell())
    assert f["gain_db"] == pytest.approx(0.0, abs=0.05)
    assert f["ratio"] == pytest.approx(1.0, abs=0.006)
    assert inside("lp_gain", f["gain_db"]) and inside("lp_gain_ratio", f["ratio"])


def test_inverted_output_passes_the_gain_and_fails_the_ratio(tmp_path):
    f = run(tmp_path, "lp", cell(kout=-1.0))
    assert f["gain_db"] == pytest.approx(0.0, abs=0.05)
    assert f["ratio"] == pytest.approx(-1.0, abs=0.006)
    assert inside("lp_gain", f["gain_db"]) and not inside("lp_gain_ratio", f["ratio"])


@pytest.mark.parametrize("gain_db", [0.51, -0.51])
def test_lp_just_past_its_rows(tmp_path, gain_db):
    kout = 10 ** (gain_db / 20)
    f = run(tmp_path, "lp", cell(kout=kout))
    # eq. (2) at 10 kHz lies 2e-5 dB under its DC value
    assert f["gain_db"] == pytest.approx(gain_db, abs=0.002)
    assert f["ratio"] == pytest.approx(kout, rel=0.001)
    assert not inside("lp_gain", f["gain_db"]) and not inside("lp_gain_ratio", f["ratio"])


# ------------------------------------------------------------------------------------------
# psrr: a known coupling from VDD against its nodal solve
# ------------------------------------------------------------------------------------------
def psrr_hand(coupling: float, node: str, k: float = 1.0) -> tuple[float, float]:
    """Peak |I(IOUT)| in nA over the bench's sweep for a conductance from VDD into `node`,
    inputs set up for LP (1 Mohm on IN2) and for BP (1 Mohm on IN3), gm1 and gm2 at k."""
    table_node = {"IN1": "N3", "IN2": "N2", "IN3": "N4"}[node]
    norton = 1 / 1e6
    values = topology.DESIGN | {"gm1": design.GM1 * k, "gm2": design.GM2 * k}
    sweep = [10e3 * 10 ** (i / benches.POINTS) for i in range(3 * benches.POINTS + 1)]
    peaks = []
    for driven in ("N2", "N4"):
        loads = {table_node: coupling}
        loads[driven] = loads.get(driven, 0) + norton
        peaks.append(max(abs(topology.solve(f, {node: coupling * benches.RIPPLE},
                                            values=values, loads=loads)) for f in sweep) * 1e9)
    return peaks[0], peaks[1]


@pytest.mark.parametrize("node, coupling", [("IN3", 0.5e-6), ("IN1", 0.3e-6)])
def test_psrr_reads_a_known_coupling(tmp_path, node, coupling):
    f = run(tmp_path, "psrr", cell(extra=f"RCOUPLE VDD {node} {1 / coupling}"))
    lp, bp = psrr_hand(coupling, node)
    assert f["lp_na"] == pytest.approx(lp, rel=0.002)
    assert f["bp_na"] == pytest.approx(bp, rel=0.002)


def test_psrr_rows_differ_by_the_norton_source(tmp_path):
    # the Norton source damps the loop from IN2 and only moves Q from IN3, so the rows differ
    f = run(tmp_path, "psrr", cell(extra="RCOUPLE VDD IN3 2meg"))
    assert abs(f["lp_na"] - f["bp_na"]) > 0.01 * f["bp_na"]


@pytest.mark.parametrize("row", ["psrr_lp", "psrr_bp"])
def test_psrr_just_past_its_rows(tmp_path, row):
    # the peak is linear in a small coupling: scale the row's own to 20.2 nA
    index = 0 if row == "psrr_lp" else 1
    coupling = 0.5e-6 * 20.2 / psrr_hand(0.5e-6, "IN3")[index]
    f = run(tmp_path, "psrr", cell(extra=f"RCOUPLE VDD IN3 {1 / coupling}"))
    hand = psrr_hand(coupling, "IN3")
    figure = ROWS[row]["figure"].split(".")[1]
    assert f[figure] == pytest.approx(hand[index], rel=0.002)
    assert not inside(row, f[figure])


def test_psrr_of_a_clean_cell_is_nil(tmp_path):
    f = run(tmp_path, "psrr", cell())
    assert f["lp_na"] < 1e-6 and f["bp_na"] < 1e-6


# ------------------------------------------------------------------------------------------
# psrr_tune: the ends of the tuning range, and the greatest peak between them
# ------------------------------------------------------------------------------------------
# A coupling from VDD into IN3 of c x x^power, x = IB1 over its nominal, so the peak grows
# or falls with k as the power says. Gmin stepping passes IB1 near zero, so x has a floor
# of 0.01; at the operating point it lies between 0.4 and 2.5.
SCALED = ("BCOUPLE VDD IN3 I = {c} * pow(max(v(IB1) / ({{ib1}} * {{rsense}}), 0.01), {power}) "
          "* (v(VDD) - 3.3)")
RANGE  = benches.tuning_range()


def psrr_tune_hand(c: float, power: float, k: float) -> tuple[float, float]:
    """The psrr peaks in nA at k for the coupling SCALED."""
    return psrr_hand(c * k ** power, "IN3", k)


def psrr_tune(tmp_path: Path, c: float, power: float) -> tuple[str, dict]:
    text = output(tmp_path, "psrr_tune", cell(extra=SCALED.format(c=c, power=power)))
    return text, ngspice.figures(text)


def test_psrr_tune_finds_both_ends(tmp_path):
    _, f = psrr_tune(tmp_path, 0.5e-6, 1)
    f0 = eq8()[0]
    assert f["k_low"] == pytest.approx(float(RANGE["f0_low"]) / f0, rel=0.01)
    assert f["k_high"] == pytest.approx(float(RANGE["f0_high"]) / f0, rel=0.01)
    assert 0.5 < f["k_low"] < 0.51 and 2.0 < f["k_high"] < 2.02


@pytest.mark.parametrize("power, end", [(2, "k_high"), (-2, "k_low")])
def test_psrr_tune_picks_the_greatest_in_both_orders(tmp_path, power, end):
    _, f = psrr_tune(tmp_path, 0.5e-6, power)
    assert f["lp_k"] == f[end] and f["bp_k"] == f[end]
    lp, bp = psrr_tune_hand(0.5e-6, power, f[end])
    assert f["lp_na"] == pytest.approx(lp, rel=0.002)
    assert f["bp_na"] == pytest.approx(bp, rel=0.002)


@pytest.mark.parametrize("row", ["psrr_lp_tune", "psrr_bp_tune"])
def test_psrr_tune_just_past_its_rows(tmp_path, row):
    # the peak is linear in c: scale it to 20.2 nA at the hand's k for 3.2 MHz
    index = 0 if row == "psrr_lp_tune" else 1
    k_high = float(RANGE["f0_high"]) / eq8()[0]
    c = 0.5e-6 * 20.2 / psrr_tune_hand(0.5e-6, 2, k_high)[index]
    _, f = psrr_tune(tmp_path, c, 2)
    figure = ROWS[row]["figure"].split(".")[1]
    assert f[figure] == pytest.approx(psrr_tune_hand(c, 2, f["k_high"])[index], rel=0.002)
    assert 20.0 < f[figure] < 20.6
    assert not inside(row, f[figure])


def test_psrr_tune_without_an_end_prints_no_figure(tmp_path):
    # gm1 that ignores IB1 holds f0 near 1.59 MHz, so no k reaches either end
    fixed = cell().replace("{gm1} * v(IB1) / ({ib1} * {rsense})", "{gm1}")
    assert fixed != cell()
    text = output(tmp_path, "psrr_tune", fixed)
    assert "psrr_tune: error: f0" in text
    f = ngspice.figures(text)
    assert "lp_na" not in f and "bp_na" not in f


@pytest.mark.parametrize("search, fails", [(0, True), (1, False)])
def test_psrr_tune_ends_just_past_their_tolerance(tmp_path, monkeypatch, search, fails):
    # with no step the ends stay at eq. (8)'s k, where the crossings read f0 0.12 % and
    # 0.11 % high, just past RANGE_TOL; one step brings both within it
    monkeypatch.setattr(benches, "RANGE_SEARCH", search)
    text = output(tmp_path, "psrr_tune", cell())
    f = ngspice.figures(text)
    assert (text.count("is not within") == 2) == fails
    assert ("lp_na" not in f and "bp_na" not in f) == fails


@pytest.mark.parametrize("text, says", [
    ("", "no tuning range"),
    ('[[spec]]\nname = "tune_f0_low"\nmax = 0.8\n', "no tuning range"),
    ('[[spec]]\nname = "tune_f0_low"\nmax = 3.2\n[[spec]]\nname = "tune_f0_high"\n'
     'min = 0.8\n', "is empty"),
    ('[[spec]]\nname = "tune_f0_low"\nmax = "low"\n[[spec]]\nname = "tune_f0_high"\n'
     'min = 3.2\n', "no tuning range"),
])
def test_a_missing_or_garbled_tuning_range_fails(tmp_path, text, says):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(ValueError, match=says):
        benches.tuning_range(limits)


# ------------------------------------------------------------------------------------------
# op: the supply current, counted out of VDD
# ------------------------------------------------------------------------------------------
def bias_sum() -> float:
    """IB1 to IB4 at tt, 27 C, in uA: the bias source's own draw from VDD."""
    return sum(design.bias(s, 27.0) for s in ("gm1", "gm2", "gm3", "gm4")) * 1e6


def test_op_counts_the_bias_inputs(tmp_path):
    # the ideal cell draws nothing from VDD itself; R1 is 0.02 % off 1/G1 at tt
    f = run(tmp_path, "op", cell())
    assert f["idd_ua"] == pytest.approx(bias_sum(), rel=1e-3)


def test_op_just_past_its_row(tmp_path):
    load = 80.2 - bias_sum()
    f = run(tmp_path, "op", cell(extra=f"ILOAD VDD VSS dc {load}u"))
    assert f["idd_ua"] == pytest.approx(80.2, abs=0.05)
    assert not inside("supply_current", f["idd_ua"])


# ------------------------------------------------------------------------------------------
# A missing, garbled or shapeless cell voids every bench
# ------------------------------------------------------------------------------------------
BROKEN = {
    "missing": "* no subcircuit here\n",
    "garbled": ".subckt biquad IN1 IN2\nR1 IN1 IN2\n.ends biquad\n",
}


@pytest.mark.parametrize("bench", ["op", "lp", "bp", "tune", "psrr", "psrr_tune", "hp", "bs",
                                   "ap", "bias_gain", "noise"])
@pytest.mark.parametrize("kind", sorted(BROKEN))
def test_a_missing_or_garbled_cell_fails(tmp_path, bench, kind):
    # no start can be made from these, so the bench gets the bias inputs and filter nodes
    with pytest.raises(AssertionError):
        run(tmp_path, bench, BROKEN[kind], benches.NODESET)


@pytest.mark.parametrize("bench", ["bp", "tune", "psrr_tune"])
def test_a_response_without_crossings_fails(tmp_path, bench):
    # IOUT from the C2 node: from IN3 that is a low pass, whose peak is its first point
    flat = re.sub(r"^BZ22 .*$", lambda m: m.group(0).replace("v(IN1)", "v(IN2)"), cell(),
                  flags=re.MULTILINE)
    assert flat != cell()
    with pytest.raises(AssertionError):
        run(tmp_path, bench, flat)


# ------------------------------------------------------------------------------------------
# The biquad schematic against the hand supply budget
# ------------------------------------------------------------------------------------------
def hand_supply(temp_c: float = 27.0) -> float:
    """Every tail and reference branch at nominal bias, in uA: a section is its tail, its
    IB and a PMOS reference of IB; ota2 has two tails; each VDTA's replica draws 1.5 IBA."""
    ib = {s: design.bias(s, temp_c) for s in ("gm1", "gm2", "gm3", "gm4")}
    tails = {s: ib[s] * design.ratio(s) for s in ib}
    sections = sum(tails[s] + 2 * ib[s] for s in ("gm1", "gm2", "gm4"))
    sections += 2 * tails["gm3"] + 2 * ib["gm3"]
    replicas = 1.5 * (ib["gm1"] + ib["gm3"])
    return (sections + replicas) * 1e6


def test_supply_of_the_schematic_is_the_hand_sum(tmp_path):
    from taflay.netlist import render
    f = run(tmp_path, "op", render.render_biquad())
    assert f["idd_ua"] == pytest.approx(hand_supply(), rel=0.01)
    # within 10 mV of VCM at every input: no section latched with its DC loop positive
    assert all(abs(f[f"in{n}_mv"]) < 10 for n in (1, 2, 3))


BIQUAD_DECKS = ("op", "lp", "bp", "tune", "psrr", "psrr_tune", "hp", "bs", "ap", "bias_gain",
                "noise", "thd")
OPTIONS      = re.compile(r"^\.options .*$", re.MULTILINE)


def test_decks_go_to_gmin_stepping_at_once_unless_newton_first(tmp_path):
    benches.write_all(tmp_path, benches.NODESET)
    for bench in BIQUAD_DECKS:
        text = (tmp_path / f"{bench}.sp").read_text()
        assert OPTIONS.findall(text) == [".options rshunt=1e12 noopiter"], bench
    values = benches.decks(benches.NODESET)["op"] | dict(newton_first=True)
    assert OPTIONS.findall(benches.render("op", values)) == [".options rshunt=1e12"]


def op_log(tmp_path: Path, cell_text: str, newton_first: bool) -> str:
    folder = tmp_path / ("newton" if newton_first else "gmin")
    folder.mkdir()
    values = benches.decks(start_of(cell_text))["op"] | dict(newton_first=newton_first)
    return simulate(folder, benches.render("op", values), cell_text)


def test_both_ways_from_the_start_reach_one_operating_point(tmp_path):
    from taflay.netlist import render
    text = render.render_biquad()
    stepped, direct = (op_log(tmp_path, text, first) for first in (False, True))
    # Newton converges from the schematic's start in tens of iterations, gmin stepping in
    # a thousand or more
    steps = [int(re.search(r"^Total iterations = (\d+)$", log, re.MULTILINE).group(1))
             for log in (stepped, direct)]
    assert steps[0] > 500 and steps[1] < 100
    gmin_op, newton_op = ngspice.figures(stepped), ngspice.figures(direct)
    assert gmin_op["idd_ua"] == pytest.approx(newton_op["idd_ua"], rel=1e-4)
    for n in (1, 2, 3):
        assert gmin_op[f"in{n}_mv"] == pytest.approx(newton_op[f"in{n}_mv"], abs=0.01)


def test_start_names_every_emitter_of_the_schematic():
    from taflay.netlist import render
    start = benches.start(render.render_biquad()).split()
    hbts = spice.flatten(spice.parse(render.render_biquad()), render.TOP)
    emitters = {h.emitter for h in hbts}
    assert len(emitters) == 7  # five sections' tails, ota2's second, two replicas
    assert {f"v({e})={benches.VCM - benches.VBE:.2f}" for e in emitters} <= set(start)


# ------------------------------------------------------------------------------------------
# The decks' start names only nodes of the netlist it is made from
# ------------------------------------------------------------------------------------------
FLAT = (CASES / "start_flat.spice").read_text()


def deck_start(folder: Path, bench: str = "bp") -> str:
    deck = (folder / f"{bench}.sp").read_text()
    return re.search(r"^\.nodeset (.*)$", deck, re.MULTILINE).group(1)


def test_decks_start_from_the_netlist_given(tmp_path):
    case = tmp_path / "flat.spice"
    case.write_text(FLAT)
    assert benches.main([str(case), "--out", str(tmp_path / "decks")]) == 0
    for bench in ("op", "lp", "bp", "tune", "psrr", "psrr_tune", "hp", "bs", "ap",
                  "bias_gain"):
        start = deck_start(tmp_path / "decks", bench)
        assert benches.missing(start, FLAT, inner=False) == [], bench
    # the flat extraction's nets, and no node inside a kit device
    assert "v(xdut.x1_c1)=1.47" in start.split()
    assert "xdut.x0.t" not in start


def test_schematic_decks_keep_the_thermal_nodes(tmp_path):
    from taflay.netlist import render
    case = tmp_path / "biquad.spice"
    case.write_text(render.render_biquad())
    assert benches.main([str(case), "--schematic", "--out", str(tmp_path / "decks")]) == 0
    start = deck_start(tmp_path / "decks", "op")
    assert start == benches.start(render.render_biquad())
    assert "v(xdut.x1.x1.xq1a.t)=0" in start.split()
    assert benches.missing(start, render.render_biquad()) == []


def test_a_start_naming_a_node_the_netlist_lacks_is_found():
    from taflay.netlist import render
    schematic = benches.start(render.render_biquad())
    absent = benches.missing(schematic, FLAT, inner=False)
    assert "xdut.x1.x1.c1" in absent and "xdut.x1.x1.xq1a.t" in absent
    assert benches.missing(benches.NODESET + " v(xdut.x1_c2)=1.0", FLAT) == ["xdut.x1_c2"]


def test_thermal_nodes_exist_only_inside_the_kit_device():
    with_inner = benches.start(FLAT)
    assert "v(xdut.x0.t)=0" in with_inner.split()
    assert benches.missing(with_inner, FLAT) == []
    assert benches.missing(with_inner, FLAT, inner=False) == ["xdut.x0.t"]


@pytest.mark.parametrize("text, says", [
    (None, "No such file"),
    ("* garbled\n.subckt biquad IN1\nR1 IN1\n.ends biquad\n", "not understood"),
    (".subckt biquad A B\nR1 A B 1k\n.ends biquad\n", "no npn13G2"),
])
def test_a_missing_or_garbled_netlist_writes_no_deck(tmp_path, capsys, text, says):
    case = tmp_path / "netlist.spice"
    if text is not None:
        case.write_text(text)
    assert benches.main([str(case), "--out", str(tmp_path / "decks")]) == 1
    assert says in capsys.readouterr().err
    assert not (tmp_path / "decks").exists()


def test_a_nodeset_term_not_understood_fails():
    with pytest.raises(spice.NetlistError, match="not v\\(node\\)=level"):
        benches.missing("v(ib1)=0.8 ib2=0.8", FLAT)


def test_start_levels_of_each_terminal():
    hbts = [spice.Hbt("xq1", "xdut.c1", "in1", "xdut.e1"),
            spice.Hbt("xq2", "vdd", "xdut.n1", "xdut.e1")]
    start = benches.hbt_start(hbts).split()
    emitter = benches.VCM - benches.VBE
    assert start == [f"v(xdut.c1)={emitter + benches.VCE:.2f}", f"v(xdut.e1)={emitter:.2f}",
                     f"v(xdut.n1)={benches.VCM:.2f}"]
