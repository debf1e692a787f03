# ==========================================================================================
# tests/test_klvs.py: the kit LVS deck's stand-in, offline and on drawn cells
# ==========================================================================================
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from taflay.checks import klvs
from taflay.layout import tcl
from taflay.layout.blocks import ota
from taflay.layout.primitives import hbt_pair
from taflay.netlist import render

ROOT = Path(__file__).resolve().parents[1]
ROW = ("taflay:tool:kit_lvs   tool: the deck says so. "
       "Cells that mismatch through the deck's fault: {}\n")


# ---------------------------------------------------------------------------------------
# CDL copy
# ---------------------------------------------------------------------------------------

def test_cdl_names_each_kit_device_by_its_element():
    text = ("XMC2 OP VCAS C2 VSS sg13_hv_nmos w=2.0u l=0.5u ng=1 m=1\n"
            "XQ1A C1 INP E1 VSS npn13G2 Nx=1 le=0.9u we=0.07u\n"
            "XR1 N1 VCM VSS rppd w=1u l=50.33u\n"
            "XC1 N1 VSS cap_cmim w=8.11u l=8.11u m=82\n"
            "XD1 A B C VDD sg13_hv_pmos w=1u l=1u\n")
    assert klvs.cdl(text).splitlines() == [
        "MC2 OP VCAS C2 VSS sg13_hv_nmos w=2.0u l=0.5u ng=1 m=1",
        "Q1A C1 INP E1 VSS npn13G2 Nx=1 le=0.9u we=0.07u",
        "R1 N1 VCM VSS rppd w=1u l=50.33u",
        "C1 N1 VSS cap_cmim w=8.11u l=8.11u m=82",
        "MD1 A B C VDD sg13_hv_pmos w=1u l=1u"]


def test_cdl_keeps_calls_comments_and_cards():
    text = "* a comment\n.subckt top A B\nX1 A B ota\n.ends top\n"
    assert klvs.cdl(text) == text


def test_cdl_drops_only_devices_shorted_on_one_net():
    text = ("XQD1 VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u\n"
            "XQD2 VSS VSS VSS E npn13G2 le=0.9u we=0.07u\n")
    assert klvs.cdl(text).splitlines() == ["QD2 VSS VSS VSS E npn13G2 le=0.9u we=0.07u"]


def test_cdl_joins_continuation_lines():
    text = "XM1 D G\n+ S B sg13_hv_nmos w=1u\n+ l=1u\n"
    assert klvs.cdl(text) == "M1 D G S B sg13_hv_nmos w=1u l=1u\n"


@pytest.mark.parametrize("text", ["XM1 D sg13_hv_nmos w=1u\n", "XM1 w=1u D sg13_hv_nmos\n",
                                  "+ D G S B\n"])
def test_cdl_garbled_line_is_an_error(text):
    with pytest.raises(klvs.KlvsError):
        klvs.cdl(text)


# ---------------------------------------------------------------------------------------
# Labels below the top
# ---------------------------------------------------------------------------------------

def _labelled(path: Path) -> None:
    layout = db.Layout()
    top, child = layout.create_cell("top"), layout.create_cell("child")
    pin = layout.layer(8, 25)
    top.shapes(pin).insert(db.Text("OP", 0, 0))
    child.shapes(pin).insert(db.Text("D", 0, 0))
    child.shapes(layout.layer(30, 25)).insert(db.Text("D1", 0, 0))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(path))


def _texts(path: Path) -> dict[str, list[str]]:
    layout = db.Layout()
    layout.read(str(path))
    return {cell.name: sorted(s.text.string for li in layout.layer_indexes()
                              for s in cell.shapes(li).each(db.Shapes.STexts))
            for cell in layout.each_cell()}


def test_labels_stay_in_the_top_cell_only(tmp_path):
    _labelled(tmp_path / "in.gds")
    assert klvs.top_labels_only(tmp_path / "in.gds", "top", tmp_path / "out.gds") == 2
    assert _texts(tmp_path / "out.gds") == {"top": ["OP"], "child": []}


