# ==========================================================================================
# tests/test_faults.py: each planted fault applies and keeps its views consistent
# ==========================================================================================
import os
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def patched(tmp_path: Path, fault: str) -> Path:
    """A copy of the package with the fault's patch applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "taflay", copy / "taflay",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests", copy / "tests", ignore=shutil.ignore_patterns("__pycache__"))
    out = subprocess.run(["patch", "-p1", "--forward", "-i", str(FAULTS / f"{fault}.patch")],
                         cwd=copy, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout + out.stderr
    return copy


def run(copy: Path, code: str) -> str:
    out = subprocess.run([sys.executable, "-c", textwrap.dedent(code)], cwd=copy,
                         capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    assert out.returncode == 0, out.stdout + out.stderr
    return out.stdout


@pytest.mark.parametrize("fault", sorted(p.stem for p in FAULTS.glob("*.patch")))
def test_patch_says_it_is_a_deliberate_test_bug(fault):
    assert (FAULTS / f"{fault}.patch").read_text().lower().startswith("deliberate test bug")


def test_cascode_removed_drops_one_cascode_in_both_views(tmp_path):
    copy = patched(tmp_path, "cascode_removed")
    out = run(copy, """
        from taflay.netlist import render
        from taflay.layout.blocks import ota
        from tests.test_ota_layout import kit_devices, layout_devices
        text = render.render("ota")
        print("cascodes", sum(l.startswith("XMC") for l in text.splitlines()))
        print("q1a", next(l for l in text.splitlines() if l.startswith("XQ1A")).split()[1])
        print("views", layout_devices(ota.build("ota")) == kit_devices(text))
    """)
    assert out.split("\n")[:3] == ["cascodes 1", "q1a ON", "views True"]


def test_clean_design_keeps_both_cascodes():
    from taflay.netlist import render
    text = render.render("ota")
    assert sum(l.startswith("XMC") for l in text.splitlines()) == 2


def test_gm4_tail_doubled_patches_gm4_alone(tmp_path):
    copy = patched(tmp_path, "gm4_tail_doubled")
    out = run(copy, """
        from taflay import design
        from taflay.netlist import render
        text = render.render_biquad()
        print("sections", [render.section_cell(s) for s in render.SECTIONS])
        print("tails", sorted(l.split()[-1] for l in text.splitlines() if l.startswith("XMT")))
        print("q", round(design.q(gm4=2 * design.GM4), 4))
        t8 = render.render("ota", 8)
        print("loads", sum(l.startswith("XML") and not l.startswith("XMLC") for l in t8.splitlines()))
    """)
    # each of ota_t8's two loads is four units of IB, IT/2 of its doubled tail
    assert out.split("\n")[:4] == [
        "sections ['ota', 'ota', 'ota2', 'ota_t8']",
        "tails ['m=4', 'm=4', 'm=4', 'm=8']",
        "q 0.3528",
        "loads 8",
    ]


def test_clean_design_has_no_patched_cell():
    from taflay.netlist import render
    text = render.render_biquad()
    assert "ota_t8" not in text
    assert all(l.split()[-1] == "m=4" for l in text.splitlines() if l.startswith("XMT"))


# ------------------------------------------------------------------------------------------
# Layout faults on the biquad
# ------------------------------------------------------------------------------------------

def test_mirror_output_open_drops_one_via_of_ota2s_tail(tmp_path):
    code = """
        from taflay.layout.blocks import ota
        for base in ("ota", "ota2"):
            tail = next(c for c in ota.build(base).children if c.name.endswith("_tail"))
            print(base, tail.tcl.count("paint via2"))
    """
    clean = run(ROOT, code).split()
    faulty = run(patched(tmp_path, "mirror_output_open"), code).split()
    assert faulty[1] == clean[1] and int(faulty[3]) == int(clean[3]) - 1


def test_zplus_short_joins_n1_and_vcm_on_metal1(tmp_path):
    code = """
        from taflay.layout.blocks import biquad
        cell = biquad.build()
        x = {n: biquad.tcl.snap(cell.children[0].width + biquad.CH_EDGE
                                + biquad.CHANNEL.index(n) * biquad.CH_PITCH)
             for n in ("VCM", "N1")}
        lines = cell.tcl.splitlines()
        bars = [b for b, p in zip(lines, lines[1:]) if p == "paint metal1"
                and float(b.split()[1]) < x["VCM"] < x["N1"] < float(b.split()[3])]
        print(len(bars))
    """
    # the rails and the array's ring span the channel too
    clean = int(run(ROOT, code))
    assert int(run(patched(tmp_path, "zplus_short"), code)) == clean + 1


def test_metal_spacing_cut_puts_the_vdtas_0_1_um_over_the_vss_rail(tmp_path):
    code = """
        import re
        from taflay.layout.blocks import biquad
        cell = biquad.build()
        y_v = float(re.search(r"box \\S+ (\\S+) .*\\ngetcell vdta2 ", cell.tcl).group(1))
        rail = next(r for r in cell.pins["VSS"] if r.layer == "metal1")
        print(round(y_v - rail.y1, 3))
    """
    assert run(ROOT, code).split() == ["1.0"]
    assert run(patched(tmp_path, "metal_spacing_cut"), code).split() == ["0.1"]


def test_guard_ring_deleted_drops_vdta1s_replica_well_alone(tmp_path):
    code = """
        from taflay.layout.blocks import vdta
        for name in ("vdta1", "vdta2"):
            band = vdta.band(f"{name}_rep", 80.0)
            print(name, band.tcl.count("identify XWELL"), band.tcl.count("identify XSUB"))
    """
    assert run(ROOT, code).split() == ["vdta1", "1", "1", "vdta2", "1", "1"]
    assert run(patched(tmp_path, "guard_ring_deleted"), code).split() == [
        "vdta1", "0", "1", "vdta2", "1", "1"]
