# ==========================================================================================
# tests/test_thd_range.py: the study's 1 % crossing against a power law
# ==========================================================================================
# THD of a cubic grows with the square of the peak, so log against log is a straight line
# and the interpolated crossing is exact.
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "studies"))
import thd_range  # noqa: E402

PEAKS = thd_range.PEAKS


def square_law(at_limit: float, limit: float = 1.0) -> list[float]:
    """THD in % at each grid peak for a cubic that reaches the limit at at_limit A."""
    return [limit * (p / at_limit) ** 2 for p in PEAKS]


@pytest.mark.parametrize("at_limit", [0.25e-6, 1.5e-6, 1.8e-6])
def test_crossing_reads_a_square_law(at_limit):
    assert float(thd_range.crossing(square_law(at_limit), 1.0)) == pytest.approx(
        at_limit * 1e6, abs=5e-4)


@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_a_grid_point_just_past_the_limit_either_way(factor):
    # the crossing is printed to 1 nA, so 1 % of a 0.32 uA grid point shows
    crossing = float(thd_range.crossing(square_law(PEAKS[5] * factor), 1.0))
    assert (crossing < PEAKS[5] * 1e6) is (factor < 1)


def test_the_first_crossing_is_taken_in_both_orders():
    # over the limit at two separate places: the lower peak is the answer
    early = [0.5] * len(PEAKS)
    early[3], early[9] = 2.0, 4.0
    late = [0.5] * len(PEAKS)
    late[3], late[9] = 4.0, 2.0
    for thd in (early, late):
        fraction = math.log(1.0 / 0.5) / math.log(thd[3] / 0.5)
        hand = PEAKS[2] * (PEAKS[3] / PEAKS[2]) ** fraction
        assert float(thd_range.crossing(thd, 1.0)) == pytest.approx(hand * 1e6, abs=5e-4)


def test_off_the_grid_ends():
    assert thd_range.crossing([2.0] * len(PEAKS), 1.0).startswith("<")
    assert thd_range.crossing([0.5] * len(PEAKS), 1.0).startswith(">")


def test_a_failed_run_leaves_its_corner_out():
    rows, failed = thd_range.table({"tt": [None] + [{1.0: 0.5, 0.4: 0.5}] * (len(PEAKS) - 1)},
                                   1.0)
    assert rows == [] and len(failed) == 2