def test_a_missing_garbled_or_topless_layout_is_an_error(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    _labelled(tmp_path / "in.gds")
    for gds, top in (("none.gds", "top"), ("garbled.gds", "top"), ("in.gds", "ota")):
        with pytest.raises(klvs.KlvsError):
            klvs.top_labels_only(tmp_path / gds, top, tmp_path / "out.gds")


# ---------------------------------------------------------------------------------------
# The deck's log and the pending row
# ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [
    ("... : INFO : Congratulations! Netlists match.\n", True),
    ("... : ERROR : Netlists don't match\n", False)])
def test_verdict_reads_the_deck_log(tmp_path, text, expected):
    (tmp_path / "ota.log").write_text(text)
    assert klvs.verdict(tmp_path / "ota.log") is expected


@pytest.mark.parametrize("text", [
    "", "LVS Total Run time 1.2 seconds\n",
    "Congratulations! Netlists match.\nERROR : Netlists don't match\n"])
def test_an_undecided_or_missing_log_is_an_error(tmp_path, text):
    with pytest.raises(klvs.KlvsError):
        klvs.verdict(tmp_path / "none.log")
    (tmp_path / "ota.log").write_text(text)
    with pytest.raises(klvs.KlvsError):
        klvs.verdict(tmp_path / "ota.log")


@pytest.mark.parametrize("named, cells", [("none", set()), ("ota", {"ota"}),
                                          ("vdta2, ota.", {"ota", "vdta2"})])
def test_the_tool_row_names_the_deck_faults(tmp_path, named, cells):
    (tmp_path / "pending").write_text("# list\nbiquad:spec:x   why\n" + ROW.format(named))
    assert klvs.deck_faults(tmp_path / "pending") == cells


@pytest.mark.parametrize("text", [
    "biquad:spec:x   why\n",
    ROW.format("none") + ROW.format("ota"),
    "taflay:tool:kit_lvs   the deck says so. Cells that mismatch through the deck's fault: none\n",
    "taflay:tool:kit_lvs   tool: the deck says so\n",
    ROW.format("ota vdta1")])
def test_a_missing_or_garbled_tool_row_is_an_error(tmp_path, text):
    with pytest.raises(klvs.KlvsError):
        klvs.deck_faults(tmp_path / "none")
    (tmp_path / "pending").write_text(text)
    with pytest.raises(klvs.KlvsError):
        klvs.deck_faults(tmp_path / "pending")


def test_the_committed_row_names_no_cell():
    assert klvs.deck_faults(ROOT / "signoff" / "pending") == set()


# ---------------------------------------------------------------------------------------
# Verdict lines, with the deck replaced
# ---------------------------------------------------------------------------------------

def _tree(tmp_path: Path, cells: list[str], named: str) -> Path:
    (tmp_path / "build" / "gds").mkdir(parents=True)
    for cell in cells:
        (tmp_path / "build" / "gds" / f"{cell}.gds").write_text("")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(ROW.format(named))
    return tmp_path


def _deck(results: dict):
    def check(cell, gds, netlist, folder):
        if isinstance(results[cell], Exception):
            raise results[cell]
        return results[cell]
    return check


@pytest.mark.parametrize("order", [["ota", "vdta1"], ["vdta1", "ota"]])
def test_a_mismatch_fails_unless_named(tmp_path, monkeypatch, capsys, order):
    root = _tree(tmp_path, order, "vdta1")
    monkeypatch.setattr(klvs, "check", _deck({"ota": (False, "no match: net OP"),
                                              "vdta1": (False, "no match: net ZP")}))
    assert klvs.main(["--root", str(root), "-j", "1", *order]) == 1
    out = capsys.readouterr().out
    assert "klvs ota: no match: net OP\n" in out
    assert "klvs vdta1: no match: net ZP (named in taflay:tool:kit_lvs)\n" in out
    assert out.splitlines()[-1] == "klvs: 1 of 2 cells pass; failing: ota"


