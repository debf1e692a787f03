# ==========================================================================================
# tests/test_design.py: the hand analysis against tabulated hand values
# ==========================================================================================
import pytest

from taflay import design as d


def test_eq8_design_point():
    assert round(d.f0() / 1e6, 4) == 1.5920
    assert round(d.q(), 4) == 0.7055


@pytest.mark.parametrize("temp, vt_mv, it1, it3, it4", [
    (0, 23.54, 5.847, 7.240, 6.892),
    (27, 25.86, 6.425, 7.956, 7.573),
    (85, 30.86, 7.666, 9.493, 9.037),
])
def test_tail_table(temp, vt_mv, it1, it3, it4):
    row = {r.temp_c: r for r in d.tail_table()}[temp]
    assert round(row.vt * 1e3, 2) == vt_mv
    assert round(row.it1 * 1e6, 3) == it1
    assert round(row.it3 * 1e6, 3) == it3
    assert round(row.it4 * 1e6, 3) == it4


def test_bias_is_tail_over_ratio():
    # IB1 at 27 C with the default 1:4 mirror: 6.425 uA / 4
    assert round(d.bias("gm1", 27, ideality=1.0) * 1e6, 4) == 1.6062


def test_ratio_is_per_section(monkeypatch):
    # gm4's ratio moves alone
    monkeypatch.setitem(d.TAIL_RATIO, "gm4", 8)
    assert d.ratio("gm4") == 8
    assert d.ratio("gm1") == d.ratio("gm2") == d.ratio("gm3") == 4
    assert d.bias("gm4", 27, 1.0) == pytest.approx(d.tail(d.GM4, 27) / 8)


def test_ideality_raises_the_tail():
    assert d.bias("gm1", 27, ideality=0.97) > d.bias("gm1", 27, ideality=1.0)


@pytest.mark.parametrize("call, word", [
    (lambda: d.f0(gm1=0), "gm1"),
    (lambda: d.f0(c2=-1e-12), "C2"),
    (lambda: d.q(gm4=-73.2e-6), "gm4"),
    (lambda: d.q(c1=0), "C1"),
    (lambda: d.tail(0, 27), "gm"),
    (lambda: d.tail(-1e-6, 27), "gm"),
    (lambda: d.vt(-300), "temperature"),
    (lambda: d.f0(gm1=float("nan")), "gm1"),
    (lambda: d.f0(gm1="62u"), "gm1"),
    (lambda: d.ratio("gm5"), "gm5"),
    (lambda: d.bias("gm1", 27, ideality=0), "ideality"),
])
def test_bad_input_is_a_clear_error(call, word):
    with pytest.raises(d.DesignError, match=word):
        call()


def test_bad_ratio_is_a_clear_error(monkeypatch):
    monkeypatch.setitem(d.TAIL_RATIO, "gm1", 0)
    with pytest.raises(d.DesignError, match="gm1"):
        d.ratio("gm1")
