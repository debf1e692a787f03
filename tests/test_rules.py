# ==========================================================================================
# tests/test_rules.py: LU.b and wide-metal space on small drawn layouts
# ==========================================================================================
import math
import os
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from taflay.checks import rules

ROOT    = Path(__file__).resolve().parents[1]
PLANTED = ROOT / "tests" / "cases" / "rules_planted.toml"
DBU     = 0.001
TIE     = [("Activ", 0, 0, 1, 1), ("pSD", -0.5, -0.5, 1.5, 1.5)]


def _layers(boxes) -> dict[str, db.Region]:
    layers = {name: db.Region() for name in rules.LAYERS}
    for name, x0, y0, x1, y1 in boxes:
        layers[name].insert(db.DBox(x0, y0, x1, y1).to_itype(DBU))
    return {name: region.merged() for name, region in layers.items()}


def _gds(path: Path, boxes, top: str = "top") -> Path:
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top)
    for name, x0, y0, x1, y1 in boxes:
        cell.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def _reach(boxes) -> rules.Reach | None:
    layers = _layers(boxes)
    return rules.tie_reach(rules.n_plus_outside_well(layers), rules.substrate_ties(layers), DBU)


# ---------------------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("far, distance, good", [
    ((20.99, 1), 19.99, True),                        # along x
    ((21.01, 1), 20.01, False),
    ((15.14, 15.14), 14.14 * math.sqrt(2), True),     # a far corner on the diagonal
    ((15.16, 15.16), 14.16 * math.sqrt(2), False)])
def test_lu_b_just_inside_and_just_past_20_um(far, distance, good):
    near = (5, 0) if far[1] == 1 else (5, 5)
    reach = _reach(TIE + [("Activ", *near, *far)])
    assert reach.distance == pytest.approx(distance, abs=0.003)
    assert rules.Figures("top", reach, None).good is good


def test_lu_b_takes_the_worst_point_not_the_nearest():
    # the strip starts 4 um from the tie and ends 29 um from it
    reach = _reach(TIE + [("Activ", 5, 0, 30, 0.5)])
    assert reach.distance == pytest.approx(29.0, abs=0.003)
    assert reach.x == pytest.approx(30.0, abs=0.002)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lu_b_worst_of_two_in_either_order(order):
    # two N+ boxes whose far edges are 24 and 34 um from the tie
    areas = [("Activ", 0, 20, 1, 25), ("Activ", 30, 0, 35, 1)]
    reach = _reach(TIE + [areas[i] for i in order])
    assert reach.distance == pytest.approx(34.0, abs=0.003)
    assert (reach.x, reach.y) == (35.0, 0.5)


def test_n_plus_in_an_nwell_or_under_pwell_block_is_exempt():
    assert _reach(TIE + [("Activ", 40, 0, 42, 2), ("NWell", 39, -1, 43, 3)]) is None
    assert _reach(TIE + [("Activ", 40, 0, 42, 2), ("PWell:block", 39, -1, 43, 3)]) is None
    # half in the well: only the half outside counts
    reach = _reach(TIE + [("Activ", 11, 0, 31, 1), ("NWell", 21, -1, 35, 2)])
    assert reach.distance == pytest.approx(20.0, abs=0.003)


def test_p_plus_in_an_nwell_is_no_tie_and_nsd_block_is_no_n_plus():
    far = [("Activ", 30, 0, 31, 1)]
    assert math.isinf(_reach(far + [("Activ", 0, 0, 1, 1), ("pSD", -0.5, -0.5, 1.5, 1.5),
                                    ("NWell", -1, -1, 2, 2)]).distance)
    assert _reach(TIE + [("Activ", 40, 0, 42, 2), ("nSD:block", 39, -1, 43, 3)]) is None


def test_an_n_plus_area_with_no_tie_fails():
    reach = _reach([("Activ", 0, 0, 1, 1)])
    figures = rules.Figures("top", reach, None)
    assert math.isinf(reach.distance) and not figures.good
    assert "no substrate tie" in figures.line()


def test_no_n_plus_area_gives_no_figure():
    assert _reach(TIE) is None
    assert "no N+ area outside a well" in rules.Figures("top", None, None).line()


def test_the_kit_npn13G2_ring_ties_its_own_collector():
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds",
               "sg13g2_pr.gds")
    layout = db.Layout()
    layout.read(str(kit))
    top = layout.cell("npn13G2")
    layers = {}
    for name, (number, datatype) in rules.LAYERS.items():
        index = layout.find_layer(number, datatype)
        layers[name] = (db.Region() if index is None
                        else db.Region(top.begin_shapes_rec(index)).merged())
    area = rules.n_plus_outside_well(layers)
    assert area.count() == 1  # the collector strip
    reach = rules.tie_reach(area, rules.substrate_ties(layers), layout.dbu)
    assert reach.distance == pytest.approx(2.1, abs=0.003)


