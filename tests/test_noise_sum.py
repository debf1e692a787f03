# ==========================================================================================
# tests/test_noise_sum.py: the noise sum check on a small run folder
# ==========================================================================================
# tests/cases/noise_run holds one device of each kind under biquad and its entries as ngspice
# prints them, each device's own total a wrong figure that the check must leave out.
import math
import re
import shutil
from pathlib import Path

import pytest

from taflay import noise
from taflay.checks import noise_sum

CASE = Path(__file__).with_name("cases") / "noise_run"
ENTRY = re.compile(r"^(onoise_total_\S.*?) = (\S+)$", re.MULTILINE)


def folder(tmp_path: Path, edit=None, name: str = "sources.txt") -> Path:
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    if edit:
        path = run / name
        path.write_text(edit(path.read_text()))
    return run


def scaled(factor: float):
    """The HBT's and the rppd's entries times factor, onoise_total made to agree."""
    def edit(text: str) -> str:
        def scale(match):
            name, value = match.groups()
            if ".x1." in name or ".x2." in name:
                return f"{name} = {float(value) * factor:.6e}"
            return match.group(0)
        text = ENTRY.sub(scale, text)
        total, found = noise_sum.entries(text)
        summed = math.sqrt(sum(v * v for values in found.values() for v in values))
        return re.sub(r"^onoise_total = \S+$", f"onoise_total = {summed:.6e}", text,
                      flags=re.MULTILINE)
    return edit


def bench_of(run: Path) -> float:
    _, rms, _ = noise_sum.shares(run)
    return math.hypot(rms[noise_sum.HBT], rms[noise_sum.RESISTORS])


# ------------------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------------------
def test_case_reads_each_kind(tmp_path):
    total, rms, temp = noise_sum.shares(folder(tmp_path))
    assert temp == 27.0
    assert total == pytest.approx(7.965718e-9, rel=1e-6)
    assert rms["HBT"] == pytest.approx(math.hypot(4.0e-9, 0.5e-9), rel=1e-6)
    assert rms["R1 and R2"] == pytest.approx(3.847e-9, rel=1e-6)
    assert rms["PMOS loads and references"] == pytest.approx(2.806e-9, rel=1e-6)
    assert rms["NMOS tails"] == pytest.approx(math.hypot(2.0e-9, 1.3e-9), rel=1e-6)
    assert rms["NMOS cascodes"] == pytest.approx(0.08e-9, rel=1e-6)
    assert rms["NMOS bias mirrors"] == pytest.approx(4.331e-9, rel=1e-6)
    assert rms["VCAS replicas"] == pytest.approx(0.275e-9, rel=1e-6)
    assert rms["capacitors"] == pytest.approx(1e-12, rel=1e-6)
    assert rms["bench"] == pytest.approx(1e-13, rel=1e-6)


def test_device_totals_are_left_out_whatever_their_order():
    # rfloat1 sorts before rfloat10, which is not one of its sources
    _, found = noise_sum.entries((CASE / "sources.txt").read_text())
    assert "r.xdut.rfloat1" not in found and "r.xdut.rfloat10" not in found
    assert "r.xdut.rfloat1_thermal" in found and "r.xdut.rfloat10_thermal" in found
    assert "q.xdut.x1.qnpn13g2" not in found
    assert len(found["n.xdut.x3.nsg13_hv_pmos_flicker"]) == 2


@pytest.mark.parametrize("nodes", [["x1_x1_e1", "IB1", "VSS"], ["VSS", "IB1", "x1_x1_e1"]])
def test_a_tail_is_a_tail_either_way_round(nodes):
    assert noise_sum.mos_role("sg13_hv_nmos", nodes) == "NMOS tails"