def test_an_error_fails_and_all_matching_passes(tmp_path, monkeypatch, capsys):
    root = _tree(tmp_path, ["ota", "ota2"], "ota")
    monkeypatch.setattr(klvs, "check", _deck({"ota": klvs.KlvsError("no schematic x"),
                                              "ota2": (True, "match")}))
    assert klvs.main(["--root", str(root)]) == 1
    assert "klvs ota: error: no schematic x" in capsys.readouterr().out
    monkeypatch.setattr(klvs, "check", _deck({"ota": (True, "match"), "ota2": (True, "match")}))
    assert klvs.main(["--root", str(root)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "klvs: 2 of 2 cells pass"


def test_no_cell_or_no_row_fails(tmp_path, capsys):
    root = _tree(tmp_path, [], "none")
    assert klvs.main(["--root", str(root)]) == 1
    (root / "build" / "gds" / "ota.gds").write_text("")
    (root / "signoff" / "pending").write_text("biquad:spec:x   why\n")
    assert klvs.main(["--root", str(root)]) == 1
    assert "not one" in capsys.readouterr().out


# ---------------------------------------------------------------------------------------
# The deck itself on drawn cells
# ---------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """ota and an hbt_pair with dummies, drawn by Magic, with their schematics."""
    root = tmp_path_factory.mktemp("klvs")
    pair = hbt_pair.build("pair_d2", devices="ABBA", dummies=2)
    tcl.run(pair, root)
    tcl.write_netlist(pair, root)
    tcl.run(ota.build("ota"), root)
    (root / "build" / "netlist" / "ota.spice").write_text(render.render("ota"))
    (root / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "pending", root / "signoff" / "pending")
    return root


def _run(root: Path, cell: str, netlist: str) -> tuple[bool, str]:
    path = root / "build" / "netlist" / f"{cell}_probe.spice"
    path.write_text(netlist)
    return klvs.check(cell, root / "build" / "gds" / f"{cell}.gds", path,
                      root / "build" / "klvs" / f"{cell}_probe")


def test_drawn_cells_match(drawn, capsys):
    assert klvs.main(["--root", str(drawn), "-j", "2", "ota", "pair_d2"]) == 0
    assert capsys.readouterr().out.splitlines()[:2] == ["klvs ota: match",
                                                        "klvs pair_d2: match"]


def test_outputs_swapped_in_the_schematic_fail(drawn):
    text = (drawn / "build" / "netlist" / "ota.spice").read_text()
    swapped = text.replace("XMC2 OP ", "XMC2 ON ").replace("XMC1 ON ", "XMC1 OP ")
    assert swapped != text
    assert _run(drawn, "ota", swapped)[0] is False


def test_a_device_on_the_wrong_collector_fails(drawn):
    text = (drawn / "build" / "netlist" / "pair_d2.spice").read_text()
    moved = text.replace("XQ1A C1 B1 ", "XQ1A C2 B1 ")
    assert moved != text
    good, detail = _run(drawn, "pair_d2", moved)
    assert good is False and detail.startswith("no match: ")


def test_outputs_swapped_in_the_layout_labels_fail(drawn, tmp_path):
    layout = db.Layout()
    layout.read(str(drawn / "build" / "gds" / "ota.gds"))
    top, swapped = layout.cell("ota"), 0
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each(db.Shapes.STexts):
            name = shape.text.string
            if name in ("OP", "ON"):
                shape.text = db.Text("ON" if name == "OP" else "OP", shape.text.trans)
                swapped += 1
    assert swapped >= 2
    gds = tmp_path / "ota.gds"
    layout.write(str(gds))
    good, detail = klvs.check("ota", gds, drawn / "build" / "netlist" / "ota.spice",
                              tmp_path / "run")
    assert good is False, detail
