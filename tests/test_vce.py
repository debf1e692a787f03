# ==========================================================================================
# tests/test_vce.py: the VCE check on netlists with known answers
# ==========================================================================================
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from taflay import benches
from taflay.checks import vce
from taflay.netlist import spice
from tests import ngspice

ROOT      = Path(__file__).resolve().parents[1]
CASES     = Path(__file__).with_name("cases")
FIGURE    = re.compile(r"^(\w+)\s*=\s*(\S+)$", re.MULTILINE)
SUMMARY   = re.compile(r"^vce: max (\S+) V at (\S+), min (\S+) V at (\S+)$", re.MULTILINE)
COUNT     = re.compile(r"^vce: checked (\d+) npn13G2, skipped (\d+) dummies$", re.MULTILINE)
TOLERANCE = 1e-3   # V


def run_check(tmp_path, header, netlist, top="biquad"):
    run = ngspice.command("taflay.checks.vce", tmp_path, header, netlist, top)
    return run, dict(FIGURE.findall(run.stdout))


def passed(run, figures):
    assert run.returncode == 0, run.stderr
    high, high_name, low, low_name = SUMMARY.search(run.stdout).groups()
    assert float(high) == float(figures["vce_max_v"])
    assert float(low) == float(figures["vce_min_v"])
    return float(high), high_name, float(low), low_name


# ------------------------------------------------------------------------------------------
# Known voltages
# ------------------------------------------------------------------------------------------
def test_known(tmp_path, header):
    run, figures = run_check(tmp_path, header, CASES / "vce_known.spice")
    high, high_name, low, low_name = passed(run, figures)
    assert high == pytest.approx(0.9, abs=TOLERANCE)
    assert high_name == "x1.xq1"
    assert low == pytest.approx(0.45, abs=TOLERANCE)
    assert low_name == "x1.xq2"
    assert COUNT.search(run.stdout).groups() == ("3", "1")


@pytest.mark.parametrize("case", ["vce_pair_ab", "vce_pair_ba"])
def test_order(tmp_path, header, case):
    run, figures = run_check(tmp_path, header, CASES / f"{case}.spice")
    high, high_name, low, low_name = passed(run, figures)
    assert (high_name, low_name) == ("xqa", "xqb")
    assert high == pytest.approx(0.7, abs=TOLERANCE)
    assert low == pytest.approx(0.5, abs=TOLERANCE)


def test_past_limits(tmp_path, header):
    run, figures = run_check(tmp_path, header, CASES / "vce_limits.spice")
    high, high_name, low, low_name = passed(run, figures)
    assert (high, high_name) == (pytest.approx(1.005, abs=TOLERANCE / 10), "xqh")
    assert (low, low_name) == (pytest.approx(0.295, abs=TOLERANCE / 10), "xql")

    rows = tomllib.loads((ROOT / "signoff" / "biquad.limits.toml").read_text())["spec"]
    rows = {row["name"]: row for row in rows}
    assert high > rows["vce_max"]["max"]
    assert low < rows["vce_min"]["min"]


# ------------------------------------------------------------------------------------------
# Failures print no figure
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("case, top, message", [
    ("absent",           "biquad",   "cannot read the netlist"),
    ("vce_unterminated", "biquad",   "end of netlist inside .subckt biquad"),
    ("vce_few_nodes",    "biquad",   "x1 has 3 nodes, pair has 4 ports"),
    ("vce_none",         "biquad",   "no npn13G2 to check"),
    ("vce_dummies",      "biquad",   "no npn13G2 to check"),
    ("vce_known",        "notthere", "no .subckt notthere"),
])
def test_fails(tmp_path, header, case, top, message):
    run, figures = run_check(tmp_path, header, CASES / f"{case}.spice", top)
    assert run.returncode != 0
    assert figures == {}
    assert message.lower() in run.stderr.lower()
    assert run.stderr.startswith("vce: error: ")
    assert run.stderr.count("\n") == 1  # one line, no traceback


