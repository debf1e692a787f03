# ==========================================================================================
# taflay/layout/tcl.py: Magic's commands, the Cell record and the batch run
# ==========================================================================================
from __future__ import annotations

import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from taflay.layout import gds

GRID    = 0.005  # um, the kit's manufacturing grid
VIA     = 0.20   # a Via1..Via3 square; Magic cuts one 0.19 um via in it
VIA_END = 0.15   # metal runs this far past a via's centre: 0.05 past it (V1.c1, V2.c1, V3.c1)
KIT_GDS = "$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
# Layers a port label may sit on (signoff wants ports on metal); metal6 is TopMetal1, where
# a MIM's top plate is.
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "metal6")


class LayoutError(ValueError):
    """A layout parameter or drawing request that cannot be built."""


def snap(v: float) -> float:
    """Round to the 5 nm grid; Magic rounds otherwise, and silently."""
    return round(round(v / GRID) * GRID, 3)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if not (self.x1 > self.x0 and self.y1 > self.y0):
            raise LayoutError(f"empty rectangle on {self.layer}: "
                              f"({self.x0}, {self.y0}) .. ({self.x1}, {self.y1})")

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(self.layer, snap(self.x0 + dx), snap(self.y0 + dy),
                    snap(self.x1 + dx), snap(self.y1 + dy))

    @property
    def cx(self) -> float:
        return snap((self.x0 + self.x1) / 2)

    @property
    def cy(self) -> float:
        return snap((self.y0 + self.y1) / 2)


@dataclass
class Cell:
    """A drawn cell. Its Tcl runs with the cell loaded for editing."""
    name: str
    tcl: str
    width: float
    height: float
    pins: dict[str, list[Rect]]
    spice: str
    children: list["Cell"] = field(default_factory=list)

    def pin(self, net: str) -> Rect:
        """The first rectangle of a pin; a missing net is an error, not a None."""
        if net not in self.pins or not self.pins[net]:
            raise LayoutError(f"cell {self.name} has no pin {net}")
        return self.pins[net][0]


def via(layer: str, x: float, y: float) -> Rect:
    """A via centred at (x, y), no wider than a column. No pad of its own: two pads on one
    column would leave a notch between them (M2.b)."""
    h = VIA / 2
    return Rect(layer, snap(x - h), snap(y - h), snap(x + h), snap(y + h))


def box(r: Rect) -> str:
    return f"box {snap(r.x0)} {snap(r.y0)} {snap(r.x1)} {snap(r.y1)}"


def paint(r: Rect) -> str:
    return f"{box(r)}\npaint {r.layer}"


def paint_all(rects) -> str:
    return "\n".join(paint(r) for r in rects)


def port(net: str, r: Rect, index: int) -> str:
    """A labelled port on metal, as signoff's LVS wants it in the top cell."""
    if r.layer not in METALS:
        raise LayoutError(f"port {net} on {r.layer}: ports go on metal")
    return (f"{paint(r)}\n{box(r)}\nlabel {net} c {r.layer}\n"
            f"port make {index}")


def ports(pins: dict[str, list[Rect]], order: list[str]) -> str:
    """Label each pin of `order` on its first rectangle, numbered in that order."""
    missing = [n for n in order if not pins.get(n)]
    if missing:
        raise LayoutError(f"no shape for port(s) {', '.join(missing)}")
    return "\n".join(port(n, pins[n][0], i + 1) for i, n in enumerate(order))


def gencell(device: str, inst: str, x: float, y: float, **params) -> str:
    """A device from the kit's Magic generator, lower-left corner at (x, y)."""
    args = " ".join(f"{k} {v}" for k, v in params.items())
    return (f"box {snap(x)} {snap(y)} {snap(x)} {snap(y)}\n"
            f"magic::gencell sg13g2::{device} {inst} {args}")


ORIENTS = ("", "h")  # as drawn, or mirrored left to right


