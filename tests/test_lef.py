# ==========================================================================================
# tests/test_lef.py: the biquad's LEF writer, reader and picture
# ==========================================================================================
from pathlib import Path

import klayout.db as db
import pytest

from taflay.layout import tcl
from taflay.layout.blocks import biquad
from taflay.netlist import render
from taflay.views import lef
from taflay.views.lef import LefError

CASE  = Path(__file__).with_name("cases") / "lef_block.lef"
PORTS = ["A", "B", "VDD", "VSS"]
BOX   = (0.0, 1.0, 20.0, 11.0)
PINS  = {"A":   ("input",  "signal"),
         "B":   ("output", "analog"),
         "VDD": ("inout",  "power"),
         "VSS": ("inout",  "ground")}


def case(old: str = "", new: str = "") -> str:
    text = CASE.read_text()
    if old:
        assert old in text, f"the case holds no {old!r}"
        text = text.replace(old, new)
    return text


def problems(text: str, box=BOX, ports=PORTS) -> list[str]:
    return lef.check(lef.read(text), "block", ports, box, PINS)


# ------------------------------------------------------------------------------------------
# Magic's script
# ------------------------------------------------------------------------------------------

def test_script_names_the_cell_and_its_output():
    text = lef.script("biquad", (0.0, 0.83, 200.24, 346.85), lef.PINS)
    lines = text.splitlines()
    assert lines[:3] == ["addpath ../../magic/biquad", "load biquad", "box 0 0 0 0"]
    assert "box 0.0um 0.83um 200.24um 346.85um" in lines
    assert lines.index("property FIXED_BBOX [box values]") > lines.index("port VSS use ground")
    assert lines[-2:] == ["lef write biquad -hide", "quit -noprompt"]


def test_script_sets_every_pins_class_and_use():
    lines = lef.script("biquad", (0, 0, 1, 1), lef.PINS).splitlines()
    for name, (direction, use) in lef.PINS.items():
        assert f"port {name} class {direction}" in lines
        assert f"port {name} use {use}" in lines
    assert "port VDD use power" in lines and "port IB3 use analog" in lines


def test_the_pin_table_is_the_subckt_line():
    assert list(lef.PINS) == lef.subckt_ports(render.render_biquad())


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(LefError, match="no .subckt line for biquad"):
        lef.subckt_ports(".subckt other A B\n.ends\n")


# ------------------------------------------------------------------------------------------
# Reader and its comparison
# ------------------------------------------------------------------------------------------

def test_the_case_reads_back_and_holds():
    abstract = lef.read(case())
    assert abstract.name == "block" and abstract.kind == "BLOCK"
    assert abstract.size == (20.0, 10.0) and abstract.box == BOX
    assert list(abstract.pins) == PORTS
    assert abstract.pins["VSS"].use == "GROUND" and abstract.pins["B"].direction == "OUTPUT"
    assert abstract.pins["A"].shapes == [("Metal2", 0.0, 5.0, 4.0, 5.4)]
    assert len(abstract.obstructions) == 2
    assert problems(case()) == []


def test_a_missing_pin_fails():
    text = case("  PIN B\n", "  PIN X\n").replace("  END B\n", "  END X\n")
    assert problems(text) == ["no PIN for port(s) B", "PIN(s) X not on the .subckt line"]


def test_an_added_pin_fails():
    added = "  PIN C\n    PORT\n      LAYER Metal1 ;\n        RECT 0 2 1 3 ;\n    END\n  END C\n"
    assert problems(case("  OBS\n", added + "  OBS\n")) == ["PIN(s) C not on the .subckt line"]


def test_a_port_without_a_pin_fails():
    assert problems(case(), ports=PORTS + ["C"]) == ["no PIN for port(s) C"]


@pytest.mark.parametrize("line", ["SIZE 20.000 BY ;", "SIZE 20.000 10.000 ;",
                                  "SIZE 20.000 BY 10.000", "SIZE 20,000 BY 10.000 ;"])
def test_a_garbled_size_line_fails(line):
    with pytest.raises(LefError, match=r"line 12: not understood: 'SIZE"):
        lef.read(case("SIZE 20.000 BY 10.000 ;", line))


def test_a_missing_size_line_fails():
    with pytest.raises(LefError, match="macro block has no SIZE line"):
        lef.read(case("  SIZE 20.000 BY 10.000 ;\n"))