# ---------------------------------------------------------------------------------------
# Wide-metal space
# ---------------------------------------------------------------------------------------

# rule, layer, width and run thresholds, limit, width of the neighbour line
WIDE = [("M1.e",   "Metal1",    0.30, 1.0,  0.22, 0.16),
        ("M1.f",   "Metal1",    10.0, 10.0, 0.60, 0.16),
        ("M2.e",   "Metal2",    0.39, 1.0,  0.24, 0.2),
        ("M2.f",   "Metal2",    10.0, 10.0, 0.60, 0.2),
        ("M3.e",   "Metal3",    0.39, 1.0,  0.24, 0.2),
        ("M3.f",   "Metal3",    10.0, 10.0, 0.60, 0.2),
        ("M4.e",   "Metal4",    0.39, 1.0,  0.24, 0.2),
        ("M4.f",   "Metal4",    10.0, 10.0, 0.60, 0.2),
        ("M5.e",   "Metal5",    0.39, 1.0,  0.24, 0.2),
        ("M5.f",   "Metal5",    10.0, 10.0, 0.60, 0.2),
        ("TM2.bR", "TopMetal2", 5.0,  50.0, 5.00, 2.0)]


def _pair(layer, width, run, space, neighbour, left=0.0):
    """A line of width under a neighbour line at space, overlapping it over run."""
    length = run + 4
    return [(layer, left, 0, left + length, width),
            (layer, left + 2, width + space, left + 2 + run, width + space + neighbour)]


@pytest.mark.parametrize("rule, layer, width, run, limit, neighbour", WIDE)
@pytest.mark.parametrize("wide_neighbour", [False, True], ids=["narrow", "wide"])
def test_space_just_inside_and_just_past_the_limit(rule, layer, width, run, limit, neighbour,
                                                   wide_neighbour):
    if wide_neighbour:
        neighbour = width + 0.01
    for space, good in ((limit, True), (round(limit - 0.005, 3), False)):
        layers = _layers(_pair(layer, width + 0.01, run + 0.01, space, neighbour))
        worst = rules.worst_space(layers, DBU)
        assert (worst.rule, worst.layer) == (rule, layer)
        assert worst.space == pytest.approx(space, abs=1e-6)
        assert rules.Figures("top", None, worst).good is good


@pytest.mark.parametrize("rule, layer, width, run, limit, neighbour", WIDE)
def test_width_and_run_must_both_pass_their_thresholds(rule, layer, width, run, limit,
                                                       neighbour):
    space = round(limit - 0.005, 3)

    def found(w, r):
        region = _layers(_pair(layer, w, r, space, neighbour))[layer]
        return rules.wide_space(region, width, run, limit + rules.SEARCH, DBU)

    assert found(width + 0.01, run + 0.01) is not None
    assert found(width, run + 0.01) is None         # not wider than the threshold
    assert found(width + 0.01, run) is None         # a run not longer than the threshold
    assert found(width + 0.01, run + 0.005)[0] == pytest.approx(space, abs=1e-6)


def test_two_wide_lines_are_measured_against_each_other():
    plate = [("Metal2", 0, 0, 1.85, 1.555)]
    riser = [("Metal2", 0.225, -4.15, 1.625, -0.235)]
    worst = rules.worst_space(_layers(plate + riser), DBU)
    assert (worst.rule, worst.space) == ("M2.e", pytest.approx(0.235, abs=1e-6))
    assert (worst.x, worst.y) == pytest.approx((0.925, -0.117), abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_space_worst_of_two_in_either_order(order):
    pairs = [_pair("Metal2", 1.0, 2.0, 0.23, 0.2), _pair("Metal2", 1.0, 2.0, 0.20, 0.2, 20)]
    worst = rules.worst_space(_layers(pairs[order[0]] + pairs[order[1]]), DBU)
    assert (worst.rule, worst.space) == ("M2.e", pytest.approx(0.20, abs=1e-6))
    assert (worst.x, worst.y) == pytest.approx((23.0, 1.1), abs=1e-6)


def test_the_least_margin_wins_over_the_least_space():
    boxes = (_pair("Metal1", 1.0, 2.0, 0.23, 0.16)                # passes M1.e by 0.01
             + _pair("Metal2", 11.0, 12.0, 0.59, 0.2, 20))        # fails M2.f by 0.01
    worst = rules.worst_space(_layers(boxes), DBU)
    assert (worst.rule, worst.margin) == ("M2.f", pytest.approx(-0.01, abs=1e-6))


def test_topmetal2_in_an_inductor_is_left_out():
    boxes = _pair("TopMetal2", 6.0, 51.0, 4.9, 2.0) + [("IND", -1, -1, 60, 20)]
    assert rules.worst_space(_layers(boxes), DBU) is None


def test_an_odd_width_in_database_units_is_an_error():
    with pytest.raises(rules.RulesError):
        rules.wide_space(db.Region(db.Box(0, 0, 1000, 1000)), 0.301, 1.0, 1.0, DBU)


# ---------------------------------------------------------------------------------------
# Reading layouts
# ---------------------------------------------------------------------------------------

def test_a_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top, child = layout.create_cell("top"), layout.create_cell("tie")
    for name, x0, y0, x1, y1 in TIE:
        child.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))
    top.shapes(layout.layer(*rules.LAYERS["Activ"])).insert(db.DBox(30, 0, 31, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(10.0, 0.0)))
    layout.write(str(tmp_path / "top.gds"))
    figures = rules.measure(tmp_path / "top.gds")
    assert figures.reach.distance == pytest.approx(20.0, abs=0.003)


