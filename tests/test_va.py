# ==========================================================================================
# tests/test_va.py: the Verilog-A model and the va bench
# ==========================================================================================
import math
import re
import subprocess
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from taflay import benches, design, sizing
from taflay.checks import fit, va_compare
from taflay.netlist import render
from tests import ngspice
from tests.test_biquad_benches import bias_sum, hand_supply

ROOT   = Path(__file__).resolve().parents[1]
MODEL  = ROOT / "models" / "biquad.va"
CASE   = Path(__file__).with_name("cases") / "fit" / "biquad.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$", re.MULTILINE)
LINE   = re.compile(r"^va: (\w+) (\w+): passband (\S+) dB, real part (\S+), f0 (\S+) MHz, "
                    r"Q (\S+)$", re.MULTILINE)

# The design's values on the model, in place of the drawn G and C
DESIGN = {"g1": design.G1, "g2": design.G2, "c1": design.C1, "c2": design.C2, "tau": 0.0}

# Eq. (8) written out on the model's defaults with no lag: gm1 = gm2 = 62.1 uS and
# gm4 = 73.2 uS from the bias source, C1 = 86 x 100 fF, C2 = 45 x 100 fF,
# G2 = 1 / (9 x 2911.50 ohm) = 38.163 uS.
# f0 = 62.1 uS / (2 pi sqrt(8.6 pF x 4.5 pF)) = 1.5888 MHz and
# Q = (38.163 / 73.2) sqrt(8.6 / 4.5) = 0.52135 x 1.38243 = 0.72073.
HAND_F0_MHZ = 1.5888
HAND_Q      = 0.72073


def rows() -> dict[str, dict]:
    text = (ROOT / "signoff" / "biquad.toml").read_text()
    return {row["name"]: row for row in tomllib.loads(text)["spec"]}


ROWS = rows()


def inside(row: str, value: float) -> bool:
    r = ROWS[row]
    return r.get("min", -math.inf) <= value <= r.get("max", math.inf)