@pytest.mark.parametrize("old, new, says", [
    ("  PIN B\n", "  PIN A\n", "a second PIN of that name"),
    ("END LIBRARY\n", "", "no END LIBRARY"),
    ("  CLASS BLOCK ;\n", "", "has no CLASS line"),
    ("    USE ANALOG ;\n", "    USE ANALOG\n", "not understood: 'USE ANALOG'"),
    ("      LAYER Metal3 ;\n", "", "a RECT before any LAYER"),
    ("RECT 9.000 8.000 9.400 11.000", "RECT 9.000 8.000 9.000 11.000", "an empty RECT"),
    ("    PORT\n      LAYER Metal2", "    PORTS\n      LAYER Metal2", "not understood: 'PORTS'"),
    ("END LIBRARY\n", "END LIBRARY\nMACRO other\n", "after END LIBRARY"),
])
def test_a_garbled_lef_fails(old, new, says):
    with pytest.raises(LefError, match=says):
        lef.read(case(old, new))


def test_a_size_one_grid_step_off_the_gds_fails():
    assert problems(case(), box=(0.0, 1.0, 20.005, 11.0)) == [
        "box (0, 1) .. (20, 11) um, the GDS's (0, 1) .. (20.005, 11)"]
    assert problems(case("ORIGIN 0.000 -1.000", "ORIGIN 0.000 -0.995")) == [
        "box (0, 0.995) .. (20, 10.995) um, the GDS's (0, 1) .. (20, 11)",
        "PIN B reaches no edge of the cell"]


def test_a_pin_one_grid_step_inside_the_edge_fails():
    assert problems(case("RECT 0.000 5.000 4.000", "RECT 0.005 5.000 4.000")) == [
        "PIN A reaches no edge of the cell"]
    assert problems(case("RECT 9.000 8.000 9.400 11.000", "RECT 9.000 8.000 9.400 10.995")) == [
        "PIN B reaches no edge of the cell"]


def test_a_pin_on_poly_alone_fails():
    assert problems(case("LAYER Metal2 ;", "LAYER GatPoly ;")) == ["PIN A has no RECT on metal"]


@pytest.mark.parametrize("old, new, says", [
    ("USE POWER ;", "USE SIGNAL ;", "PIN VDD is USE SIGNAL, not POWER"),
    ("    USE GROUND ;\n", "", "PIN VSS is USE unset, not GROUND"),
    ("USE ANALOG ;", "USE SIGNAL ;", "PIN B is USE SIGNAL, not ANALOG"),
])
def test_a_wrong_use_fails(old, new, says):
    assert problems(case(old, new)) == [says]


def test_another_macro_or_class_fails():
    text = case("CLASS BLOCK ;", "CLASS CORE ;")
    assert lef.check(lef.read(text), "other", PORTS, BOX, PINS) == [
        "the macro is block, not other", "CLASS CORE, not BLOCK"]


# ------------------------------------------------------------------------------------------
# The GDS's box
# ------------------------------------------------------------------------------------------

def gds(path: Path, tops: int) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    for n in range(tops):
        layout.create_cell(f"top{n}").shapes(layout.layer(8, 0)).insert(
            db.Box(0, 830, 200240, 346850))
    layout.write(str(path))
    return path


def test_the_gds_box_in_um(tmp_path):
    assert lef.gds_box(gds(tmp_path / "one.gds", 1)) == (0.0, 0.83, 200.24, 346.85)


def test_a_missing_garbled_or_two_topped_gds_fails(tmp_path):
    with pytest.raises(LefError, match="no layout .*none.gds"):
        lef.gds_box(tmp_path / "none.gds")
    (tmp_path / "bad.gds").write_bytes(b"not a stream file")
    with pytest.raises(LefError, match="bad.gds"):
        lef.gds_box(tmp_path / "bad.gds")
    with pytest.raises(LefError, match="2 top cells, not one"):
        lef.gds_box(gds(tmp_path / "two.gds", 2))


# ------------------------------------------------------------------------------------------
# The built biquad
# ------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The biquad built in a copy's root, its LEF written twice."""
    root = tmp_path_factory.mktemp("lef")
    cell = biquad.build()
    tcl.run(cell, root)
    first = lef.write(root).read_bytes()
    second = lef.write(root).read_bytes()
    return root, cell, first, second


def test_two_runs_write_the_same_bytes(built):
    root, _, first, second = built
    assert first == second
    text = first.decode()
    assert text.splitlines()[0] == lef.NOTE.format(cell="biquad")
    assert str(root) not in text and "build/" not in text