def test_failed_simulation(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib absent.lib hbt_typ\n")
    run, figures = run_check(tmp_path, header, CASES / "vce_known.spice")
    assert run.returncode != 0
    assert figures == {}
    assert "vce: error" in run.stderr


def test_time_out(tmp_path, header, monkeypatch):
    monkeypatch.setattr(vce, "TIMEOUT", 1e-3)
    netlist = (CASES / "vce_known.spice").read_text()
    hbts = spice.flatten(spice.parse(netlist), "biquad")
    text = vce.deck(hbts, "biquad", list(vce.NETS), header, CASES / "vce_known.spice", 3.3,
                    benches.start(netlist))
    with pytest.raises(vce.VceError, match="ran past"):
        vce.simulate(tmp_path, text)


# ------------------------------------------------------------------------------------------
# Ports, values and deck
# ------------------------------------------------------------------------------------------
def test_ports():
    ports = [net.lower() for net in reversed(vce.NETS)]
    assert vce.connect(ports) == list(reversed(vce.NETS))
    with pytest.raises(vce.VceError, match="does not drive: vbias"):
        vce.connect(ports + ["vbias"])
    with pytest.raises(vce.VceError, match="lacks ports the deck drives: IOUT"):
        vce.connect([p for p in ports if p != "iout"])


def test_values():
    hbts = [spice.Hbt("xqa", "a", "b", "c"), spice.Hbt("xqb", "d", "b", "c")]
    assert vce.values("vce0 = 7.0e-01\nvce1 = 5.0e-01\n", hbts) == [0.7, 0.5]
    with pytest.raises(vce.VceError, match="no VCE for xqb"):
        vce.values("vce0 = 7.0e-01\nvce1 = nan\n", hbts)
    with pytest.raises(vce.VceError, match="no VCE for xqb"):
        vce.values("vce0 = 7.0e-01\n", hbts)
    with pytest.raises(vce.VceError, match="printed no VCE"):
        vce.values("Error: no such vector\n", hbts)


def test_deck(tmp_path):
    hbts = [spice.Hbt("xqa", "xdut.c", "vcm", "0")]
    start = benches.NODESET + " " + benches.hbt_start(hbts)
    text = vce.deck(hbts, "biquad", list(vce.NETS), tmp_path / "h", tmp_path / "n", 3.3, start)
    assert f".include {ROOT / 'benches' / 'bias_source.sp'}" in text
    assert "XDUT IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS biquad" in text
    assert "VOUT IOUT VCM  0" in text
    assert ".options rshunt=1e12" in text
    assert "v(in3)=1.65" in text
    assert "let vce0 = v(xdut.c) - 0" in text


# ------------------------------------------------------------------------------------------
# The biquad schematic, against a deck of its own
# ------------------------------------------------------------------------------------------
def test_biquad_against_direct_probes(tmp_path, header):
    """The check's two named devices, read again by a deck that names their nodes itself."""
    from taflay.netlist import render
    netlist = tmp_path / "biquad.spice"
    netlist.write_text(render.render_biquad())
    run, figures = run_check(tmp_path, header, netlist)
    high, high_name, low, low_name = passed(run, figures)
    # five ota pairs of four, ota2's two pairs of eight, two replicas of four
    assert COUNT.search(run.stdout).groups() == ("36", "0")
    # the replica's pair in VDTA2 and VDTA1's section 1, side 2
    assert (high_name, low_name) == ("x2.xqra", "x1.x1.xq2a")

    deck = (tmp_path / "run" / vce.DECK).read_text()
    probes = ("let high = v(xdut.x2.cr) - v(xdut.x2.er)\n"
              "let low = v(xdut.x1.x1.c2) - v(xdut.x1.x1.e1)\nprint high low\n")
    deck = deck[:deck.index("op\n") + 3] + probes + ".endc\n.end\n"
    (tmp_path / "direct").mkdir()
    (tmp_path / "direct" / "direct.sp").write_text(deck)
    vce.spiceinit(tmp_path / "direct")
    out = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=tmp_path / "direct",
                         capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    direct = dict(FIGURE.findall(out.stdout))
    assert float(direct["high"]) == pytest.approx(high, abs=TOLERANCE)
    assert float(direct["low"]) == pytest.approx(low, abs=TOLERANCE)
