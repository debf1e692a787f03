# ==========================================================================================
# tests/test_rppd.py: the segmented rppd, its EXTBlock and its resistance
# ==========================================================================================
import os
import re
import subprocess
from dataclasses import asdict
from pathlib import Path

import klayout.db as db
import pytest

from taflay import design, sizing
from taflay.layout import gds, tcl
from taflay.layout.build import GRID
from taflay.layout.primitives import rppd
from taflay.layout.tcl import LayoutError
from taflay.netlist import render
from tests import ngspice

KIT_GDS = (Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_pr"
           / "gds" / "sg13g2_pr.gds")
CONT = (6, 0)
METAL1 = (8, 0)
LINE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+w=(\S+)u\s+l=(\S+)u\b")


def grid_cell(name: str, **change) -> tcl.Cell:
    module, params = GRID[name]
    assert module == "rppd"
    return rppd.build(name, **{**params, **change})


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The grid's rppd cells, each built with Magic: name -> (Cell, GDS path)."""
    root = tmp_path_factory.mktemp("rppd")
    out = {}
    for name in ("rppd_r1", "rppd_r2", "rppd_w05"):
        cell = grid_cell(name)
        out[name] = (cell, tcl.run(cell, root))
    return out


# ---------------------------------------------------------------------------------------
# Drawn bodies against the schematic
# ---------------------------------------------------------------------------------------

