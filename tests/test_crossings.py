# ==========================================================================================
# tests/test_crossings.py: the crossings' configuration and report
# ==========================================================================================
import subprocess
import tomllib
from pathlib import Path

import pytest

from taflay import crossings
from taflay.margins import MarginError

ROOT     = Path(__file__).resolve().parents[1]
CONFIG   = ROOT / "signoff" / "crossings.toml"
LIMITS   = ROOT / "signoff" / "biquad.limits.toml"
CASE     = ROOT / "tests" / "cases" / "crossings.toml"
HEADER   = "row,where,value,unit,netlist\n"
BENCHES  = ["bp", "ota"]

# name: process, hbt, res, cap, vdd, temp
TABLE = {
    "sf_typ":        ("sf", "typ", "typ", "typ", 3.3,  27),
    "sf_wcs":        ("sf", "wcs", "typ", "typ", 3.3,  27),
    "sf_bcs":        ("sf", "bcs", "typ", "typ", 3.3,  27),
    "fs_typ":        ("fs", "typ", "typ", "typ", 3.3,  27),
    "fs_wcs":        ("fs", "wcs", "typ", "typ", 3.3,  27),
    "fs_bcs":        ("fs", "bcs", "typ", "typ", 3.3,  27),
    "slow_0c":       ("ss", "wcs", "typ", "typ", 3.3,  0),
    "slow_0c_2v97":  ("ss", "wcs", "wcs", "wcs", 2.97, 0),
    "slow_85c_2v97": ("ss", "wcs", "wcs", "wcs", 2.97, 85),
    "fast_85c_2v97": ("ff", "bcs", "bcs", "bcs", 2.97, 85),
    "rwcs_fast_0c":  ("ff", "bcs", "wcs", "wcs", 3.3,  0),
    "rwcs_fast_85c": ("ff", "bcs", "wcs", "wcs", 3.3,  85),
    "rbcs_slow_0c":  ("ss", "wcs", "bcs", "bcs", 3.3,  0),
    "rbcs_slow_85c": ("ss", "wcs", "bcs", "bcs", 3.3,  85),
}
FIELDS = ("process", "hbt", "res", "cap", "vdd", "temp")

# One value a row and crossing that holds everywhere
GOOD = ["band,a,2.0", "band,b,2.0", "wish,a,0.7", "wish,b,0.7", "ceiling,a,0.8",
        "ceiling,b,0.8", "floor,a,60", "floor,b,60"]


def write(tmp_path, lines: list[str]) -> Path:
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


def replaced(key: str, value: str) -> list[str]:
    return [f"{key},{value}" if line.rsplit(",", 1)[0] == key else line for line in GOOD]


def report(tmp_path, values: list[str]):
    return crossings.report(CASE, write(tmp_path, values), BENCHES, ROOT)


def lines(tmp_path, values: list[str]):
    return {(line.row.name, line.crossing): line for line in report(tmp_path, values)}


# ------------------------------------------------------------------------------------------
# The project's crossings
# ------------------------------------------------------------------------------------------

