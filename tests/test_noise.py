# ==========================================================================================
# tests/test_noise.py: the noise bench against the hand sum of taflay/noise.py
# ==========================================================================================
# With shot = 1 the ideal biquad carries each pair's collector shot noise as the hand sum
# places it, beside R1 and R2, so the bench's total has a hand value.
import math
import re

import pytest

from taflay import design, noise, topology
from tests.test_biquad_benches import ROWS, cell, inside, output, run

SHOT = ".param cubic=0 shot=0"


def noisy(shot: float = 1.0, kout: float = 1.0) -> str:
    text = cell(kout=kout)
    assert SHOT in text, "ideal_biquad.sp has changed shape"
    return text.replace(SHOT, f".param cubic=0 shot={shot}")


def shot_for(target: float) -> float:
    """The shot scale that puts the hand total at target, in A."""
    hand = noise.hand_sum()
    return math.sqrt(target ** 2 - hand.resistors ** 2) / hand.hbt


# ------------------------------------------------------------------------------------------
# The hand sum
# ------------------------------------------------------------------------------------------
def test_hand_sum_holds_the_ideal_biquads_total(tmp_path):
    hand = noise.hand_sum()
    f = run(tmp_path, "noise", noisy())
    assert f["out_na"] == pytest.approx(hand.total * 1e9, rel=0.10)


def test_hand_sum_holds_r1_and_r2_alone(tmp_path):
    hand = noise.hand_sum()
    f = run(tmp_path, "noise", noisy(shot=0))
    assert f["out_na"] == pytest.approx(hand.resistors * 1e9, rel=0.10)


def test_resistor_noise_by_hand_at_dc():
    # from 1 to 10 Hz every transfer is flat, so the rms is the density over a 9 Hz band
    low = noise.hand_sum(band=(1.0, 10.0))
    t = noise.transfers(1.0)
    density = 4 * noise.BOLTZMANN * (27 + design.T0) * (design.G1 * abs(t["N3"]) ** 2
                                                         + design.G2 * abs(t["N4"]) ** 2)
    assert low.resistors == pytest.approx(math.sqrt(density * 9.0), rel=1e-3)


def test_a_pair_gives_q_ic_through_its_two_sides():
    # one side's 2 q IC splits into halves of opposite sign: the pair gives q IC |T1 - T2|^2
    hand = noise.hand_sum(band=(1.0, 10.0))
    t = noise.transfers(1.0)
    ic = noise.collector_currents()["VDTA1 gm2"]
    assert hand.sources["VDTA1 gm2"] == pytest.approx(
        math.sqrt(noise.CHARGE * ic * abs(t["N3"]) ** 2 * 9.0), rel=1e-3)


def test_pairs_name_their_sides_from_the_node_table():
    found = {pair.name: noise.sides(pair) for pair in noise.PAIRS}
    assert found["VDTA2 gm3 A"] == noise.Sides("gm3", "N2", "N4")
    assert found["VDTA2 gm3 B"] == noise.Sides("gm3", "IOUT", None)
    assert found["VDTA1 gm1"] == noise.Sides("gm1", None, "N1")


@pytest.mark.parametrize("bad", [
    dict(temp_c=-300.0),
    dict(band=(1e7, 1e4)),
    dict(band=(0.0, 1e4)),
    dict(points=3),
    dict(currents={"VDTA1 gm1": 1e-6}),
    dict(currents=dict.fromkeys([p.name for p in noise.PAIRS], -1e-6)),
])
def test_bad_inputs_fail(bad):
    with pytest.raises(noise.NoiseError):
        noise.hand_sum(**bad)


def test_an_unknown_output_fails():
    with pytest.raises(noise.NoiseError, match="no output"):
        noise.sides(noise.Pair("stray", ("VDTA3 z+",)))


# ------------------------------------------------------------------------------------------
# The bench
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("target, passes", [(4.95e-9, True), (5.05e-9, False)])
def test_noise_just_past_its_row(tmp_path, target, passes):
    f = run(tmp_path, "noise", noisy(shot=shot_for(target)))
    assert f["out_na"] == pytest.approx(target * 1e9, rel=2e-3)
    assert inside("noise", f["out_na"]) is passes
    assert ROWS["noise"]["max"] == 5.0


def test_input_noise_is_the_output_over_the_lp_gain(tmp_path):
    for name in ("one", "two"):
        (tmp_path / name).mkdir()
    # R1 and R2 alone, whose noise reaches IOUT through the output copy that kout scales
    single = run(tmp_path / "one", "noise", noisy(shot=0))
    double = run(tmp_path / "two", "noise", noisy(shot=0, kout=2.0))
    lp = abs(topology.solve(10e3, {"IN2": 1.0}))
    assert single["in_na"] == pytest.approx(single["out_na"] / lp, rel=1e-3)
    assert double["out_na"] == pytest.approx(2 * single["out_na"], rel=1e-3)
    assert double["in_na"] == pytest.approx(single["in_na"], rel=1e-3)


def test_every_source_adds_up_to_the_total(tmp_path):
    text = output(tmp_path, "noise", noisy())
    total = float(re.search(r"^out_na\s*=\s*(\S+)", text, re.MULTILINE).group(1)) * 1e-9
    lines = (tmp_path / "sources.txt").read_text().splitlines()
    entries = dict(line.removeprefix("onoise_total_").split(" = ") for line in lines
                   if line.startswith("onoise_total_"))
    # the ideal biquad's sources are R1, R2 and the ten shot resistors
    own = [float(v) for name, v in entries.items()
           if re.fullmatch(r"r\.xdut\.(r[12]|xs\w+\.rsh)_thermal", name)]
    assert len(own) == 12
    assert math.sqrt(sum(v * v for v in own)) == pytest.approx(total, rel=1e-3)
