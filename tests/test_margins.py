# ==========================================================================================
# tests/test_margins.py: each row's room at its worst place
# ==========================================================================================
from pathlib import Path

import pytest

from taflay import margins

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "tests" / "cases" / "margins.toml"
HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines: list[str]) -> Path:
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


def rows(tmp_path, lines):
    return {m.row: m for m in margins.table(CONFIG, write(tmp_path, lines), ROOT)}


# ------------------------------------------------------------------------------------------
# Room and share
# ------------------------------------------------------------------------------------------

def test_limits_come_from_the_include_too_and_stretch_rows_are_left_out():
    bounds = margins.limits(CONFIG, ROOT)
    assert bounds == {"band": margins.Limits(1.0, 3.0), "ceiling": margins.Limits(None, 80),
                      "floor": margins.Limits(0.3, None)}


def test_hand_values(tmp_path):
    # band 1..3: 2.6 has 0.4 to its top, a fifth of the band; 76 of 80 keeps 5 %; 0.45 over
    # 0.3 keeps half the floor
    got = rows(tmp_path, ["band,tt,2.6", "ceiling,tt,76", "floor,tt,0.45"])
    assert got["band"].room == pytest.approx(0.4) and got["band"].share == pytest.approx(0.2)
    assert got["ceiling"].share == pytest.approx(0.05)
    assert got["floor"].share == pytest.approx(0.5)


@pytest.mark.parametrize("value, sign", [(3.001, -1), (2.999, 1), (0.999, -1), (1.001, 1)])
def test_just_past_and_just_inside_each_limit(tmp_path, value, sign):
    got = rows(tmp_path, [f"band,tt,{value}", "ceiling,tt,1", "floor,tt,1"])
    assert got["band"].room == pytest.approx(sign * 0.001)


@pytest.mark.parametrize("order", [["band,tt,2.0", "band,fast,2.9", "band,slow,1.2"],
                                   ["band,slow,1.2", "band,fast,2.9", "band,tt,2.0"]])
def test_the_least_room_is_picked_in_either_order(tmp_path, order):
    got = rows(tmp_path, order + ["ceiling,tt,1", "floor,tt,1"])
    assert (got["band"].where, got["band"].value) == ("fast", 2.9)


@pytest.mark.parametrize("order", [["floor,a,0.9", "floor,b,0.31"],
                                   ["floor,b,0.31", "floor,a,0.9"]])
def test_a_floor_picks_its_lowest_value(tmp_path, order):
    got = rows(tmp_path, order + ["band,tt,2", "ceiling,tt,1"])
    assert got["floor"].where == "b"


# ------------------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------------------

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(margins.MarginError, match="cannot read"):
        margins.table(CONFIG, tmp_path / "none.csv", ROOT)


@pytest.mark.parametrize("lines, message", [
    (["band,tt,two", "ceiling,tt,1", "floor,tt,1"], "'two' is not a number"),
    (["band,tt", "ceiling,tt,1", "floor,tt,1"], "is not a value"),
    (["band,tt,nan", "ceiling,tt,1", "floor,tt,1"], "not a finite value"),
    (["ceiling,tt,1", "floor,tt,1"], "no value of row\\(s\\) band"),
])
def test_garbled_or_short_tables_fail(tmp_path, lines, message):
    with pytest.raises(margins.MarginError, match=message):
        margins.table(CONFIG, write(tmp_path, lines), ROOT)


def test_a_table_without_signoffs_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("band,tt,2\n")
    with pytest.raises(margins.MarginError, match="header"):
        margins.table(CONFIG, path, ROOT)


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "x"\nfigure = "a.b"\n', "row x in .* has no limit"),
    ('[[spec]\nname = "x"\n', "cannot read"),
])
def test_a_garbled_configuration_fails(tmp_path, text, message):
    config = tmp_path / "bad.toml"
    config.write_text(text)
    with pytest.raises(margins.MarginError, match=message):
        margins.limits(config, tmp_path)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(margins.MarginError, match="cannot read"):
        margins.limits(tmp_path / "none.toml", tmp_path)


def test_the_command_fails_on_a_bad_table(tmp_path, capsys):
    assert margins.main([str(CONFIG), str(tmp_path / "none.csv")]) == 1
    assert "margins: error" in capsys.readouterr().err
