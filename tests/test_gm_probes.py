# ==========================================================================================
# tests/test_gm_probes.py: the section's gm from its four devices' gm probes
# ==========================================================================================
# g1 g2 / (g1 + g2), with g1 and g2 the sums of each side's devices, is a second computation
# of the ota bench's gm_us at tt on the kit's models.
import pytest

from taflay import benches
from taflay.netlist import render
from tests import ngspice

PROBES = ["xq1a", "xq1b", "xq2a", "xq2b"]


def test_four_probes_give_the_bench_gm(tmp_path):
    decks = benches.write_all(tmp_path, benches.NODESET)
    deck = [p for p in decks if p.stem == "ota"][0].read_text()
    probes = "\n".join(f"let g_{p} = @q.xdut.{p}.qnpn13g2[gm]\nprint g_{p}" for p in PROBES)
    deck = deck.replace("{vdd}", "3.3").replace(
        ".control", ngspice.header() + "\n.include ota.spice\n.control", 1)
    deck = deck.replace("print offset_na", "print offset_na\n" + probes, 1)
    (tmp_path / "ota.spice").write_text(render.render("ota"))
    f = ngspice.run(tmp_path, deck)
    g1 = f["g_xq1a"] + f["g_xq1b"]
    g2 = f["g_xq2a"] + f["g_xq2b"]
    assert all(f[f"g_{p}"] > 0 for p in PROBES)
    # the sides carry equal current at zero input: each device a quarter of the section's 4 gm
    assert g1 == pytest.approx(g2, rel=0.01)
    section_us = g1 * g2 / (g1 + g2) * 1e6
    assert f["gm_us"] == pytest.approx(section_us, rel=0.02)
    # and not half or double of it, as one device a side read as the section would give
    assert f["gm_us"] / (f["g_xq1a"] * 1e6) == pytest.approx(1.0, rel=0.05)