@pytest.mark.parametrize("nodes, role", [
    (["IOUT", "x2_vcas", "x2_x1_c3"], "NMOS cascodes"),
    (["x2_x1_c3", "x2_vcas", "IOUT"], "NMOS cascodes"),
    (["x2_vcas", "x2_vcas", "x2_er"], "VCAS replicas"),
    (["IB4", "IB4", "VSS"], "NMOS bias mirrors"),
    (["VSS", "IB4", "x2_x2_vbpc"], "NMOS bias mirrors"),
    (["VSS", "VSS", "VSS"], "others"),
])
def test_mos_roles(nodes, role):
    assert noise_sum.mos_role("sg13_hv_nmos", nodes) == role


# ------------------------------------------------------------------------------------------
# The verdict
# ------------------------------------------------------------------------------------------
def test_case_passes(tmp_path, capsys):
    assert noise_sum.main([str(folder(tmp_path))]) == 0
    text = capsys.readouterr().out
    assert "within 25 %: pass" in text
    assert f"both {noise.hand_sum(27.0).total * 1e9:.3f} nA" in text


@pytest.mark.parametrize("ratio, passes", [(0.76, True), (0.74, False), (1.24, True),
                                           (1.26, False)])
def test_just_past_the_tolerance(tmp_path, ratio, passes):
    # bench = hand / ratio, so |hand - bench| = |ratio - 1| bench
    hand = noise.hand_sum(27.0).total
    factor = hand / ratio / bench_of(folder(tmp_path / "base"))
    run = folder(tmp_path, scaled(factor))
    assert bench_of(run) == pytest.approx(hand / ratio, rel=1e-5)
    assert (noise_sum.main([str(run)]) == 0) is passes


def test_the_runs_temperature_sets_the_hand_sum(tmp_path, capsys):
    run = folder(tmp_path, lambda t: t.replace(".temp 27", ".temp 0"), "run.sp")
    noise_sum.main([str(run)])
    assert f"both {noise.hand_sum(0.0).total * 1e9:.3f} nA" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["sources.txt", "cells.spice", "run.sp"])
def test_a_missing_file_fails(tmp_path, capsys, name):
    run = folder(tmp_path)
    (run / name).unlink()
    assert noise_sum.main([str(run)]) == 1
    assert "no verdict" in capsys.readouterr().out


@pytest.mark.parametrize("name, edit, message", [
    ("sources.txt", lambda t: t + "onoise_total_q.xdut.x1.qnpn13g2_rb = lots\n",
     "not a number"),
    ("sources.txt", lambda t: t + "Error: no such vector\n", "not 'name = value'"),
    ("sources.txt", lambda t: re.sub(r"^onoise_total = .*\n", "", t, flags=re.M),
     "no onoise_total"),
    ("sources.txt", lambda t: re.sub(r"^onoise_total = \S+", "onoise_total = 2e-8", t,
                                     flags=re.M), "add up"),
    ("sources.txt", lambda t: t + "onoise_total_q.xdut.x99.qnpn13g2_ic = 1e-9\n",
     "no instance x99"),
    ("sources.txt", lambda t: t + "onoise_total_q.xother.x1.q_ic = 1e-9\n", "neither"),
    ("run.sp", lambda t: t.replace(".temp 27\n", ""), "no .temp"),
    ("cells.spice", lambda t: t.replace(".subckt biquad", ".subckt other").replace(
        ".ends biquad", ".ends other"), "no .subckt biquad"),
    ("cells.spice", lambda t: t.replace(".ends biquad\n", ""), "cells.spice"),
])
def test_a_garbled_file_fails(tmp_path, capsys, name, edit, message):
    assert noise_sum.main([str(folder(tmp_path, edit, name))]) == 1
    out = capsys.readouterr().out
    assert message in out and "no verdict" in out


def test_a_mos_short_of_terminals_fails(tmp_path, capsys):
    edit = lambda t: t.replace("X4 x1_x1_e1 IB1 VSS VSS sg13_hv_nmos", "X4 x1_x1_e1 sg13_hv_nmos")
    assert noise_sum.main([str(folder(tmp_path, edit, "cells.spice"))]) == 1
    assert "terminals" in capsys.readouterr().out