def test_the_built_lef_holds_to_the_schematic_and_gds(built):
    root, *_ = built
    abstract = lef.held(root / "build" / "views" / "biquad.lef", root)
    assert list(abstract.pins) == render.render_biquad().split(".subckt biquad ")[1] \
        .splitlines()[0].split()
    for name, pin in abstract.pins.items():
        assert pin.use == lef.PINS[name][1].upper()
        assert [s for s in pin.shapes if s[0] in lef.METALS]

    layout = db.Layout()
    layout.read(str(root / "build" / "gds" / "biquad.gds"))
    box = layout.top_cell().dbbox()
    assert abstract.box == pytest.approx((box.left, box.bottom, box.right, box.top), abs=1e-6)


def test_the_size_is_the_floorplans(built):
    """Right and top edges by the floorplan's arithmetic, the bottom 0.03 um of pSD below
    the ring's diffusion."""
    root, cell, *_ = built
    abstract = lef.read((root / "build" / "views" / "biquad.lef").read_text())
    x0, y0, x1, y1 = abstract.box
    assert (x0, x1, y1) == (0.0, cell.width, cell.height)
    layout = db.Layout()
    layout.read(str(root / "build" / "gds" / "biquad.gds"))
    activ = layout.top_cell().dbbox_per_layer(layout.layer(1, 0))
    assert y0 == pytest.approx(activ.bottom - 0.03, abs=1e-6)


def test_bias_pins_on_top_signals_on_the_left_rails_across(built):
    root, *_ = built
    abstract = lef.read((root / "build" / "views" / "biquad.lef").read_text())
    sides = {name: {side for s in pin.shapes for side in lef.edges(s, abstract.box)}
             for name, pin in abstract.pins.items()}
    assert all(sides[n] == {"top"} for n in ("IB1", "IB2", "IB3", "IB4"))
    assert all(sides[n] == {"left"} for n in ("IN1", "IN2", "IN3", "IOUT", "VCM"))
    assert sides["VDD"] == sides["VSS"] == {"left", "right"}


def test_write_without_a_build_fails(tmp_path):
    with pytest.raises(LefError, match="run make layout first"):
        lef.write(tmp_path)


def test_magic_that_writes_nothing_fails(built, monkeypatch):
    root, *_ = built
    monkeypatch.setattr(lef.tcl.subprocess, "run",
                        lambda *args, **kwargs: type("Done", (), {"returncode": 0})())
    with pytest.raises(LefError, match="magic wrote no LEF for biquad"):
        lef.write(root)


def test_magic_past_its_time_fails(built, monkeypatch):
    root, *_ = built

    def slow(args, **kwargs):
        raise lef.tcl.subprocess.TimeoutExpired(args, kwargs["timeout"])

    monkeypatch.setattr(lef.tcl.subprocess, "run", slow)
    with pytest.raises(LefError, match="magic took over 300 s on the LEF of biquad"):
        lef.write(root)


# ------------------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------------------

def test_spread_keeps_order_and_gap():
    assert lef.spread([0.0, 100.0], 10.0) == [0.0, 100.0]
    assert lef.spread([0.0, 1.0], 10.0) == [-4.5, 5.5]
    assert lef.spread([5.0, 5.0, 5.0], 2.0) == [3.0, 5.0, 7.0]


def test_the_case_is_drawn_small(tmp_path):
    out = lef.draw(lef.read(case()), tmp_path / "block.png", "tests/cases/lef_block.lef")
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 80_000
    assert b"generated by taflay.views.lef from tests/cases/lef_block.lef" in data


def test_the_committed_picture_is_small():
    picture = Path(lef.ROOT, "views", "biquad_lef.png")
    assert picture.stat().st_size < 80_000


def test_picture_of_a_garbled_lef_fails(tmp_path, capsys):
    bad = tmp_path / "bad.lef"
    bad.write_text(case("SIZE 20.000 BY 10.000 ;", "SIZE 20.000 BY ;"))
    assert lef.main(["picture", str(bad), str(tmp_path / "bad.png")]) == 1
    assert "line 12: not understood" in capsys.readouterr().err
    assert not (tmp_path / "bad.png").exists()


def test_the_symbol_the_lef_and_the_datasheet_give_each_pin_one_direction():
    from taflay.views import datasheet, symbol
    sym = {name: direction for name, (_, direction) in symbol.PINS.items()}
    abstract = {name: {"input": "in", "output": "out", "inout": "inout"}[direction]
                for name, (direction, _) in lef.PINS.items()}
    sheet = {name.upper(): direction for name, (direction, _) in datasheet.PIN_ROLES.items()}
    committed = lef.read((lef.ROOT / "views" / "biquad.lef").read_text())
    written = {name: pin.direction.lower() for name, pin in committed.pins.items()}
    assert sym == abstract == sheet
    assert written == {name: {"in": "input", "out": "output"}.get(d, d) for name, d in sym.items()}
