# ==========================================================================================
# tests/test_corners_mc_gm.py: the gm spread script's reading and sums
# ==========================================================================================
import importlib.util
import math
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "doc" / "studies" / "corners_mc_gm.py"
SPEC = importlib.util.spec_from_file_location("corners_mc_gm", PATH)
gm = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gm)

# A sample's figures as the fit bench prints them
GOOD = {"gm1_us": 60.0, "gm2_us": 60.0, "gm3a_us": 75.0, "gm3b_us": 75.0, "gm4_us": 70.0,
        "g1_us": 77.0, "g2_us": 39.0}


def printed(values: dict[str, float], extra: str = "") -> str:
    return "".join(f"{name} = {value}\n" for name, value in values.items()) + extra


def test_figures_are_read():
    assert gm.figures(printed(GOOD, "lp_q = 0.7\nfit: band 1 to 2 MHz\n")) == GOOD


@pytest.mark.parametrize("change, message", [
    ({"gm4_us": None}, "no gm4_us"),
    ({"gm2_us": "6x.0"}, "not a number"),
    ({"gm1_us": "nan"}, "not a positive value"),
    ({"g2_us": 0.0}, "not a positive value"),
])
def test_a_missing_or_garbled_figure_fails_its_sample(change, message):
    values = {name: value for name, value in {**GOOD, **change}.items() if value is not None}
    assert message in gm.figures(printed(values))


def sigma(row: str, lines: list[str]) -> float:
    return float(next(line for line in lines if line.split()[0] == row).split()[2])


def test_hand_spread_of_a_section_and_of_q():
    # gm4 alone moves, by +1 % and -1 %: its sigma is 1 % and Q's, which takes gm4 whole,
    # the same; LP's ratio does not move
    results = {seed: {**GOOD, "gm4_us": GOOD["gm4_us"] * factor}
               for seed, factor in ((1, 1.01), (2, 1.0), (3, 0.99))}
    lines = gm.table(results)
    assert sigma("gm4_us", lines) == pytest.approx(1.0, abs=1e-3)
    assert sigma("q_gm", lines) == pytest.approx(1.0, rel=2e-3)
    assert sigma("gm1_us", lines) == 0 and sigma("lp_ratio", lines) == 0


def test_q_takes_gm1_at_half_weight():
    # gm1 by +-1 %: Q moves by half of it, a factor of 2 from gm4's
    results = {seed: {**GOOD, "gm1_us": GOOD["gm1_us"] * factor}
               for seed, factor in ((1, 1.01), (2, 1.0), (3, 0.99))}
    assert sigma("q_gm", gm.table(results)) == pytest.approx(0.5, rel=2e-3)


def test_lp_ratio_follows_pair_b_over_pair_a():
    results = {1: {**GOOD, "gm3b_us": 75.75}, 2: GOOD, 3: {**GOOD, "gm3a_us": 75.75}}
    lines = gm.table(results)
    values = [75.75 / 75, 1.0, 75 / 75.75]
    mean = sum(values) / 3
    hand = math.sqrt(sum((v - mean) ** 2 for v in values) / 2) / mean * 100
    assert sigma("lp_ratio", lines) == pytest.approx(hand, rel=1e-3)


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert gm.main(["--netlist", str(tmp_path / "none.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