def flat(layout: db.Layout, top: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def drawn(path: Path, top: str) -> list[tuple[float, float, bool]]:
    """(w, l, shorted) of every rppd body in the GDS, left to right. A body is shorted when
    one Metal1 shape holds the contacts of both its heads."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(top)
    assert cell is not None, f"{path} has no cell {top}"
    bodies = flat(layout, cell, gds.POLYRES)
    poly = (flat(layout, cell, gds.GATPOLY) + bodies).merged()
    contacts, metal = flat(layout, cell, CONT), flat(layout, cell, METAL1)
    out = []
    for body in sorted(bodies.each(), key=lambda p: p.bbox().left):
        box = body.bbox()
        heads = contacts & poly.interacting(db.Region(body))
        above = heads & db.Region(db.Box(box.left, box.top, box.right, box.top + 10**6))
        below = heads & db.Region(db.Box(box.left, box.bottom - 10**6, box.right, box.bottom))
        assert not above.is_empty() and not below.is_empty(), f"a body of {top} lacks a head"
        shorted = not (metal.interacting(above) & metal.interacting(below)).is_empty()
        out.append((round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3),
                    shorted))
    return out


def schematic(spice: str, name: str) -> list[tuple[float, float, bool]]:
    """(w, l, shorted) of every rppd line of subcircuit `name`, in order."""
    inside, out = False, []
    for line in spice.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and (m := LINE.match(line)):
            out.append((float(m.group(4)), float(m.group(5)), m.group(1) == m.group(2)))
    assert out, f"no rppd line in subcircuit {name}"
    return out


def disagreements(path: Path, spice: str, top: str) -> list[str]:
    """Every way the drawn bodies differ from the schematic's lines, body by body."""
    bodies, lines = drawn(path, top), schematic(spice, top)
    found = []
    if len(bodies) != len(lines):
        found.append(f"{len(bodies)} bodies drawn, {len(lines)} in the schematic")
    for i, (b, s) in enumerate(zip(bodies, lines)):
        if b[:2] != pytest.approx(s[:2], abs=1e-6):
            found.append(f"body {i}: drawn {b[0]} x {b[1]} um, schematic {s[0]} x {s[1]} um")
        if b[2] != s[2]:
            found.append(f"body {i}: {'a dummy' if b[2] else 'a segment'} drawn")
    return found


@pytest.mark.parametrize("name", ["rppd_r1", "rppd_r2", "rppd_w05"])
def test_drawn_bodies_are_the_schematic(built, name):
    cell, path = built[name]
    assert disagreements(path, cell.spice, name) == []
    params = GRID[name][1]
    bodies = drawn(path, name)
    dummies = params.get("dummies", 1)
    assert [b[2] for b in bodies] == [True] * dummies + [False] * params["segments"] \
        + [True] * dummies


def test_biquad_schematic_places_the_drawn_text():
    for key, name in render.RESISTOR_CELLS.items():
        assert render.resistor(key) == grid_cell(name).spice


def test_r1_layout_against_r2_schematic_fails(built):
    (_, r1_gds), (r2, _) = built["rppd_r1"], built["rppd_r2"]
    spice = r2.spice.replace("rppd_r2", "rppd_r1")
    assert disagreements(r1_gds, spice, "rppd_r1")


def test_schematic_with_one_segment_fewer_fails(built):
    _, path = built["rppd_r1"]
    fewer = grid_cell("rppd_r1", segments=4)
    found = disagreements(path, fewer.spice, "rppd_r1")
    assert "7 bodies drawn, 6 in the schematic" in found


def test_schematic_dummy_as_segment_fails(built):
    cell, path = built["rppd_r1"]
    spice = cell.spice.replace("XR0 VSS VSS VSS", "XR0 A VSS VSS")
    assert disagreements(path, spice, "rppd_r1") == ["body 0: a dummy drawn"]


# ---------------------------------------------------------------------------------------
# Resistance at tt
# ---------------------------------------------------------------------------------------

def _op_ohms(folder: Path, title: str, circuit: str) -> float:
    """Resistance from node A to ground at tt, from an operating point at 1 V."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = f"""* {title}
{ngspice.header()}
{circuit}
V1 A 0 1
.control
op
let r = -1 / i(v1)
print r
.endc
.end
"""
    return ngspice.run(folder, deck)["r"]


def ohms(folder: Path, cell: tcl.Cell) -> float:
    """A to B of the cell's schematic subcircuit, VSS at B."""
    return _op_ohms(folder, f"{cell.name} from A to B", f"{cell.spice}\nX1 A 0 0 {cell.name}")


def single_body(folder: Path, l: float) -> float:
    return _op_ohms(folder, "one rppd body",
                    f"XR1 A 0 0 rppd w={sizing.RESISTORS.w}u l={l}u m=1 b=0")


def on_target(measured: float, target: float, rel: float = 0.01) -> bool:
    """A drawn resistor within rel of its hand value."""
    if not measured > 0 or not target > 0:
        raise ValueError(f"resistances must be positive, got {measured} and {target}")
    return abs(measured / target - 1) <= rel


@pytest.fixture(scope="module")
def r1_r2(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ohms")
    return (ohms(folder / "r1", grid_cell("rppd_r1")), ohms(folder / "r2", grid_cell("rppd_r2")))


def test_drawn_r1_r2_are_the_design_point(r1_r2):
    r1, r2 = r1_r2
    assert on_target(r1, 1 / design.G1) and on_target(r2, sizing.R2_OVER / design.G2)
    assert (round(r1 / 1e3, 2), round(r2 / 1e3, 2)) == (13.00, 26.20)


def test_grid_cells_are_the_segmented_sizes():
    for name, key in (("rppd_r1", "R1"), ("rppd_r2", "R2")):
        assert GRID[name][1] == asdict(sizing.SEGMENTED[key])


def test_hand_formula_is_the_model(r1_r2):
    for (r, key) in zip(r1_r2, ("R1", "R2")):
        s = sizing.SEGMENTED[key]
        assert r == pytest.approx(s.segments * sizing.rppd_ohms(s.w, s.l), rel=1e-4)


def test_r1_and_r2_swapped_fail(r1_r2):
    r1, r2 = r1_r2
    assert not on_target(r2, 1 / design.G1)
    assert not on_target(r1, 1 / design.G2)


def test_half_the_segments_fails(tmp_path):
    for name, g in (("rppd_r1", design.G1), ("rppd_r2", design.G2)):
        half = grid_cell(name, segments=GRID[name][1]["segments"] // 2)
        assert not on_target(ohms(tmp_path / name, half), 1 / g)


def test_judge_at_one_percent():
    target = 1 / design.G1
    assert on_target(target * 1.0099, target) and on_target(target * 0.9901, target)
    assert not on_target(target * 1.0101, target)
    assert not on_target(target * 0.9899, target)


def test_judge_refuses_a_non_positive_resistance():
    with pytest.raises(ValueError):
        on_target(0.0, 1 / design.G1)
    with pytest.raises(ValueError):
        on_target(float("nan"), 1 / design.G1)


def test_segmented_and_single_body_agree(tmp_path, r1_r2):
    r1, r2 = r1_r2
    assert r1 == pytest.approx(single_body(tmp_path / "r1", sizing.RESISTORS.l1), rel=0.002)
    assert r2 == pytest.approx(single_body(tmp_path / "r2", sizing.RESISTORS.l2), rel=0.002)


# ---------------------------------------------------------------------------------------
# EXTBlock
# ---------------------------------------------------------------------------------------

def region(path: Path, cell: str, layer: tuple[int, int]) -> db.Region:
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(layout.cell(cell).shapes(index))


def kit_rppd_without_extblock(path: Path) -> db.Region:
    """Write the kit's rppd cell without its EXTBlock to `path`; return that EXTBlock."""
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    layout = db.Layout()
    layout.dbu = kit.dbu
    layout.create_cell("rppd").copy_tree(kit.cell("rppd"))
    index = layout.find_layer(*gds.EXTBLOCK)
    want = db.Region(layout.cell("rppd").shapes(index))
    layout.cell("rppd").shapes(index).clear()
    layout.write(str(path))
    return want


def test_extblock_is_where_the_kit_puts_it(tmp_path):
    path = tmp_path / "kit_rppd.gds"
    want = kit_rppd_without_extblock(path)
    assert not want.is_empty()
    assert gds.add_extblock(path) == ["rppd"]
    assert (region(path, "rppd", gds.EXTBLOCK) ^ want).is_empty()
    assert gds.add_extblock(path) == []  # a second pass adds nothing


def test_built_cells_have_extblock_over_psd_and_salblock(built):
    _, path = built["rppd_r1"]
    layout = db.Layout()
    layout.read(str(path))
    devices = [c for c in layout.each_cell() if not region(path, c.name, gds.POLYRES).is_empty()]
    assert devices  # Magic writes one cell for bodies of one size
    for c in devices:
        extblock = region(path, c.name, gds.EXTBLOCK)
        cover = region(path, c.name, gds.PSD) + region(path, c.name, gds.SALBLOCK)
        assert (extblock ^ cover.merged()).is_empty(), c.name
    assert region(path, "rppd_r1", gds.EXTBLOCK).is_empty()
    top = layout.cell("rppd_r1")
    bodies = flat(layout, top, gds.POLYRES)
    assert bodies.count() == 7
    assert (bodies - flat(layout, top, gds.EXTBLOCK)).is_empty()


def test_gds_without_rppd_is_unchanged(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("no_rppd")
    for layer, box in ((gds.GATPOLY, (0, 0, 500, 2000)), (gds.PSD, (-180, -180, 680, 2180)),
                       (gds.SALBLOCK, (-200, 500, 700, 1500)), (METAL1, (0, 0, 500, 300))):
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    path = tmp_path / "no_rppd.gds"
    layout.write(str(path))
    before = path.read_bytes()
    assert gds.add_extblock(path) == []
    assert path.read_bytes() == before


def test_rhigh_with_nsd_gets_no_extblock(tmp_path):
    path = tmp_path / "kit_rppd.gds"
    kit_rppd_without_extblock(path)
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("rppd").shapes(layout.layer(*gds.NSD)).insert(db.Box(-180, -610, 680, 1110))
    layout.write(str(path))
    assert gds.add_extblock(path) == []


@pytest.mark.parametrize("content", [None, b"", b"not a stream file\n" * 8, "half"])
def test_missing_or_garbled_gds_raises(built, tmp_path, content):
    path = tmp_path / "bad.gds"
    if content == "half":
        good = built["rppd_w05"][1].read_bytes()
        content = good[:len(good) // 2]
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(gds.GdsError, match="no layout|unreadable layout"):
        gds.add_extblock(path)


def test_garbled_gds_from_magic_names_its_file(tmp_path, monkeypatch):
    """A build whose Magic run leaves a GDS that klayout cannot read fails on that file."""
    cell = grid_cell("rppd_w05")

    def magic(args, cwd, **_):
        (Path(cwd) / f"{cell.name}.gds").write_bytes(b"not a stream file\n" * 8)
        return subprocess.CompletedProcess(args, 0)

    monkeypatch.setattr(tcl.subprocess, "run", magic)
    written = tmp_path / "build" / "magic" / cell.name / f"{cell.name}.gds"
    message = f"^rppd_w05: unreadable layout {re.escape(str(written))}"
    with pytest.raises(LayoutError, match=message):
        tcl.run(cell, tmp_path)


# ---------------------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------------------

GOOD = {"w": 1.0, "l": 9.85, "segments": 5, "dummies": 1, "tie": "VSS"}


@pytest.mark.parametrize("change, message", [
    ({"w": 0}, "w must be a positive length"),
    ({"w": -1.0}, "w must be a positive length"),
    ({"w": True}, "w must be a positive length"),
    ({"w": "1.0"}, "w must be a positive length"),
    ({"w": float("nan")}, "w must be a positive length"),
    ({"w": float("inf")}, "w must be a positive length"),
    ({"l": 0.0}, "l must be a positive length"),
    ({"l": -9.85}, "l must be a positive length"),
    ({"l": None}, "l must be a positive length"),
    ({"w": 1.005}, "w 1.005 um is not a multiple of 0.01 um"),
    ({"l": 9.855}, "l 9.855 um is not a multiple of 0.01 um"),
    ({"w": 0.49}, "w 0.49 um is below the kit's minimum"),
    ({"l": 0.49}, "l 0.49 um is below the kit's minimum"),
    ({"segments": 0}, "segments must be a positive integer"),
    ({"segments": -2}, "segments must be a positive integer"),
    ({"segments": 5.0}, "segments must be a positive integer"),
    ({"segments": True}, "segments must be a positive integer"),
    ({"dummies": -1}, "dummies must be a non-negative integer"),
    ({"dummies": 1.0}, "dummies must be a non-negative integer"),
    ({"dummies": False}, "dummies must be a non-negative integer"),
    ({"tie": "GND"}, "tie must be one of VSS, ends"),
])
def test_bad_parameter_raises(change, message):
    with pytest.raises(LayoutError, match=f"^rppd bad: {message}"):
        rppd.build("bad", **{**GOOD, **change})


def test_schematic_refuses_an_unknown_tie():
    with pytest.raises(ValueError, match="^rppd bad: tie must be one of VSS, ends"):
        render.segmented("bad", **{**GOOD, "tie": "GND"})


@pytest.mark.parametrize("what, past, at", [
    ("w", 0.49, 0.5), ("l", 0.49, 0.5), ("segments", 0, 1), ("dummies", -1, 0),
    ("w", 0.995, 1.0),
])
def test_step_past_each_limit(what, past, at):
    with pytest.raises(LayoutError, match=f"^rppd bad: {what} "):
        rppd.build("bad", **{**GOOD, what: past})
    assert rppd.build("good", **{**GOOD, what: at}).spice.count(" rppd ") >= 1


def test_kit_minimum_body_is_drawn_as_asked(tmp_path):
    cell = rppd.build("rppd_min", w=0.5, l=0.5, segments=1, dummies=0)
    path = tcl.run(cell, tmp_path)
    assert drawn(path, "rppd_min") == [(0.5, 0.5, False)]
    assert disagreements(path, cell.spice, "rppd_min") == []


def test_schematic_is_one_line_a_body_with_the_chain():
    cell = rppd.build("r", w=1.0, l=2.0, segments=3, dummies=2, tie="ends")
    lines = [line for line in cell.spice.splitlines() if line.startswith("XR")]
    assert [line.split()[1:4] for line in lines] == [
        ["A", "A", "VSS"], ["A", "A", "VSS"], ["A", "N1", "VSS"], ["N1", "N2", "VSS"],
        ["N2", "B", "VSS"], ["B", "B", "VSS"], ["B", "B", "VSS"]]
    assert ".subckt r A B VSS\n" in cell.spice
    assert list(cell.pins) == ["A", "B", "VSS"]
