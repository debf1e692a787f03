# ==========================================================================================
# taflay/checks/guard_rings.py: every HBT and MIM inside its tap rings
# ==========================================================================================
"""A ring counts where it is drawn in taflay's own cells: the kit's npn13G2 cell holds a
closed p+ ring of its own, and Magic's kit generators can draw rings too, so the shapes of
those cells are left out before any ring is looked for. A ring is one polygon of tap
diffusion with a hole, and a contact under Metal1 on it. An npn13G2 must lie in the hole of
a p-tap ring outside NWell, and that ring in the hole of an n-tap ring in NWell; a MIM needs
the p-tap ring alone."""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from taflay.layout import gds as gdsii

ROOT = Path(__file__).resolve().parents[2]

# the layers a ring and its devices are read from
LAYERS = {name: gdsii.KIT_LAYERS[name] for name in (
    "Activ", "Cont", "nSD:block", "Metal1", "pSD", "NWell", "MIM")}

HBT = "npn13G2"
# Kit cells whose shapes make no ring: the npn13G2 read from the kit's GDS with its
# children, and the cells that Magic's kit generators name DEVICE_XXXXXX.
KIT_CELL = re.compile(r"^(npn13G2(_.*)?|(sg13_(hv|lv)_(nmos|pmos)|cap_cmim|cap_rfcmim|rppd"
                      r"|rhigh|rsil|ptap1|ntap1)_[A-Z0-9]{6})$")
KINDS = (HBT, "cmim")


class RingsError(Exception):
    """An input that gives no verdict: a missing, garbled or ambiguous layout."""


@dataclass(frozen=True)
class Device:
    kind:  str
    where: str            # the cell path from the top
    box:   db.Box         # in dbu of the top cell

    def place(self, dbu: float) -> str:
        centre = self.box.center()
        return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


@dataclass
class Verdict:
    cell:     str
    dbu:      float
    checked:  dict[str, int] = field(default_factory=dict)
    missing:  list[tuple[Device, str]] = field(default_factory=list)
    required: tuple[str, ...] = KINDS

    @property
    def good(self) -> bool:
        present = all(self.checked.get(kind, 0) > 0 for kind in self.required)
        return present and not self.missing

    def lines(self) -> list[str]:
        out = []
        for device, ring in self.missing:
            out.append(f"rings {self.cell}: {device.kind} at {device.place(self.dbu)} in "
                       f"{device.where} not enclosed: {ring}")
        for kind in KINDS:
            count = self.checked.get(kind, 0)
            bad = sum(1 for d, _ in self.missing if d.kind == kind)
            need = "a p-tap ring inside an n-tap ring" if kind == HBT else "a p-tap ring"
            if count == 0:
                absent = "none found" + (", so nothing is checked" if kind in self.required
                                         else "")
                out.append(f"rings {self.cell}: {kind} {absent}")
            else:
                out.append(f"rings {self.cell}: {kind} {count - bad} of {count} in {need}")
        return out

    def verdict(self) -> str:
        if self.good:
            return "rings: pass"
        bad = len(self.missing)
        return f"rings: FAIL, {bad} device{'s' if bad != 1 else ''} not enclosed" \
            if bad else "rings: FAIL, a device kind to check is missing"


# ---------------------------------------------------------------------------------------
# Layers and rings
# ---------------------------------------------------------------------------------------

def _kit_cells(layout: db.Layout) -> list[int]:
    return [c.cell_index() for c in layout.each_cell() if KIT_CELL.match(c.name)]


def own_layers(layout: db.Layout, top: db.Cell) -> dict[str, db.Region]:
    """A merged region a layer of the top cell, flattened, without the kit cells' shapes."""
    kit = _kit_cells(layout)
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            layers[name] = db.Region()
            continue
        shapes = top.begin_shapes_rec(index)
        if kit:
            shapes.unselect_cells(kit)
        layers[name] = db.Region(shapes).merged()
    return layers


def rings(tap: db.Region, layers: dict[str, db.Region]) -> list[db.Polygon]:
    """Each polygon of tap diffusion that is closed round a hole and has a contact under
    Metal1 on it."""
    tied = layers["Cont"] & layers["Metal1"]
    found = []
    for polygon in tap.merged().each():
        if polygon.holes() == 0:
            continue
        if (tied & db.Region(polygon)).is_empty():
            continue
        found.append(polygon)
    return found