def test_a_missing_garbled_cut_empty_or_many_topped_layout_is_an_error(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    whole = _gds(tmp_path / "whole.gds", TIE + [("Activ", 5, 0, 6, 1)]).read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[:len(whole) // 2])
    db.Layout().write(str(tmp_path / "empty.gds"))
    layout = db.Layout()
    layout.create_cell("a")
    layout.create_cell("b")
    layout.write(str(tmp_path / "two.gds"))
    for name in ("none.gds", "garbled.gds", "cut.gds", "empty.gds", "two.gds"):
        with pytest.raises(rules.RulesError):
            rules.read_layers(tmp_path / name)


# ---------------------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------------------

def test_the_command_line_passes_clean_cells(tmp_path, capsys):
    clean = _gds(tmp_path / "clean.gds", TIE + [("Activ", 5, 0, 6, 1)], "clean")
    metal = _gds(tmp_path / "metal.gds", _pair("Metal2", 1.0, 2.0, 0.24, 0.2), "metal")
    assert rules.main([str(clean), str(metal)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("rules clean: LU.b 5.000 um to a tie at (6.000, 0.500) (limit 20, "
                        "margin 15.000); wide-metal space none within 2 um past its limit: pass")
    assert lines[1] == ("rules metal: LU.b no N+ area outside a well; wide-metal space 0.240 um "
                        "on Metal2 (M2.e) at (3.000, 1.120) (limit 0.24, margin 0.000): pass")
    assert lines[2] == "rules: 2 of 2 cells pass"


def test_the_command_line_fails_past_a_limit_or_on_a_bad_input(tmp_path, capsys):
    far = _gds(tmp_path / "far.gds", TIE + [("Activ", 5, 0, 21.01, 1)], "far")
    clean = _gds(tmp_path / "clean.gds", TIE, "clean")
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    argv = [str(far), str(clean), str(tmp_path / "garbled.gds"), str(tmp_path / "none.gds")]
    assert rules.main(argv) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("rules far: LU.b 20.01") and lines[0].endswith(": FAIL")
    assert lines[1].endswith(": pass")
    assert lines[2].startswith("rules garbled: error: unreadable layout")
    assert lines[3].startswith("rules none: error: no layout")
    assert lines[4] == "rules: 1 of 4 cells pass; failing: far garbled none"


def test_the_command_line_fails_on_no_layout(tmp_path, capsys):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    assert rules.main(["--root", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("rules: no layout to check")


# ---------------------------------------------------------------------------------------
# Planted faults, with the kit deck's verdict recorded
# ---------------------------------------------------------------------------------------

CASES = tomllib.loads(PLANTED.read_text())["case"]


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_planted_cases_keep_their_recorded_verdict(tmp_path, case):
    figures = rules.measure(_gds(tmp_path / f"{case['name']}.gds", case["boxes"],
                                 case["name"]))
    assert figures.cell == case["name"]
    assert ("pass" if figures.good else "FAIL") == case["verdict"]
    if "lu_b" in case:
        assert figures.reach.distance == pytest.approx(case["lu_b"], abs=0.003)
    else:
        assert figures.reach is None
    if "space" in case:
        assert (figures.space.rule, figures.space.space) == (case["rule"], case["space"])
    else:
        assert figures.space is None


def test_the_case_file_records_the_kit_deck():
    deck = tomllib.loads(PLANTED.read_text())["deck"]
    assert "run_drc.py" in deck["command"] and deck["klayout"]
    assert all(isinstance(c["deck"], list) for c in CASES)
    # the deck misses an N+ strip that comes within 20 um of a tie somewhere
    partial = next(c for c in CASES if c["name"] == "lu_b_partial")
    assert partial["deck"] == [] and partial["verdict"] == "FAIL"
    # and two wide lines closer than M2.e
    wide = next(c for c in CASES if c["name"] == "m2_space_wide")
    assert wide["deck"] == [] and wide["verdict"] == "FAIL"
