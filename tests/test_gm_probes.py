"""DR-4: the section's gm from its four devices' gm probes, g1 g2 / (g1 + g2) with g1, g2 the
sums of each side (architecture 3.1), agrees with the ota bench's measured gm at tt. A second
computation of ota.gm_us, on the kit's models."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from taflay import benches
from taflay.netlist import render

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
FIGURE = re.compile(r"^(\S+)\s*=\s*(\S+)$")
PROBES = ["xq1a", "xq1b", "xq2a", "xq2b"]


def test_four_probes_give_the_bench_gm(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: no kit to simulate with"
    assert (KIT / ".spiceinit").exists(), "the kit's .spiceinit is missing"
    shutil.copy(KIT / ".spiceinit", tmp_path / ".spiceinit")
    deck = [p for p in benches.write_all(tmp_path) if p.stem == "ota"][0].read_text()
    models = "\n".join([
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        ".temp 27",
    ])
    probes = "\n".join(f"let g_{p} = @q.xdut.{p}.qnpn13g2[gm]\nprint g_{p}" for p in PROBES)
    deck = deck.replace("{vdd}", "3.3").replace(".control", models + "\n.include ota.spice\n.control", 1)
    deck = deck.replace("print offset_na", "print offset_na\n" + probes, 1)
    (tmp_path / "ota.spice").write_text(render.render("ota"))
    (tmp_path / "run.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300, env=env)
    assert out.returncode == 0, out.stdout[-2000:] + out.stderr[-2000:]
    f = {m.group(1): float(m.group(2)) for m in
         (FIGURE.match(l.strip()) for l in out.stdout.splitlines()) if m}
    g1 = f["g_xq1a"] + f["g_xq1b"]
    g2 = f["g_xq2a"] + f["g_xq2b"]
    assert all(f[f"g_{p}"] > 0 for p in PROBES)
    # the sides carry equal current at zero input: each device a quarter of the section's 4 gm
    assert g1 == pytest.approx(g2, rel=0.01)
    section_us = g1 * g2 / (g1 + g2) * 1e6
    assert f["gm_us"] == pytest.approx(section_us, rel=0.02)
    # and not half or double of it (the DR-4 trap: one device per side read as the section)
    assert f["gm_us"] / (f["g_xq1a"] * 1e6) == pytest.approx(1.0, rel=0.05)