def test_signoff_accepts_the_configuration():
    run = subprocess.run(["signoff", "validate", str(CONFIG.relative_to(ROOT))], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "valid" in run.stdout


def test_the_configuration_names_exactly_the_crossings():
    own = tomllib.loads(CONFIG.read_text())["corner"]
    assert [c["name"] for c in own] == list(TABLE)
    for corner in own:
        assert set(corner) == {"name", *FIELDS}, corner["name"]
        assert tuple(corner[f] for f in FIELDS) == TABLE[corner["name"]], corner["name"]
    assert crossings.crossings(CONFIG) == list(TABLE)


def test_no_crossing_repeats_a_corner_of_the_specification():
    typical = {"hbt": "typ", "res": "typ", "cap": "typ"}
    corners = {tuple({**typical, **c}[f] for f in FIELDS)
               for c in tomllib.loads(LIMITS.read_text())["corner"]}
    assert len(corners) == 5
    assert not corners & set(TABLE.values())


def test_the_crossings_judge_the_locked_rows_of_the_benches():
    names = {row.name for row in crossings.judged(CONFIG, ["ota", "bp", "lp"], ROOT)}
    assert {"lp_gain", "f0_nominal", "q_butterworth", "ota_gm", "ota_delay"} <= names
    assert not any(name.endswith("_mc") for name in names)


# ------------------------------------------------------------------------------------------
# Rows and crossings of the case
# ------------------------------------------------------------------------------------------

def test_the_crossings_are_the_files_own_corners():
    assert crossings.crossings(CASE) == ["a", "b"]


def test_sampled_rows_and_other_benches_are_left_out():
    names = [row.name for row in crossings.judged(CASE, BENCHES, ROOT)]
    assert names == ["band", "wish", "ceiling", "floor"]


def test_a_bench_that_judges_no_row_fails():
    with pytest.raises(MarginError, match="hp judge no row"):
        crossings.judged(CASE, ["bp", "hp"], ROOT)


@pytest.mark.parametrize("text, message", [
    ('include = "tests/cases/crossings_limits.toml"\n', "adds no corner"),
    ('[[corner]]\nname = "a"\n[[corner]]\nname = "a"\n', "two of one name"),
    ('[[corner]\nname = "a"\n', "cannot read"),
])
def test_a_file_without_clear_crossings_fails(tmp_path, text, message):
    config = tmp_path / "bad.toml"
    config.write_text(text)
    with pytest.raises(MarginError, match=message):
        crossings.crossings(config)


# ------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------

def test_hand_values(tmp_path):
    # band 1..3: 2.6 has 0.4 to its top, a fifth of the band; 0.8 of 1.1 keeps 0.3
    got = lines(tmp_path, replaced("band,a", "2.6"))
    assert got["band", "a"].room == pytest.approx(0.4)
    assert got["band", "a"].share == pytest.approx(0.2)
    assert got["ceiling", "b"].room == pytest.approx(0.3)
    assert all(line.holds for line in got.values()) and len(got) == 8


@pytest.mark.parametrize("key, value, holds", [
    ("band,a",    "3.001",  False), ("band,a",    "2.999",  True),
    ("band,b",    "0.999",  False), ("band,b",    "1.001",  True),
    ("wish,b",    "0.7778", False), ("wish,b",    "0.7776", True),
    ("ceiling,a", "1.1001", False), ("ceiling,a", "1.0999", True),
    ("floor,b",   "49.99",  False), ("floor,b",   "50.01",  True),
])
def test_just_past_and_just_inside_each_limit(tmp_path, key, value, holds):
    got = lines(tmp_path, replaced(key, value))
    assert got[tuple(key.split(","))].holds is holds
    assert sum(not line.holds for line in got.values()) == (0 if holds else 1)


def test_lines_follow_the_configuration_in_either_order_of_the_table(tmp_path):
    forward = crossings.report(CASE, write(tmp_path, GOOD), BENCHES, ROOT)
    backward = crossings.report(CASE, write(tmp_path, GOOD[::-1]), BENCHES, ROOT)
    keys = [(line.row.name, line.crossing) for line in forward]
    assert keys == [(line.row.name, line.crossing) for line in backward]
    assert keys[:3] == [("band", "a"), ("band", "b"), ("wish", "a")]


@pytest.mark.parametrize("first, second, place", [
    ("2.6", "1.2", "b"), ("1.2", "2.6", "a"), ("1.1", "2.5", "a"), ("2.5", "1.1", "b"),
    ("1.4", "1.4", "a")])
def test_the_worst_crossing_of_a_band_in_either_order(tmp_path, first, second, place):
    # band 1..3: 2.6 keeps 0.4 and 1.2 keeps 0.2; 1.1 keeps 0.1 and 2.5 keeps 0.5
    values = [f"band,a,{first}", f"band,b,{second}", *GOOD[2:]]
    worst = {line.row.name: line for line in crossings.worsts(report(tmp_path, values))}
    assert worst["band"].crossing == place
    assert [name for name in worst] == ["band", "wish", "ceiling", "floor"]


@pytest.mark.parametrize("first, second, place", [
    ("0.9", "1.0", "b"), ("1.0", "0.9", "a"), ("1.2", "1.15", "a"), ("1.15", "1.2", "b")])
def test_the_worst_crossing_of_a_ceiling_in_either_order(tmp_path, first, second, place):
    values = [*GOOD[:4], f"ceiling,a,{first}", f"ceiling,b,{second}", *GOOD[6:]]
    worst = {line.row.name: line for line in crossings.worsts(report(tmp_path, values))}
    assert worst["ceiling"].crossing == place
    assert worst["ceiling"].holds is (max(float(first), float(second)) <= 1.1)


def test_a_missed_stretch_row_says_so(tmp_path):
    got = lines(tmp_path, replaced("wish,b", "0.8"))
    assert crossings.verdict(got["wish", "b"]) == "MISSES (stretch)"
    assert crossings.verdict(got["wish", "a"]) == "holds (stretch)"


# ------------------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------------------

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MarginError, match="cannot read"):
        crossings.report(CASE, tmp_path / "none.csv", BENCHES, ROOT)