def p_taps(layers: dict[str, db.Region]) -> db.Region:
    return (layers["Activ"] & layers["pSD"]) - layers["NWell"]


def n_taps(layers: dict[str, db.Region]) -> db.Region:
    return (layers["Activ"] & layers["NWell"]) - layers["pSD"] - layers["nSD:block"]


def _holes(ring: db.Polygon) -> db.Region:
    holes = db.Region()
    for n in range(ring.holes()):
        holes.insert(db.Polygon(list(ring.each_point_hole(n))))
    return holes


def _inside(shape: db.Region, holes: db.Region) -> bool:
    return not shape.is_empty() and (shape - holes).is_empty()


def _hull(ring: db.Polygon) -> db.Region:
    return db.Region(db.Polygon(list(ring.each_point_hull())))


# ---------------------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------------------

def hbts(layout: db.Layout, top: db.Cell) -> list[Device]:
    """Every placed npn13G2, by its GDS box."""
    cell = layout.cell(HBT)
    if cell is None:
        return []
    found = []
    it = top.begin_instances_rec()
    it.targets = [cell.cell_index()]
    while not it.at_end():
        if it.inst_cell().cell_index() == cell.cell_index():
            trans = it.trans() * it.inst_trans()
            path = "/".join([top.name] + [layout.cell(e.inst().cell_index).name
                                          for e in it.path()])
            found.append(Device(HBT, path, trans * cell.bbox()))
        it.next()
    if top.cell_index() == cell.cell_index():
        found.append(Device(HBT, top.name, cell.bbox()))
    return found


def mims(layout: db.Layout, top: db.Cell) -> list[Device]:
    """Every MIM, one a polygon of the MIM layer, kit cells included, named by the cell
    that draws it."""
    index = layout.find_layer(*LAYERS["MIM"])
    if index is None:
        return []
    where: dict[tuple, str] = {}
    it = top.begin_shapes_rec(index)
    while not it.at_end():
        box = it.shape().bbox().transformed(it.trans())
        path = "/".join([top.name] + [layout.cell(e.inst().cell_index).name
                                      for e in it.path()])
        where.setdefault((box.left, box.bottom), path)
        it.next()
    region = db.Region(top.begin_shapes_rec(index)).merged()
    return [Device("cmim", where.get((p.bbox().left, p.bbox().bottom), top.name), p.bbox())
            for p in region.each()]


# ---------------------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------------------

def check_layout(layout: db.Layout, required: tuple[str, ...] = KINDS) -> Verdict:
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = " ".join(sorted(c.name for c in tops)) or "none"
        raise RingsError(f"the layout has {len(tops)} top cells, not one: {names}")
    top = tops[0]
    layers = own_layers(layout, top)
    p_rings = rings(p_taps(layers), layers)
    n_rings = rings(n_taps(layers), layers)
    n_holes = [_holes(ring) for ring in n_rings]
    # a p-tap ring counts for an HBT only where one n-tap ring's hole holds it whole
    nested = [any(_inside(_hull(ring), holes) for holes in n_holes) for ring in p_rings]
    p_holes = [_holes(ring) for ring in p_rings]

    verdict = Verdict(top.name, layout.dbu, required=required)
    for device in hbts(layout, top) + mims(layout, top):
        verdict.checked[device.kind] = verdict.checked.get(device.kind, 0) + 1
        shape = db.Region(device.box)
        around = [k for k, holes in enumerate(p_holes) if _inside(shape, holes)]
        if not around:
            verdict.missing.append((device, "no p-tap ring around it"))
        elif device.kind == HBT and not any(nested[k] for k in around):
            verdict.missing.append((device, "no n-tap ring around its p-tap ring"))
    return verdict


def check(path: Path, required: tuple[str, ...] = KINDS) -> Verdict:
    return check_layout(gdsii.read(path, RingsError), required)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="taflay.checks.guard_rings")
    parser.add_argument("layouts", nargs="*", type=Path,
                        help="GDS files (default: build/gds/biquad.gds)")
    args = parser.parse_args(argv)
    layouts = args.layouts or [ROOT / "build" / "gds" / "biquad.gds"]

    good = True
    for path in layouts:
        try:
            verdict = check(path)
        except RingsError as error:
            print(f"rings {path.stem}: error: {error}")
            print("rings: FAIL, no verdict")
            good = False
            continue
        print("\n".join(verdict.lines()))
        print(verdict.verdict())
        good = good and verdict.good
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
