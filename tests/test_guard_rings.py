# ==========================================================================================
# tests/test_guard_rings.py: the guard-ring check on small drawn layouts
# ==========================================================================================
import os
from pathlib import Path

import klayout.db as db
import pytest

from taflay.checks import guard_rings
from taflay.layout import gds, tcl
from taflay.layout.blocks import biquad
from taflay.layout.primitives import cap_array
from taflay.netlist import render, spice

DBU    = 0.001
HBT    = (-3.35, -3.33, 3.35, 3.78)  # the kit cell's GDS box
TAP_W  = 0.5
CNT    = 0.16
KIT_PR = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"


# ------------------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------------------

class Drawing:
    def __init__(self, top: str = "top"):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(top)
        self._hbt = None

    def box(self, layer: str, x0, y0, x1, y1, cell=None):
        index = self.layout.layer(*guard_rings.LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def loop(self, layer: str, x0, y0, x1, y1, w, gap: float = 0.0, cell=None):
        """Four sides of a loop; `gap` cuts the bottom side open in its middle."""
        middle = (x0 + x1) / 2
        if gap:
            self.box(layer, x0, y0, middle - gap / 2, y0 + w, cell)
            self.box(layer, middle + gap / 2, y0, x1, y0 + w, cell)
        else:
            self.box(layer, x0, y0, x1, y0 + w, cell)
        self.box(layer, x0, y1 - w, x1, y1, cell)
        self.box(layer, x0, y0, x0 + w, y1, cell)
        self.box(layer, x1 - w, y0, x1, y1, cell)

    def ring(self, kind: str, x0, y0, x1, y1, gap: float = 0.0, contacts: bool = True,
             cell=None):
        """A tap ring whose diffusion's outer box is (x0, y0)..(x1, y1)."""
        implant = "pSD" if kind == "p" else "NWell"
        grow = 0.03 if kind == "p" else 0.24
        self.loop("Activ", x0, y0, x1, y1, TAP_W, gap, cell)
        self.loop(implant, x0 - grow, y0 - grow, x1 + grow, y1 + grow, TAP_W + 2 * grow,
                  gap, cell)
        self.loop("Metal1", x0, y0, x1, y1, TAP_W, gap, cell)
        if contacts:
            y = y1 - TAP_W / 2  # on the top side, which no gap cuts
            for k in range(3):
                x = x0 + 1 + k * 0.5
                self.box("Cont", x - CNT / 2, y - CNT / 2, x + CNT / 2, y + CNT / 2, cell)

    def hbt(self, x: float, y: float, own_contacts: bool = False):
        """An npn13G2 cell like the kit's: a closed p+ ring at its box, no contact."""
        if self._hbt is None:
            self._hbt = self.layout.create_cell(guard_rings.HBT)
            self.loop("Activ", *HBT, 0.3, cell=self._hbt)
            self.loop("pSD", *HBT, 0.31, cell=self._hbt)
            if own_contacts:
                self.loop("Metal1", *HBT, 0.3, cell=self._hbt)
                self.box("Cont", -0.08, HBT[3] - 0.23, 0.08, HBT[3] - 0.07, cell=self._hbt)
        self.top.insert(db.DCellInstArray(self._hbt.cell_index(), db.DTrans(db.DVector(x, y))))

    def mim(self, x0, y0, x1, y1):
        self.box("MIM", x0, y0, x1, y1)

    def check(self, required=guard_rings.KINDS) -> guard_rings.Verdict:
        return guard_rings.check_layout(self.layout, required)


def ringed_hbt(d: Drawing, x: float, y: float, p: bool = True, n: bool = True,
               gap: float = 0.0):
    """An npn13G2 at (x, y) in a p-tap ring 1 um out, in an n-tap ring 2 um further."""
    x0, y0, x1, y1 = x + HBT[0], y + HBT[1], x + HBT[2], y + HBT[3]
    d.hbt(x, y)
    if p:
        d.ring("p", x0 - 1.5, y0 - 1.5, x1 + 1.5, y1 + 1.5, gap)
    if n:
        d.ring("n", x0 - 4.0, y0 - 4.0, x1 + 4.0, y1 + 4.0)


def ringed_mim(d: Drawing, x: float, y: float, ring: bool = True):
    d.mim(x, y, x + 5, y + 5)
    if ring:
        d.ring("p", x - 1.5, y - 1.5, x + 6.5, y + 6.5)


def reasons(verdict):
    return [(device.kind, ring) for device, ring in verdict.missing]


# ------------------------------------------------------------------------------------------
# Rings present and missing
# ------------------------------------------------------------------------------------------

def test_all_rings_present_pass():
    d = Drawing()
    ringed_hbt(d, 0, 0)
    ringed_mim(d, 30, 0)
    verdict = d.check()
    assert verdict.good and verdict.checked == {"npn13G2": 1, "cmim": 1}
    assert verdict.lines() == ["rings top: npn13G2 1 of 1 in a p-tap ring inside an n-tap ring",
                               "rings top: cmim 1 of 1 in a p-tap ring"]
    assert verdict.verdict() == "rings: pass"


def test_hbt_without_its_n_tap_ring_fails():
    d = Drawing()
    ringed_hbt(d, 0, 0, n=False)
    ringed_mim(d, 30, 0)
    verdict = d.check()
    assert not verdict.good
    assert reasons(verdict) == [("npn13G2", "no n-tap ring around its p-tap ring")]
    assert verdict.lines()[0] == ("rings top: npn13G2 at (0.000, 0.225) in top not "
                                  "enclosed: no n-tap ring around its p-tap ring")
    assert verdict.verdict() == "rings: FAIL, 1 device not enclosed"


def test_hbt_without_its_p_tap_ring_fails():
    d = Drawing()
    ringed_hbt(d, 0, 0, p=False)
    ringed_mim(d, 30, 0)
    assert reasons(d.check()) == [("npn13G2", "no p-tap ring around it")]


def test_mim_without_its_ring_fails():
    d = Drawing()
    ringed_hbt(d, 0, 0)
    ringed_mim(d, 30, 0, ring=False)
    verdict = d.check()
    assert reasons(verdict) == [("cmim", "no p-tap ring around it")]
    assert "rings top: cmim 0 of 1 in a p-tap ring" in verdict.lines()


def test_an_n_tap_ring_alone_is_no_p_tap_ring_for_a_mim():
    d = Drawing()
    ringed_hbt(d, 0, 0)
    d.mim(30, 0, 35, 5)
    d.ring("n", 28.5, -1.5, 36.5, 6.5)
    assert reasons(d.check()) == [("cmim", "no p-tap ring around it")]


@pytest.mark.parametrize("ring", ["p", "n"])
def test_a_ring_with_a_one_contact_gap_is_open(ring):
    d = Drawing()
    x0, y0, x1, y1 = HBT
    d.hbt(0, 0)
    d.ring("p", x0 - 1.5, y0 - 1.5, x1 + 1.5, y1 + 1.5, CNT if ring == "p" else 0.0)
    d.ring("n", x0 - 4.0, y0 - 4.0, x1 + 4.0, y1 + 4.0, CNT if ring == "n" else 0.0)
    ringed_mim(d, 30, 0)
    expected = "no p-tap ring around it" if ring == "p" else \
        "no n-tap ring around its p-tap ring"
    assert reasons(d.check()) == [("npn13G2", expected)]


def test_a_ring_without_a_contact_is_no_ring():
    d = Drawing()
    x0, y0, x1, y1 = HBT
    d.hbt(0, 0)
    d.ring("p", x0 - 1.5, y0 - 1.5, x1 + 1.5, y1 + 1.5, contacts=False)
    d.ring("n", x0 - 4.0, y0 - 4.0, x1 + 4.0, y1 + 4.0)
    ringed_mim(d, 30, 0)
    assert reasons(d.check()) == [("npn13G2", "no p-tap ring around it")]


def test_a_p_tap_ring_inside_nwell_is_no_p_tap_ring():
    d = Drawing()
    ringed_hbt(d, 0, 0)
    ringed_mim(d, 30, 0)
    d.box("NWell", 27, -3, 38, 8)
    assert reasons(d.check()) == [("cmim", "no p-tap ring around it")]


def test_a_p_tap_ring_that_crosses_the_n_tap_ring_is_not_inside_it():
    d = Drawing()
    x0, y0, x1, y1 = HBT
    d.hbt(0, 0)
    d.ring("p", x0 - 1.5, y0 - 1.5, x1 + 1.5, y1 + 1.5)
    d.ring("n", x0 - 1.0, y0 - 4.0, x1 + 4.0, y1 + 4.0)  # its left side over the p ring
    ringed_mim(d, 30, 0)
    assert not d.check().good


@pytest.mark.parametrize("inset, enclosed", [(0.0, True), (0.005, False)])
def test_a_hole_just_round_the_device_and_one_grid_step_inside_it(inset, enclosed):
    # the p ring's hole equals the device's box, then reaches 5 nm into it on the left
    d = Drawing()
    x0, y0, x1, y1 = HBT
    d.hbt(0, 0)
    d.ring("p", x0 + inset - TAP_W, y0 - TAP_W, x1 + TAP_W, y1 + TAP_W)
    d.ring("n", x0 - 4.0, y0 - 4.0, x1 + 4.0, y1 + 4.0)
    ringed_mim(d, 30, 0)
    expected = [] if enclosed else [("npn13G2", "no p-tap ring around it")]
    assert reasons(d.check()) == expected


def test_a_device_outside_every_ring_fails():
    d = Drawing()
    ringed_hbt(d, 0, 0)
    ringed_mim(d, 30, 0)
    d.hbt(60, 0)
    verdict = d.check()
    assert [(dev.kind, dev.place(DBU), ring) for dev, ring in verdict.missing] == [
        ("npn13G2", "(60.000, 0.225)", "no p-tap ring around it")]
    assert "rings top: npn13G2 1 of 2 in a p-tap ring inside an n-tap ring" in verdict.lines()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_devices_one_enclosed_in_either_order(order):
    d = Drawing()
    places = [(0, 0, True), (40, 0, False)]
    for k in order:
        x, y, ringed = places[k]
        ringed_hbt(d, x, y, n=ringed, p=ringed)
    ringed_mim(d, 80, 0)
    verdict = d.check()
    assert [dev.place(DBU) for dev, _ in verdict.missing] == ["(40.000, 0.225)"]
    assert verdict.checked["npn13G2"] == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_mims_one_enclosed_in_either_order(order):
    d = Drawing()
    ringed_hbt(d, 0, 0)
    mims = [(30, 0, True), (50, 0, False)]
    for k in order:
        ringed_mim(d, *mims[k])
    verdict = d.check()
    assert [(dev.kind, dev.place(DBU)) for dev, _ in verdict.missing] == [
        ("cmim", "(52.500, 2.500)")]


# ------------------------------------------------------------------------------------------
# The kit cell's own ring
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("own_contacts", [False, True])
def test_the_kit_cells_own_ring_alone_does_not_count(own_contacts):
    # even contacted on Metal1, a ring inside the kit cell is not one of taflay's
    d = Drawing()
    d.hbt(0, 0, own_contacts)
    d.ring("n", HBT[0] - 4.0, HBT[1] - 4.0, HBT[2] + 4.0, HBT[3] + 4.0)
    ringed_mim(d, 30, 0)
    assert reasons(d.check()) == [("npn13G2", "no p-tap ring around it")]


def test_the_kits_npn13g2_read_from_its_gds():
    assert KIT_PR.is_file(), f"no kit GDS at {KIT_PR}"
    layout = db.Layout()
    layout.read(str(KIT_PR))
    hbt = layout.cell(guard_rings.HBT)
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(hbt.cell_index(), db.Trans()))
    for cell in [c for c in layout.top_cells() if c.name != "top"]:
        cell.prune_cell()
    alone = guard_rings.check_layout(layout, required=("npn13G2",))
    assert reasons(alone) == [("npn13G2", "no p-tap ring around it")]