def test_a_table_without_signoffs_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(GOOD) + "\n")
    with pytest.raises(MarginError, match="header"):
        crossings.report(CASE, path, BENCHES, ROOT)


@pytest.mark.parametrize("values, message", [
    (replaced("band,a", "two"), "'two' is not a number"),
    (replaced("band,a", "nan"), "not a finite value"),
    ([line for line in GOOD if line != "floor,b,60"] + ["floor,b"], "is not a value"),
    ([line for line in GOOD if line != "floor,b,60"], "floor has 0 values at b"),
    ([line for line in GOOD if not line.startswith("floor,")], "floor has no value"),
    (GOOD + ["band,a,2.1"], "band has 2 values at a"),
    (GOOD + ["band,tt,2.0"], "band at tt, which is not a crossing"),
    (GOOD + ["band_mc,a,2.0"], "band_mc that were not asked for"),
    (GOOD + ["supply,a,70"], "supply that were not asked for"),
])
def test_garbled_short_or_strange_tables_fail(tmp_path, values, message):
    with pytest.raises(MarginError, match=message):
        crossings.report(CASE, write(tmp_path, values), BENCHES, ROOT)


def test_an_empty_table_fails(tmp_path):
    with pytest.raises(MarginError, match="band has no value"):
        crossings.report(CASE, write(tmp_path, []), BENCHES, ROOT)


# ------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------

def test_the_command_prints_a_miss_and_succeeds(tmp_path, capsys):
    table = write(tmp_path, replaced("floor,b", "49"))
    assert crossings.main(["report", str(CASE), str(table), *BENCHES]) == 0
    out = capsys.readouterr().out
    assert "crossings: 8 lines, 1 missed" in out
    worst = out.split("Worst crossing of each row\n")[1].splitlines()
    assert [line.split()[1:3] for line in worst[1:5]] == [
        ["band", "a"], ["wish", "a"], ["ceiling", "a"], ["floor", "b"]]
    assert [line.split()[1:3] for line in out.splitlines() if "MISSES" in line] == [
        ["floor", "b"], ["floor", "b"]]


def test_the_command_fails_on_a_bad_table(tmp_path, capsys):
    assert crossings.main(["report", str(CASE), str(tmp_path / "none.csv"), *BENCHES]) == 1
    assert "crossings: error" in capsys.readouterr().err


def test_the_command_lists_the_crossings(capsys):
    assert crossings.main(["corners", str(CASE)]) == 0
    assert capsys.readouterr().out == "a,b\n"