def place(cell_name: str, inst: str, x: float, y: float, orient: str = "") -> str:
    """An instance of a cell from the run folder (a child, or a kit cell read from GDS).

    The instance's own origin goes to (x, y): `child 0 0` says so, where a bare getcell
    would put the lower-left of Magic's bounding box there instead (npn13G2's is not
    centred on its origin, nor is a drawn cell's at (0, 0) when its corner is empty).
    Mirrored ("h"), a cell drawn right of its origin lies left of (x, y).
    """
    if orient not in ORIENTS:
        raise LayoutError(f"instance {inst}: orientation {orient!r} is not one of "
                          f"{', '.join(repr(o) for o in ORIENTS)}")
    turn = f" {orient}" if orient else ""
    return (f"box {snap(x)} {snap(y)} {snap(x)} {snap(y)}\n"
            f"getcell {cell_name}{turn} child 0 0\nidentify {inst}")


def _post_order(cell: Cell, seen: dict[str, Cell]) -> list[Cell]:
    out: list[Cell] = []
    for child in cell.children:
        if child.name in seen:
            if seen[child.name].tcl != child.tcl:
                raise LayoutError(f"two different cells named {child.name}")
            continue
        seen[child.name] = child
        out += _post_order(child, seen)
        out.append(child)
    return out


def script(cell: Cell) -> str:
    """The whole Magic batch script for a cell and its children."""
    seen: dict[str, Cell] = {cell.name: cell}
    order = _post_order(cell, seen) + [cell]
    lines = ["gds readonly true", "gds rescale false", f"gds read {KIT_GDS}"]
    for c in order:
        lines += [f"load {c.name}", c.tcl, "select top cell", "save"]
    lines += [f"load {cell.name}", "writeall force", f"gds write {cell.name}.gds", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def netlist(cell: Cell) -> str:
    """Every subcircuit a cell needs, children first, kit devices left to the kit."""
    seen: dict[str, Cell] = {cell.name: cell}
    order = _post_order(cell, seen) + [cell]
    return "".join(c.spice.rstrip() + "\n\n" for c in order)


def magic(folder: Path, script_name: str, timeout: float) -> int:
    """Batch Magic on a Tcl script in folder, with the kit's rc file and its log in
    folder/magic.log; the exit code. A run past `timeout` seconds raises TimeoutExpired."""
    rc = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic",
                      "ihp-sg13g2.magicrc")
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "magic.log", "w") as log:
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script_name],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env,
                              stdin=subprocess.DEVNULL, timeout=timeout)
    return proc.returncode


def run(cell: Cell, root: Path) -> Path:
    """Build a cell with batch Magic in its own run folder; return the GDS path.

    A failed or silent Magic run (no GDS) raises; its log stays in the run folder. Every cell
    of the GDS then gets the EXTBlock its rppd bodies need, which Magic does not write.
    """
    rundir = root / "build" / "magic" / cell.name
    if rundir.exists():
        shutil.rmtree(rundir)  # load reads an old .mag: a rerun would double instances
    rundir.mkdir(parents=True)
    (rundir / "build.tcl").write_text(script(cell))
    code = magic(rundir, "build.tcl", 600)
    written = rundir / f"{cell.name}.gds"
    if code != 0 or not written.exists():
        raise LayoutError(f"magic failed for {cell.name} (exit {code}); "
                          f"see {rundir / 'magic.log'}")
    try:
        gds.add_extblock(written)
    except gds.GdsError as error:
        raise LayoutError(f"{cell.name}: {error}") from None

    (root / "build" / "gds").mkdir(parents=True, exist_ok=True)
    shutil.copy(written, root / "build" / "gds" / f"{cell.name}.gds")
    return root / "build" / "gds" / f"{cell.name}.gds"


def write_netlist(cell: Cell, root: Path) -> Path:
    """The schematic a primitive's module writes for its own cell (a block's comes from
    the templates instead)."""
    out = root / "build" / "netlist" / f"{cell.name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* generated by taflay.layout.tcl from {cell.name}; do not edit\n"
                   + netlist(cell))
    return out