# ------------------------------------------------------------------------------------------
# Inputs that give no verdict
# ------------------------------------------------------------------------------------------

def test_a_missing_kind_fails():
    d = Drawing()
    ringed_hbt(d, 0, 0)
    verdict = d.check()
    assert not verdict.good and verdict.missing == []
    assert "rings top: cmim none found, so nothing is checked" in verdict.lines()
    assert verdict.verdict() == "rings: FAIL, a device kind to check is missing"
    assert d.check(required=("npn13G2",)).good


def test_two_top_cells_fail():
    d = Drawing()
    ringed_hbt(d, 0, 0)
    d.layout.create_cell("stray")
    with pytest.raises(guard_rings.RingsError, match="2 top cells"):
        d.check()


def test_missing_and_garbled_gds_fail(tmp_path, capsys):
    with pytest.raises(guard_rings.RingsError, match="no layout"):
        guard_rings.check(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"not a stream" * 8)
    with pytest.raises(guard_rings.RingsError, match="unreadable"):
        guard_rings.check(garbled)
    assert guard_rings.main([str(tmp_path / "none.gds")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "rings: FAIL, no verdict"


def test_main_passes_a_good_layout_and_fails_a_bad_one(tmp_path, capsys):
    good, bad = Drawing(), Drawing()
    for d, n in ((good, True), (bad, False)):
        ringed_hbt(d, 0, 0, n=n)
        ringed_mim(d, 30, 0)
        d.layout.write(str(tmp_path / f"{'good' if n else 'bad'}.gds"))
    assert guard_rings.main([str(tmp_path / "good.gds")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "rings: pass"
    assert guard_rings.main([str(tmp_path / "bad.gds")]) == 1
    out = capsys.readouterr().out
    assert "not enclosed" in out and out.splitlines()[-1] == "rings: FAIL, 1 device not enclosed"


# ------------------------------------------------------------------------------------------
# The drawn biquad
# ------------------------------------------------------------------------------------------

def test_the_drawn_biquad_has_every_device_ringed(tmp_path):
    path = tcl.run(biquad.build(), tmp_path)
    verdict = guard_rings.check(path)
    assert verdict.good, "\n".join(verdict.lines())

    # counted apart: the schematic's 36 HBTs and the 14 shorted dummies, one at each end of
    # the seven pair rows (one a section, two in ota2, one a replica), which LVS drops
    hbts = spice.flatten(spice.parse(render.render_biquad()), render.TOP)
    assert len(hbts) == 36
    layout = db.Layout()
    layout.read(str(path))
    trans = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*gds.KIT_LAYERS["TRANS"]))).merged()
    assert verdict.checked["npn13G2"] == len(hbts) + 14 == trans.count()

    # every unit of the array's grid, its ring of dummies included
    _, params = biquad.grid.GRID[biquad.ARRAY]
    grid = cap_array.placement(params["units"], biquad.ARRAY, params["rows"])
    assert verdict.checked["cmim"] == sum(map(len, grid)) == 195