# ------------------------------------------------------------------------------------------
# Compiled models, once a session
# ------------------------------------------------------------------------------------------
def compile_model(text: str, folder: Path) -> Path:
    source, osdi = folder / "biquad.va", folder / "biquad.osdi"
    source.write_text(text)
    done = subprocess.run(["openvaf", "--target_cpu", "generic", str(source), "-o", str(osdi)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return osdi


def inverted(text: str) -> str:
    """The model with IN1 held near VCM by 1 ohm, its current copied negated into N3, the
    filter node that IN1 was."""
    # OpenVAF collapses a branch of V <+ 0, so a 0 V sense would leave IN1 open.
    head, body = text.split("analog begin", 1)
    assert "electrical N1," in head and "    end\nendmodule" in body, "biquad.va changed shape"
    head = head.replace("electrical N1,", "electrical N1, N3,")
    body = body.replace("IN1", "N3").replace(
        "    end\nendmodule",
        "        I(IN1, VCM) <+ V(IN1, VCM);\n        I(VCM, N3)  <+ -V(IN1, VCM);\n"
        "    end\nendmodule")
    return head + "analog begin" + body


@pytest.fixture(scope="session")
def osdi(tmp_path_factory) -> Path:
    return compile_model(MODEL.read_text(), tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="session")
def osdi_plain(tmp_path_factory) -> Path:
    """The model with no lag by default, eqs. (2) to (7) alone."""
    text = MODEL.read_text()
    line = re.search(r"parameter real tau\s*= (\S+)", text)
    assert line, "biquad.va changed shape"
    return compile_model(text.replace(line.group(0), line.group(0).replace(line.group(1),
                                                                           "0.0")),
                         tmp_path_factory.mktemp("plain"))


@pytest.fixture(scope="session")
def osdi_inverted(tmp_path_factory) -> Path:
    return compile_model(inverted(MODEL.read_text()), tmp_path_factory.mktemp("inverted"))


def bench(folder: Path, name: str, osdi: Path, parameters=None) -> dict[str, float]:
    """One of the biquad's benches on the model, with `parameters` over its defaults, as
    signoff fills it at tt."""
    benches.write_all(folder, benches.NODESET)
    deck = (folder / f"{name}.sp").read_text()
    deck = deck.replace("{vdd}", "3.3").replace("$ROOT", str(ROOT))
    (folder / "cell.sp").write_text(va_compare.wrapper(parameters))
    deck = deck.replace(".control", f"{ngspice.header('tt', 27)}\n.include cell.sp\n"
                                    f".control\npre_osdi {osdi}", 1)
    return ngspice.run(folder, deck)


def eq8(scale_c: float = 1.0) -> tuple[float, float]:
    c1, c2 = design.C1 * scale_c, design.C2 * scale_c
    return (design.f0(design.GM1, design.GM2, c1, c2) / 1e6,
            design.q(design.GM1, design.GM2, design.GM4, design.G2, c1, c2))


# ------------------------------------------------------------------------------------------
# The model on the benches, the design's values
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("scale", [1.0, 1.1, 0.9])
def test_bp_reads_eq8(tmp_path, osdi, scale):
    values = DESIGN | {"c1": design.C1 * scale, "c2": design.C2 * scale}
    f = bench(tmp_path, "bp", osdi, values)
    f0, q = eq8(scale)
    assert f["f0_mhz"] == pytest.approx(f0, rel=0.01)
    assert f["q"] == pytest.approx(q, rel=0.01)


@pytest.mark.parametrize("name, row", [("lp", "lp_gain_ratio"), ("hp", "hp_gain_ratio")])
def test_lp_and_hp_ratios_are_plus_one(tmp_path, osdi, name, row):
    f = bench(tmp_path, name, osdi, DESIGN)
    assert f["ratio"] == pytest.approx(1.0, abs=0.01)
    assert inside(row, f["ratio"])


def test_bp_on_the_defaults_reads_the_hand_values(tmp_path, osdi):
    g2 = 1 / (9 * sizing.rppd_ohms(1.0, 11.06))
    c1, c2 = 86 * 100e-15, 45 * 100e-15
    f0 = design.GM1 / (2 * math.pi * math.sqrt(c1 * c2)) / 1e6
    q = g2 / design.GM4 * math.sqrt(c1 / c2)
    assert (f0, q) == (pytest.approx(HAND_F0_MHZ, abs=1e-4), pytest.approx(HAND_Q, abs=1e-5))

    f = bench(tmp_path, "bp", osdi, {"tau": 0.0})
    assert f["f0_mhz"] == pytest.approx(HAND_F0_MHZ, rel=0.01)
    assert f["q"] == pytest.approx(HAND_Q, rel=0.01)


def test_the_lag_raises_the_hp_passband(tmp_path, osdi):
    # eqs. (2) to (7) give 1 at 20 MHz; the sections' lag lifts it as the extracted biquad's
    plain = bench(tmp_path / "plain", "hp", osdi, {"tau": 0.0})
    lagged = bench(tmp_path / "lagged", "hp", osdi)
    assert plain["gain_db"] == pytest.approx(0.0, abs=0.02)
    assert 0.1 < lagged["gain_db"] < 0.5


def test_supply_is_the_schematic_budget_less_the_bias(tmp_path, osdi):
    # the op bench counts the bias source's draw too
    f = bench(tmp_path, "op", osdi)
    assert f["idd_ua"] == pytest.approx(hand_supply(), rel=1e-3)
    assert render.supply_current() * 1e6 == pytest.approx(hand_supply() - bias_sum(), rel=1e-9)


# ------------------------------------------------------------------------------------------
# IN1 inverted
# ------------------------------------------------------------------------------------------
def test_inverted_in1_fails_the_hp_ratio(tmp_path, osdi_inverted):
    f = bench(tmp_path, "hp", osdi_inverted, DESIGN)
    assert f["ratio"] == pytest.approx(-1.0, abs=0.01)
    assert not inside("hp_gain_ratio", f["ratio"])


# ------------------------------------------------------------------------------------------
# The va bench on a stand-in for the extracted biquad
# ------------------------------------------------------------------------------------------
# tests/cases/fit/biquad.spice: kit pairs on ideal tails, the drawn R chains and C units
def va(tmp_path, header, osdi, netlist=CASE):
    run = ngspice.command("taflay.checks.va_compare", tmp_path, header, netlist,
                          args=("--osdi", str(osdi)))
    return run, {name: float(value) for name, value in FIGURE.findall(run.stdout)}


def test_va_on_the_case(tmp_path, header, osdi_plain):
    run, f = va(tmp_path, header, osdi_plain)
    assert run.returncode == 0, run.stderr
    lines = {(kind, name): [float(v) for v in rest] for kind, name, *rest in
             LINE.findall(run.stdout)}
    assert len(lines) == 6

    # the model's fits against the hand values
    for kind in fit.RESPONSES:
        _, _, f0, q = lines[(kind, "model")]
        assert f0 == pytest.approx(HAND_F0_MHZ, rel=0.005), kind
        assert q == pytest.approx(HAND_Q, rel=0.005), kind

    # the figures from the lines, which are rounded
    db = max(abs(lines[(k, "model")][0] - lines[(k, "extracted")][0]) for k in fit.RESPONSES)
    f0_err = max(abs(lines[(k, "model")][2] / lines[(k, "extracted")][2] - 1)
                 for k in fit.RESPONSES) * 100
    q_err = max(abs(lines[(k, "model")][3] / lines[(k, "extracted")][3] - 1)
                for k in fit.RESPONSES) * 100
    assert f["passband_db"] == pytest.approx(db, abs=2e-4)
    assert f["f0_err_pct"] == pytest.approx(f0_err, abs=2e-3)
    assert f["q_err_pct"] == pytest.approx(q_err, abs=2e-3)
    assert f["sense"] == 3
    assert 0 < f["model_s"] < f["extracted_s"]


def test_va_with_in1_inverted_loses_the_hp_sense(tmp_path, header, osdi_inverted):
    run, f = va(tmp_path, header, osdi_inverted)
    assert run.returncode == 0, run.stderr
    assert f["sense"] == 2
    assert not inside("va_sense", f["sense"])


@pytest.mark.parametrize("kind", ["missing", "empty"])
def test_va_without_a_model_fails(tmp_path, header, kind):
    osdi = tmp_path / "biquad.osdi"
    if kind == "empty":
        osdi.write_text("")
    run, f = va(tmp_path, header, osdi)
    assert run.returncode != 0
    assert f"no compiled model at {osdi}" in run.stderr
    assert not f


def test_va_fails_when_a_simulation_fails(tmp_path, header, osdi):
    # a device model that no library holds
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace(".ends biquad", "QX IN1 IN2 VSS nomodel\n"
                                                                ".ends biquad"))
    run, f = va(tmp_path, header, osdi, broken)
    assert run.returncode != 0
    assert "va: error:" in run.stderr
    assert not f


# ------------------------------------------------------------------------------------------
# The bench's arithmetic on second-order sweeps
# ------------------------------------------------------------------------------------------
FREQUENCY = 10 ** np.linspace(4, 8, 4 * fit.POINTS + 1)
SIGNS     = {"lp": 1, "bp": -1, "hp": 1}   # BP inverting, as eq. (3)


def sweeps(f0: float = 1.6e6, q: float = 0.7, gain: float = 1.0,
           signs: dict[str, int] | None = None) -> dict[str, dict[str, np.ndarray]]:
    """Eq. (7)'s LP, BP and HP responses on the bench's grid."""
    signs = SIGNS | (signs or {})
    s = 2j * math.pi * FREQUENCY
    return {kind: {"frequency": FREQUENCY,
                   "i(vout)": signs[kind] * gain * fit.model(kind, s, 2 * math.pi * f0, q)}
            for kind in fit.RESPONSES}


def report(model: dict, extracted: dict) -> dict[str, float]:
    runs = {"model": va_compare.Run(model, 0.1), "extracted": va_compare.Run(extracted, 2.0)}
    lines = va_compare.report(runs)
    return {name: float(value) for name, value in FIGURE.findall("\n".join(lines))}


def test_a_model_alike_reads_nil():
    f = report(sweeps(), sweeps())
    assert (f["passband_db"], f["f0_err_pct"], f["q_err_pct"], f["sense"]) == (0, 0, 0, 3)
    assert (f["model_s"], f["extracted_s"]) == (0.1, 2.0)


@pytest.mark.parametrize("gain", [1.06, 1 / 1.06])
def test_passband_both_orders(gain):
    # 20 log10(1.06) = 0.5061 dB, past va_passband's 0.5
    f = report(sweeps(gain=gain), sweeps())
    assert f["passband_db"] == pytest.approx(0.5061, abs=1e-4)
    assert not inside("va_passband", f["passband_db"])
    f = report(sweeps(gain=gain ** 0.9), sweeps())
    assert inside("va_passband", f["passband_db"])


def test_passband_takes_the_worst_response():
    model = sweeps()
    model["hp"] = {"frequency": FREQUENCY, "i(vout)": 1.03 * model["hp"]["i(vout)"]}
    f = report(model, sweeps())
    assert f["passband_db"] == pytest.approx(20 * math.log10(1.03), abs=1e-4)


@pytest.mark.parametrize("lp, hp", [(1.03, 1.05), (1.05, 1.03)])
def test_passband_takes_the_greater_of_two_in_either_order(lp, hp):
    model = sweeps()
    for kind, gain in (("lp", lp), ("hp", hp)):
        model[kind] = {"frequency": FREQUENCY, "i(vout)": gain * model[kind]["i(vout)"]}
    f = report(model, sweeps())
    assert f["passband_db"] == pytest.approx(20 * math.log10(1.05), abs=1e-4)


@pytest.mark.parametrize("lp, hp", [(1.02, 1.04), (1.04, 1.02)])
def test_f0_takes_the_greater_of_two_in_either_order(lp, hp):
    model = sweeps()
    model["lp"] = sweeps(f0=1.6e6 * lp)["lp"]
    model["hp"] = sweeps(f0=1.6e6 * hp)["hp"]
    f = report(model, sweeps())
    assert f["f0_err_pct"] == pytest.approx(4.0, abs=0.01)


def test_hp_is_read_at_20_mhz_between_sweep_points():
    data = sweeps()["hp"]
    assert not np.any(np.isclose(FREQUENCY, va_compare.HP_AT, rtol=1e-6))
    hand = fit.model("hp", np.array([2j * math.pi * va_compare.HP_AT]), 2 * math.pi * 1.6e6,
                     0.7)[0]
    assert va_compare.at(data, va_compare.HP_AT) == pytest.approx(hand, abs=2e-5)


@pytest.mark.parametrize("factor", [1.0502, 1 / 1.0502])
def test_f0_both_orders(factor):
    # model above and below: 5.02 % and 4.78 % of the extracted f0
    f = report(sweeps(f0=1.6e6 * factor), sweeps())
    assert f["f0_err_pct"] == pytest.approx(abs(factor - 1) * 100, abs=0.01)
    assert f["q_err_pct"] == pytest.approx(0, abs=0.01)
    assert inside("va_f0_err", f["f0_err_pct"]) == (factor < 1)


@pytest.mark.parametrize("factor", [1.1002, 1 / 1.1002])
def test_q_both_orders(factor):
    f = report(sweeps(q=0.7 * factor), sweeps())
    assert f["q_err_pct"] == pytest.approx(abs(factor - 1) * 100, abs=0.01)
    assert inside("va_q_err", f["q_err_pct"]) == (factor < 1)


@pytest.mark.parametrize("kind", ["lp", "bp", "hp"])
def test_one_inverted_response_is_past_va_sense(kind):
    f = report(sweeps(signs={kind: -SIGNS[kind]}), sweeps())
    assert f["sense"] == 2
    assert not inside("va_sense", f["sense"])
    assert f["passband_db"] == pytest.approx(0, abs=1e-6)


def test_a_bp_peak_at_the_sweep_end_fails():
    falling = sweeps()
    falling["bp"] = {"frequency": FREQUENCY, "i(vout)": np.linspace(2, 1, len(FREQUENCY)) + 0j}
    with pytest.raises(va_compare.VaError, match="peak lies at the sweep's end"):
        report(falling, sweeps())


@pytest.mark.parametrize("text, says", [
    (None, "no sweep va_model_lp.dat"),
    ("frequency i(vout) i(vout)\n1e4 1.0 0.0\n2e4 one 0.0\n", "line 3"),
    ("frequency v(x) v(x)\n1e4 1.0 0.0\n2e4 1.0 0.0\n", "no vector i(vout)"),
])
def test_a_missing_or_garbled_sweep_fails(tmp_path, text, says):
    good = "frequency i(vout) i(vout)\n1e4 1.0 0.0\n2e4 1.0 0.0\n"
    for kind in fit.RESPONSES:
        (tmp_path / f"va_model_{kind}.dat").write_text(good)
    if text is None:
        (tmp_path / "va_model_lp.dat").unlink()
    else:
        (tmp_path / "va_model_lp.dat").write_text(text)
    with pytest.raises(va_compare.VaError, match=re.escape(says)):
        va_compare.sweeps(tmp_path, "model")


# ------------------------------------------------------------------------------------------
# The rendered model carries design.py's and sizing.py's numbers
# ------------------------------------------------------------------------------------------
def parameter(text: str, name: str) -> float:
    match = re.search(rf"^\s*(?:local)?param(?:eter)? real {name}\s*=\s*(\S+)", text,
                      re.MULTILINE)
    assert match, f"no parameter {name}"
    return float(match.group(1).rstrip(";"))


def test_the_committed_model_is_generated():
    assert MODEL.read_text().splitlines()[0] == \
        "// generated by taflay.netlist.render from biquad.va.j2; do not edit"


def test_the_model_holds_the_drawn_values():
    text = render.render_model()
    drawn = {"g1":  1 / (5 * sizing.rppd_ohms(1.0, 9.85)),
             "g2":  1 / (9 * sizing.rppd_ohms(1.0, 11.06)),
             "c1":  86 * 100e-15,
             "c2":  45 * 100e-15,
             "idd": (hand_supply() - bias_sum()) * 1e-6}
    for name, value in drawn.items():
        assert parameter(text, name) == pytest.approx(value, rel=1e-6, abs=0), name
    assert parameter(text, "tau") == design.EXCESS_DELAY
    assert parameter(text, "ideality") == design.IDEALITY
    assert parameter(text, "k_over_q") == design.K_OVER_Q
    assert [parameter(text, f"ratio{n}") for n in range(1, 5)] == [4, 4, 4, 4]


@pytest.mark.parametrize("change, name, value", [
    (lambda m: m.setattr(design, "IDEALITY", 0.95), "ideality", 0.95),
    (lambda m: m.setitem(design.TAIL_RATIO, "gm4", 8), "ratio4", 8),
    (lambda m: m.setattr(sizing, "CAPACITORS", replace(sizing.CAPACITORS, units1=90)), "c1",
     9.0e-12),
    (lambda m: m.setattr(sizing, "CAPACITORS", replace(sizing.CAPACITORS, unit_ff=50)), "c2",
     2.25e-12),
    (lambda m: m.setitem(sizing.SEGMENTED, "R2", replace(sizing.SEGMENTED["R2"], segments=8)),
     "g2", 1 / (8 * sizing.rppd_ohms(1.0, 11.06))),
])
def test_a_changed_constant_shows_in_the_model(monkeypatch, change, name, value):
    before = render.render_model()
    change(monkeypatch)
    after = render.render_model()
    assert parameter(after, name) == pytest.approx(value, rel=1e-6, abs=0)
    assert parameter(before, name) != pytest.approx(value, rel=1e-6, abs=0)


def test_a_changed_tail_moves_the_supply(monkeypatch):
    # gm1 keeps its gm on a 1:8 tail with half the IB: its tail, PMOS reference and VDTA1's
    # replica go from 4 + 1 + 1.5 = 6.5 IB to (8 + 1 + 1.5) IB / 2 = 5.25 IB
    ib = design.bias("gm1", 27.0)
    before = parameter(render.render_model(), "idd")
    monkeypatch.setitem(design.TAIL_RATIO, "gm1", 8)
    after = parameter(render.render_model(), "idd")
    assert after - before == pytest.approx(-1.25 * ib, rel=1e-5, abs=0)
