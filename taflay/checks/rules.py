# ==========================================================================================
# taflay/checks/rules.py: LU.b and wide-metal space, measured apart from the kit
# ==========================================================================================
"""The kit's deck passes an N+ area that reaches 20 um of a tie anywhere, never measures
the space between two wide lines, and reports a wide-metal space only below its limit.
Here each cell gets the figures themselves: the greatest distance from N+ Activ outside a
well to a substrate tie, and the least space beside wide metal, each with its place."""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping

import klayout.db as db

from taflay.layout import gds as gdsii

ROOT = Path(__file__).resolve().parents[2]

# the layers measured here, by their names in the kit's layer table
LAYERS = {name: gdsii.KIT_LAYERS[name] for name in (
    "Activ", "nSD", "nSD:block", "Metal1", "Metal2", "pSD", "IND", "Metal3", "NWell",
    "PWell", "PWell:block", "Metal4", "Metal5", "TopMetal2")}

LU_B = 20.0  # um, greatest distance from N+ Activ in PWell to a substrate tie

# The kit's wide-metal space rules: name, layer, width and parallel run that must both be
# exceeded (um), least space (um). TM2.bR is a recommended rule and leaves out IND.
WIDE_RULES: tuple[tuple[str, str, float, float, float], ...] = (
    ("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,   50.0, 5.00),
)
EXCLUDED = {"TM2.bR": "IND"}
SEARCH = 2.0  # um past each limit within which a wide-metal space is measured

# Sides of the polygon that stands in for a circle. It lies inside the circle, so the
# distance found is at most 1 - cos(pi / 256), 0.008 %, above the true one: 2 nm at 20 um.
CIRCLE_SIDES = 256


class RulesError(Exception):
    """An input that gives no figure: a missing, garbled or ambiguous layout."""


@dataclass(frozen=True)
class Reach:
    """Greatest distance (um) from N+ Activ outside a well to a tie, and where."""
    distance: float  # math.inf where the cell has no tie at all
    x:        float
    y:        float


@dataclass(frozen=True)
class Space:
    """Least space (um) beside wide metal over a qualifying run, and where."""
    rule:  str
    layer: str
    space: float
    limit: float
    x:     float
    y:     float

    @property
    def margin(self) -> float:
        return round(self.space - self.limit, 6)


# ---------------------------------------------------------------------------------------
# Derived layers
# ---------------------------------------------------------------------------------------

# An npn13G2 counts as the kit's cell draws it. Its ring of Activ under pSD is a substrate
# tie (SG13G2 Layout Rules 6.1.3, npnG2.a: the NPN Substrate-Tie), though the cell puts no
# contact on it. Its collector strip inside TRANS has neither pSD nor nSD:block, so it is
# N+ Activ in PWell and must reach a tie like any other; its own ring is 2.1 um away.

def n_plus_outside_well(layers: Mapping[str, db.Region]) -> db.Region:
    """N+ Activ in PWell, from the derived layers of SG13G2 Layout Rules 4.2: PWell is
    NOT (NWell OR PWell:block) OR PWell:drawing, nSD is NOT (pSD OR nSD:block) OR
    nSD:drawing, and N+Activ is Activ AND nSD."""
    activ = layers["Activ"]
    everywhere = db.Region(activ.bbox())
    n_doped = (everywhere - (layers["pSD"] + layers["nSD:block"])) + layers["nSD"]
    return (activ & n_doped & _pwell(layers, everywhere)).merged()


def substrate_ties(layers: Mapping[str, db.Region]) -> db.Region:
    """(Activ AND pSD) in PWell, as SG13G2 Layout Rules 4.2 and the kit's deck have it. A
    tie needs no contact."""
    activ = layers["Activ"]
    everywhere = db.Region(activ.bbox())
    return (activ & layers["pSD"] & _pwell(layers, everywhere)).merged()


def _pwell(layers: Mapping[str, db.Region], everywhere: db.Region) -> db.Region:
    return (everywhere - (layers["NWell"] + layers["PWell:block"])) + layers["PWell"]


# ---------------------------------------------------------------------------------------
# LU.b: greatest distance to a tie
# ---------------------------------------------------------------------------------------

def _stadium(edge: db.Edge, radius: int) -> db.Polygon:
    """The points within radius of an edge, as a polygon inside the true outline."""
    steps = CIRCLE_SIDES // 2
    angle = math.atan2(edge.dy(), edge.dx())
    points = []
    for end, start in ((edge.p2, angle - math.pi / 2), (edge.p1, angle + math.pi / 2)):
        for k in range(steps + 1):
            turn = start + math.pi * k / steps
            points.append(db.Point(end.x + round(radius * math.cos(turn)),
                                   end.y + round(radius * math.sin(turn))))
    return db.Polygon(points)


def _beyond(area: db.Region, ties: db.Region, radius: int) -> db.Region:
    """The part of the area farther than radius (dbu) from every tie."""
    reach = ties.dup()
    if radius > 0:
        for polygon in ties.each():
            for edge in polygon.each_edge():
                reach.insert(_stadium(edge, radius))
    return area - reach


def _centre(box: db.Box) -> tuple[int, int]:
    """The middle of a box, halves rounded up."""
    return (math.floor((box.left + box.right) / 2 + 0.5),
            math.floor((box.bottom + box.top) / 2 + 0.5))


def tie_reach(area: db.Region, ties: db.Region, dbu: float = 0.001) -> Reach | None:
    """Greatest distance from any point of the area to the nearest tie; None for no area."""
    if area.is_empty():
        return None
    if ties.is_empty():
        x, y = _centre(area.bbox())
        return Reach(math.inf, round(x * dbu, 6), round(y * dbu, 6))

    # least covering radius
    box = area.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
    while low < high:
        middle = (low + high) // 2
        if _beyond(area, ties, middle).is_empty():
            high = middle
        else:
            low = middle + 1

    # place of the worst point
    left = _beyond(area, ties, high - 1)
    x, y = min((_centre(p.bbox()) for p in left.each()), default=_centre(area.bbox()))
    return Reach(round(high * dbu, 6), round(x * dbu, 6), round(y * dbu, 6))


# ---------------------------------------------------------------------------------------
# Wide-metal space
# ---------------------------------------------------------------------------------------

def _dbu(value: float, dbu: float) -> int:
    return round(value / dbu)


def wide_space(metal: db.Region, width: float, run: float, search: float,
               dbu: float = 0.001, excluded: db.Region | None = None
               ) -> tuple[float, float, float] | None:
    """Least space (um) from metal wider than width to any metal of the layer, over a
    parallel run longer than run, and its place; None when none is under search.

    The wide part is the metal that a square of side width fits in with room to spare
    (shrunk and regrown by width / 2), as the kit's deck takes it. The run is the length
    over which the two facing edges overlap, measured square to them."""
    half, odd = divmod(_dbu(width, dbu), 2)
    if odd:
        raise RulesError(f"width {width} um is no even number of database units")
    metal = metal.merged()
    wide = metal - excluded if excluded is not None else metal
    wide = wide.sized(-half).sized(half)
    if wide.is_empty():
        return None

    # Shielding is off. With it on, KLayout takes a wide line's own copy in `wide`, which
    # lies on its edge in `metal`, as standing between that edge and a wide neighbour, so
    # two wide lines are never measured. The kit deck's wide-metal rules run so.
    pairs = metal.separation_check(wide, _dbu(search, dbu), False, db.Region.Projection,
                                   None, _dbu(run, dbu) + 1, None, False)
    best = None
    for pair in pairs.each():
        key = (pair.distance(), *_centre(pair.bbox()))
        if best is None or key < best:
            best = key
    if best is None:
        return None
    return round(best[0] * dbu, 6), round(best[1] * dbu, 6), round(best[2] * dbu, 6)


def worst_space(layers: Mapping[str, db.Region], dbu: float = 0.001) -> Space | None:
    """Of every wide-metal rule, the space with the least margin to its limit."""
    worst = None
    for rule, layer, width, run, limit in WIDE_RULES:
        excluded = layers[EXCLUDED[rule]] if rule in EXCLUDED else None
        found = wide_space(layers[layer], width, run, limit + SEARCH, dbu, excluded)
        if found is None:
            continue
        space = Space(rule, layer, found[0], limit, found[1], found[2])
        if worst is None or (space.margin, space.x, space.y) < (worst.margin, worst.x,
                                                                 worst.y):
            worst = space
    return worst


# ---------------------------------------------------------------------------------------
# One layout
# ---------------------------------------------------------------------------------------

def read_layers(gds: Path) -> tuple[str, dict[str, db.Region], float]:
    """The single top cell of a GDS, flattened: its name, a region a layer, and the dbu."""
    layout = gdsii.read(gds, RulesError)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = " ".join(sorted(c.name for c in tops)) or "none"
        raise RulesError(f"{gds} has {len(tops)} top cells, not one: {names}")
    top = tops[0]

    layers: dict[str, db.Region] = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        layers[name] = region.merged()
    return top.name, layers, layout.dbu


@dataclass(frozen=True)
class Figures:
    cell:  str
    reach: Reach | None
    space: Space | None

    @property
    def good(self) -> bool:
        far = self.reach is not None and self.reach.distance > LU_B
        near = self.space is not None and self.space.margin < 0
        return not (far or near)

    def line(self) -> str:
        if self.reach is None:
            lu = "LU.b no N+ area outside a well"
        elif math.isinf(self.reach.distance):
            lu = (f"LU.b no substrate tie for the N+ area at ({self.reach.x:.3f}, "
                  f"{self.reach.y:.3f})")
        else:
            lu = (f"LU.b {self.reach.distance:.3f} um to a tie at ({self.reach.x:.3f}, "
                  f"{self.reach.y:.3f}) (limit {LU_B:g}, margin "
                  f"{LU_B - self.reach.distance:.3f})")
        if self.space is None:
            metal = f"wide-metal space none within {SEARCH:g} um past its limit"
        else:
            s = self.space
            metal = (f"wide-metal space {s.space:.3f} um on {s.layer} ({s.rule}) at "
                     f"({s.x:.3f}, {s.y:.3f}) (limit {s.limit:g}, margin {s.margin:.3f})")
        return f"{lu}; {metal}: {'pass' if self.good else 'FAIL'}"


def measure(gds: Path) -> Figures:
    cell, layers, dbu = read_layers(gds)
    reach = tie_reach(n_plus_outside_well(layers), substrate_ties(layers), dbu)
    return Figures(cell, reach, worst_space(layers, dbu))


# ---------------------------------------------------------------------------------------
# Every built layout
# ---------------------------------------------------------------------------------------

def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="taflay.checks.rules")
    parser.add_argument("layouts", nargs="*", type=Path,
                        help="GDS files (default: every one in build/gds)")
    parser.add_argument("--root", type=Path, default=ROOT)
    args = parser.parse_args(argv)

    layouts = args.layouts or sorted((args.root / "build" / "gds").glob("*.gds"))
    if not layouts:
        print("rules: no layout to check (run make layout first)")
        return 1

    failed: list[str] = []
    for gds in layouts:
        try:
            figures = measure(gds)
        except RulesError as error:
            print(f"rules {gds.stem}: error: {error}")
            failed.append(gds.stem)
            continue
        print(f"rules {figures.cell}: {figures.line()}")
        if not figures.good:
            failed.append(figures.cell)

    print(f"rules: {len(layouts) - len(failed)} of {len(layouts)} cells pass"
          + (f"; failing: {' '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
