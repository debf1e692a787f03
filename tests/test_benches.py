# ==========================================================================================
# tests/test_benches.py: the benches on behavioural cells with known answers
# ==========================================================================================
import math
import re
import subprocess
from pathlib import Path

import pytest

from taflay import benches

CASES = Path(__file__).with_name("cases")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


def run_bench(tmp_path, name, cell_text):
    """Render the bench, feed it 3.3 V as signoff would, add the cell, run ngspice."""
    benches.write_all(tmp_path, benches.NODESET)
    text = (tmp_path / f"{name}.sp").read_text().replace("{vdd}", "3.3")
    (tmp_path / "cell.sp").write_text(cell_text)
    text = text.replace(".control", ".include cell.sp\n.control", 1)
    (tmp_path / "run.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    figures = {}
    for line in out.stdout.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    assert out.returncode == 0, out.stdout + out.stderr
    return figures


def ota_cell(gm="62.1u", tau="0.5n", sense=+1):
    text = (CASES / "ideal_ota.sp").read_text()
    text = text.replace(".param gm=62.1u tau=0.5n", f".param gm={gm} tau={tau}")
    if sense < 0:  # OP taken from the other side: it sinks instead of injecting
        text = text.replace("GOP VSS OP Y VSS", "GOP OP VSS Y VSS")
    return text


def test_gm_and_delay_of_a_known_section(tmp_path):
    f = run_bench(tmp_path, "ota", ota_cell())
    assert f["gm_us"] == pytest.approx(62.1, rel=1e-3)
    w = 2 * math.pi * 4e6
    assert f["delay_ns"] == pytest.approx(math.atan(w * 0.5e-9) / w * 1e9, rel=1e-3)
    assert f["offset_na"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("gm", [58.9, 65.3])
def test_gm_just_past_the_row_is_printed_as_is(tmp_path, gm):
    # 58.9 and 65.3 uS lie just past ota_gm's 58.995..65.205: printed, not clipped
    f = run_bench(tmp_path, "ota", ota_cell(gm=f"{gm}u"))
    assert f["gm_us"] == pytest.approx(gm, rel=1e-4)
    assert not 58.995 <= f["gm_us"] <= 65.205


def test_delay_just_past_the_row_is_printed_as_is(tmp_path):
    # a 1.11 ns pole lags 1.1097 ns at 4 MHz, just past ota_delay's 1.1 ns
    f = run_bench(tmp_path, "ota", ota_cell(tau="1.11n"))
    w = 2 * math.pi * 4e6
    assert f["delay_ns"] == pytest.approx(math.atan(w * 1.11e-9) / w * 1e9, rel=1e-4)
    assert f["delay_ns"] > 1.1


def test_delay_doubles_with_tau(tmp_path):
    a = run_bench(tmp_path, "ota", ota_cell(tau="0.5n"))["delay_ns"]
    b = run_bench(tmp_path, "ota", ota_cell(tau="1n"))["delay_ns"]
    assert b / a == pytest.approx(2.0, rel=2e-3)


def test_op_sense_is_signed(tmp_path):
    # an output from the wrong side reads negative and fails ota_gm
    f = run_bench(tmp_path, "ota", ota_cell(sense=-1))
    assert f["gm_us"] == pytest.approx(-62.1, rel=1e-3)


def ota2_cell(k, on2_sense=+1):
    text = (CASES / "ideal_ota2.sp").read_text().replace("k=0.9", f"k={k}")
    if on2_sense < 0:  # ON2 taken from pair B's side 2
        text = text.replace("GON2 ON2 VSS", "GON2 VSS ON2")
    return text


@pytest.mark.parametrize("k", [0.9, 1.1, 0.944, 1.0595])
def test_ratio_is_on2_over_on1(tmp_path, k):
    # 0.944 and 1.0595 lie just past ota_ratio's 0.9441..1.0593
    f = run_bench(tmp_path, "ota2", ota2_cell(k))
    assert f["ratio"] == pytest.approx(k, rel=1e-5)
    assert not 0.9441 <= f["ratio"] <= 1.0593
    assert f["gm_on1_us"] == pytest.approx(76.9, rel=1e-3)


def test_ratio_is_signed(tmp_path):
    f = run_bench(tmp_path, "ota2", ota2_cell(1.0, on2_sense=-1))
    assert f["ratio"] == pytest.approx(-1.0, rel=1e-4)




@pytest.mark.parametrize("k", [4, 3.95, 4.05])
def test_mirror_ratio(tmp_path, k):
    # 3.95 and 4.05 lie just past mirror_ratio's 3.96..4.04: printed as they are
    cell = (CASES / "ideal_mirror.sp").read_text().replace("k=4", f"k={k}")
    assert run_bench(tmp_path, "mirror", cell)["ratio"] == pytest.approx(k, rel=1e-6)


@pytest.mark.parametrize("k1, k2", [(0.6, 0.4), (0.4, 0.6), (0.5, 0.5),
                                    (0.5025, 0.4975), (0.4975, 0.5025)])
def test_pair_balance_both_orders(tmp_path, k1, k2):
    # the last two lie just past pair_balance's 0.99..1.01, one each way
    cell = (CASES / "ideal_pair.sp").read_text().replace("k1=0.5 k2=0.5", f"k1={k1} k2={k2}")
    f = run_bench(tmp_path, "pair", cell)
    assert f["balance"] == pytest.approx(k1 / k2, rel=1e-6)
    assert f["ic_ua"] == pytest.approx(6.4, rel=1e-6)


@pytest.mark.parametrize("bench, cell", [("ota", "ota"), ("ota2", "ota2"),
                                         ("mirror", "mirror_n14"), ("pair", "hbt_pair_d2")])
@pytest.mark.parametrize("text", ["* no subcircuit here\n", "* garbled\n.subckt {cell} X\n"])
def test_a_missing_or_garbled_cell_fails(tmp_path, bench, cell, text):
    with pytest.raises(AssertionError):
        run_bench(tmp_path, bench, text.format(cell=cell))


# ------------------------------------------------------------------------------------------
# A study's configuration
# ------------------------------------------------------------------------------------------
def test_study_config_runs_each_deck_on_the_signed_off_biquad(tmp_path):
    import tomllib

    decks = {"one": benches.ROOT / "build" / "x" / "one.sp", "two": Path("build/x/two.sp")}
    table = tomllib.loads(benches.study_config("probe", decks, "tests/test_benches.py"))
    signed = next(c for c in tomllib.loads(benches.CONFIG.read_text())["cell"]
                  if c["name"] == "biquad")
    assert table["cell"] == [signed]
    assert [(b["name"], b["deck"], b["cell"]) for b in table["bench"]] == [
        ("one", "build/x/one.sp", "biquad"), ("two", "build/x/two.sp", "biquad")]
    path = tmp_path / "probe.toml"
    path.write_text(benches.study_config("probe", decks, "tests/test_benches.py"))
    out = subprocess.run(["signoff", "validate", str(path)], cwd=benches.ROOT,
                         capture_output=True, text=True, timeout=60)
    assert out.returncode == 0, out.stdout + out.stderr


def test_study_config_without_decks_fails():
    with pytest.raises(ValueError, match="no deck"):
        benches.study_config("probe", {}, "tests/test_benches.py")


# ------------------------------------------------------------------------------------------
# The tables of the responses and bias gains
# ------------------------------------------------------------------------------------------
def test_bode_drives_each_sweeps_sources_alone():
    deck = benches.bode(benches.NODESET, 50, "tests/test_benches.py")
    assert "generated by tests/test_benches.py from bode.sp.j2" in deck.splitlines()[0]
    blocks = deck.split(".control", 1)[1].split("\n* ")[1:]
    sweeps = benches.BODE_RESPONSES | benches.BODE_BIAS
    assert [block.split("\n", 1)[0] for block in blocks] == list(sweeps)
    for block, (name, sources) in zip(blocks, sweeps.items()):
        driven = re.findall(r"^alter (\S+) acmag = 1$", block, re.MULTILINE)
        assert sorted(driven) == sorted(sources), name
        assert f"wrdata {name}.txt i(vout)" in block
