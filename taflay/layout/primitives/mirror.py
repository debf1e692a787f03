# ==========================================================================================
# taflay/layout/primitives/mirror.py: a common-centroid current mirror of MOS units
# ==========================================================================================
"""Drawn with the rail at the bottom; a pmos cell is then mirrored in y, so its VDD is on top.
With cascode the reference is a stacked diode pair whose input pin is GC, not G. ThickGateOx
and NWell stay inside the cell's box."""
from __future__ import annotations

from dataclasses import dataclass

from taflay.layout.tcl import (VIA_END, Cell, LayoutError, Rect, gencell, paint_all, ports,
                               snap, via)

# Offsets of the generator's unit from its gate's edges (read from its output, 8.3.629):
# diffusion, contact column Metal1 and contact column Metal2 reach past the gate in x.
DIFF_X = 0.34
M1_COL = (0.04, 0.34)
M2_COL = (0.09, 0.29)
COL_END = 0.07  # the columns' Metal1 stops this far inside the diffusion in y
GATE_CONT = (0.14, 0.30)  # the gate contact's Metal1, past the diffusion's edge in y
POLY_END = 0.18  # poly past the diffusion on the side with no gate contact
POLY_TOP = 0.37  # poly past the diffusion on the gate contact's side
NW_UNIT = 0.62  # a pmos unit's own NWell past its diffusion (NW.c1 for thick oxide)

GAP = 0.42  # diffusion to diffusion: ThickGateOx (0.27 past each) overlaps, not TGO.e
ROW_GAP = 1.40  # between rows: 0.86 (TGO.e) between the rows' ThickGateOx
TAP_GAP = 0.60  # tap diffusion to a unit's diffusion: 0.27 beyond ThickGateOx (TGO.b)
TAP_H = 0.30  # tap diffusion: a contact and Cnt.c
STRIP = (0.14, 0.50)  # a row's gate strip (Metal1), past the diffusion in y
JOG = (0.75, 1.05)  # cascode joints (Metal2), past the lower diffusion in y
TRACK0 = 0.25  # first track, over the diffusion
TRACK_W = 0.30
TRACK_PITCH = 0.60
CUTS = ("psc", "nsc", "via1", "via2")
W_MIN = 0.50  # narrower units dogbone, and the columns move


@dataclass(frozen=True)
class Kind:
    device: str
    rail: str
    l_min: float  # the kit's
    margin: float  # cell edge past the outer diffusion: ThickGateOx, or the units' NWell
    tap: tuple[str, str]  # Magic diffusion and contact layers
    tap_inset: float  # tap diffusion from the cell's edge: NWell's enclosure for an n-tap
    well: str | None
    flip: bool


KINDS = {
    "nmos": Kind("sg13_hv_nmos", "VSS", 0.45, 0.27, ("psd", "psc"), 0.05, None, False),
    "pmos": Kind("sg13_hv_pmos", "VDD", 0.40, NW_UNIT, ("nsd", "nsc"), 0.30, "nwell", True),
}


def check_unit(fail, kind: Kind, w, l, names: tuple[str, str] = ("w", "l")):
    """A unit's W and L: positive, on the half grid, and within the generator and the kit.
    A size given as None is not checked."""
    sizes = [(n, v) for n, v in zip(names, (w, l)) if v is not None]
    for what, v in sizes:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
            fail(f"{what} must be a positive length in um, got {v!r}")
        if abs(v * 100 - round(v * 100)) > 1e-6:
            fail(f"{what} {v} um is not a multiple of 0.01 um (its half must be on the grid)")
    if w is not None and w < W_MIN:
        fail(f"{names[0]} {w} um is below {W_MIN} um, where the generator's unit changes shape")
    if l is not None and l < kind.l_min:
        fail(f"{names[1]} {l} um is below the kit's {kind.l_min} um for {kind.device}")


def _check(name, kind, w, l, ratios, dummies, cascode, cw, cl, track_pitch):
    def fail(msg):
        raise LayoutError(f"mirror {name}: {msg}")
    if kind not in KINDS:
        fail(f"unknown kind {kind!r} (known: {', '.join(KINDS)})")
    if not isinstance(cascode, bool):
        fail(f"cascode must be True or False, got {cascode!r}")
    if not cascode and (cw is not None or cl is not None):
        fail("cw and cl size the cascode row; a simple mirror has none")
    check_unit(fail, KINDS[kind], w, l)
    check_unit(fail, KINDS[kind], cw, cl, ("cw", "cl"))
    if not isinstance(ratios, (list, tuple)) or len(ratios) < 2:
        fail(f"ratios must list the reference and at least one output, got {ratios!r}")
    for r in ratios:
        if isinstance(r, bool) or not isinstance(r, int) or r < 1:
            fail(f"each ratio must be a positive integer, got {r!r} in {list(ratios)}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        fail(f"dummies must be a non-negative integer, got {dummies!r}")
    if isinstance(track_pitch, bool) or not isinstance(track_pitch, (int, float)) \
            or not track_pitch >= TRACK_PITCH:
        fail(f"track_pitch must be a length of at least {TRACK_PITCH} um, got {track_pitch!r}")
    if abs(track_pitch * 100 - round(track_pitch * 100)) > 1e-6:
        fail(f"track_pitch {track_pitch} um is not a multiple of 0.01 um")


def order(ratios: list[int]) -> list[int]:
    """Group of each unit along the row. Each group's odd unit goes to the middle, the
    others in mirrored pairs outward, the group with the most pairs left first. Every
    centroid is the row's centre when at most one group is odd; more odd groups share the
    middle slots, and theirs miss the centre by up to half that many pitches."""
    row: list[int] = []
    for k, g in enumerate(g for g, r in enumerate(ratios) if r % 2):
        row = row + [g] if k % 2 == 0 else [g] + row
    left = [r // 2 for r in ratios]
    while any(left):
        g = max(range(len(left)), key=lambda i: (left[i], -i))
        left[g] -= 1
        row = [g] + row + [g]
    return row


@dataclass
class _Unit:
    """A unit's place: left edge of its diffusion, bottom of its diffusion."""
    x: float
    y: float
    w: float
    l: float

    def col(self, side: str, metal: str) -> tuple[float, float]:
        """x span of the drain (left) or source (right) column on metal1 or metal2."""
        a, b = M1_COL if metal == "metal1" else M2_COL
        g0, g1 = snap(self.x + DIFF_X), snap(self.x + DIFF_X + self.l)
        return (snap(g0 - b), snap(g0 - a)) if side == "D" else (snap(g1 + a), snap(g1 + b))

    def cx(self, side: str) -> float:
        x0, x1 = self.col(side, "metal2")
        return snap((x0 + x1) / 2)

    @property
    def top(self) -> float:
        return snap(self.y + self.w)

    @property
    def right(self) -> float:
        return snap(self.x + self.l + 2 * DIFF_X)


def _column(u: _Unit, side: str, y0: float, y1: float) -> Rect:
    """Metal2 along a unit's column from y0 to y1 (joining its own Metal2 on the way)."""
    x0, x1 = u.col(side, "metal2")
    return Rect("metal2", x0, snap(min(y0, u.y + 0.03)), x1, snap(max(y1, u.top - 0.03)))


def _tie(u: _Unit) -> list[Rect]:
    """A dummy's drain, gate and source on one piece of Metal1 at its gate contact."""
    d0, _ = u.col("D", "metal1")
    s0, s1 = u.col("S", "metal1")
    c0, c1 = snap(u.top + GATE_CONT[0]), snap(u.top + GATE_CONT[1])
    low = snap(u.top - COL_END - 0.1)
    return [Rect("metal1", d0, c0, s1, c1),
            Rect("metal1", d0, low, snap(d0 + 0.3), c1),
            Rect("metal1", s0, low, s1, c1)]


def _track(k: int, row_y: float, width: float, pitch: float = TRACK_PITCH) -> Rect:
    y0 = snap(row_y + TRACK0 + k * pitch)
    return Rect("metal3", 0, y0, width, snap(y0 + TRACK_W))


def _row(units: list[_Unit], groups: list, tracks: list[Rect]) -> list[Rect]:
    """Gate strip, dummy ties and drain columns of one row. Group g's drains go to
    tracks[g] where the row has it (a cascode's lower row has only G's); the diodes' drains
    (group 0) to the gate strip as well."""
    rects: list[Rect] = []
    active = [u for u, g in zip(units, groups) if g is not None]
    s0, s1 = snap(units[0].top + STRIP[0]), snap(units[0].top + STRIP[1])
    rects.append(Rect("metal1", active[0].x, s0, active[-1].right, s1))
    for u, g in zip(units, groups):
        if g is None:
            rects += _tie(u)
            continue
        x, ends = u.cx("D"), []
        if g == 0:
            ends.append(snap((s0 + s1) / 2))
            rects.append(via("via1", x, ends[-1]))
        if g < len(tracks):
            ends.append(tracks[g].cy)
            rects.append(via("via2", x, tracks[g].cy))
        if ends:
            rects.append(_column(u, "D", u.y, snap(max(ends) + VIA_END)))
    return rects


def build(name: str, kind: str, w: float, l: float, ratios: list[int], dummies: int = 1,
          cascode: bool = False, cw: float | None = None, cl: float | None = None,
          track_pitch: float = TRACK_PITCH) -> Cell:
    """A mirror of `kind` units, W x L um each, in the ratios, with `dummies` at each end;
    with `cascode`, a stacked row of cw x cl units (default W x L). The pins' Metal3 tracks
    lie `track_pitch` apart."""
    _check(name, kind, w, l, ratios, dummies, cascode, cw, cl, track_pitch)
    cw, cl = (w if cw is None else cw), (l if cl is None else cl)
    k = KINDS[kind]
    groups = [None] * dummies + order(list(ratios)) + [None] * dummies
    # both rows share the pitch and the drain edge, so a unit's columns line up
    f = frame(k, len(groups), max(l, cl))
    pitch, width, tap_top, rail_top, y0 = f.pitch, f.width, f.tap_top, f.rail_top, f.y0
    lower = [_Unit(snap(k.margin + i * pitch), y0, w, l) for i in range(len(groups))]
    n = len(ratios) - 1

    rects = _rail(k, width, tap_top, rail_top)
    rail = rects[0]
    for u in lower:  # lower sources to the rail
        s0, s1 = u.col("S", "metal1")
        rects.append(Rect("metal1", s0, snap(rail_top - 0.05), s1, snap(u.y + 0.2)))
    if not cascode:
        tracks = [_track(i, y0, width, track_pitch) for i in range(n + 1)]
        rects += _row(lower, groups, tracks)
        rows = [lower]
        pins = {"G": [tracks[0]]} | {f"D{i}": [tracks[i]] for i in range(1, n + 1)}
    else:
        g_track = _track(0, y0, width)
        y1 = snap(y0 + w + ROW_GAP)
        upper = [_Unit(u.x, y1, cw, cl) for u in lower]
        tracks = [_track(i, y1, width, track_pitch) for i in range(n + 1)]
        rects += _row(lower, groups, [g_track])
        rects += _row(upper, groups, tracks)
        j0, j1 = snap(y0 + w + JOG[0]), snap(y0 + w + JOG[1])
        for lo, up in zip(lower, upper):  # each lower drain to the source above it
            joint = Rect("metal2", lo.col("D", "metal2")[0], j0, up.col("S", "metal2")[1], j1)
            rects += [_column(lo, "D", lo.y, j1), _column(up, "S", j0, up.y), joint]
        rows = [lower, upper]
        pins = ({"G": [g_track], "GC": [tracks[0]]}
                | {f"D{i}": [tracks[i]] for i in range(1, n + 1)})
    last = rows[-1][0]
    height = snap(max([last.top + STRIP[1], last.top + k.margin]
                      + [t.y1 for ts in pins.values() for t in ts]))
    if k.well:
        rects.insert(0, Rect(k.well, 0, 0, width, height))
    pins[k.rail] = [rail]

    def place(r: Rect) -> Rect:
        return Rect(r.layer, r.x0, snap(height - r.y1), r.x1, snap(height - r.y0)) \
            if k.flip else r
    # cuts last: Metal painted over a contact in Magic would replace it
    rects = sorted((place(r) for r in rects), key=lambda r: r.layer in CUTS)
    pins = {net: [place(r) for r in rs] for net, rs in pins.items()}
    tcl = "\n".join([_devices(k, rows, groups, height), paint_all(rects),
                     ports(pins, list(pins))])
    return Cell(name, tcl, width, height, pins,
                _spice(name, k, (w, l, cw, cl), list(ratios), groups, cascode, list(pins)))


@dataclass(frozen=True)
class Frame:
    """A row of units over its rail: the unit pitch, the cell's width, the tap's and the
    rail's tops, and the units' lower edge."""
    pitch: float
    width: float
    tap_top: float
    rail_top: float
    y0: float


def frame(k: Kind, count: int, l: float) -> Frame:
    """The frame of `count` units whose longest gate is l um."""
    pitch = snap(l + 2 * DIFF_X + GAP)
    tap_top = snap(k.tap_inset + TAP_H)
    return Frame(pitch, snap(2 * k.margin + count * pitch - GAP), tap_top,
                 snap(tap_top + 0.05), snap(tap_top + TAP_GAP))


def _rail(k: Kind, width: float, tap_top: float, rail_top: float) -> list[Rect]:
    """The rail's Metal1 along the cell's edge, first, over a contacted tap strip."""
    diff, cont = k.tap
    t0 = k.tap_inset
    return [Rect("metal1", 0, 0, width, rail_top),
            Rect(diff, t0, t0, snap(width - t0), tap_top),
            Rect(cont, snap(t0 + 0.07), snap(t0 + 0.07), snap(width - t0 - 0.07),
                 snap(tap_top - 0.07))]


def _devices(k: Kind, rows: list[list[_Unit]], groups: list, height: float) -> str:
    """The generator's units. Each instance goes in by its box's lower-left: the
    diffusion plus the poly (nmos) or the unit's own NWell (pmos) around it. A column
    that nothing joins from above gets no Via1: its Metal2 alone would be under M2.d
    (the lower row's sources, on the rail in Metal1; a dummy's drain, tied in Metal1,
    but under a cascode joint)."""
    out = []
    for r, (tag, row) in enumerate(zip(("M", "MC"), rows)):
        for i, (u, g) in enumerate(zip(row, groups)):
            vias = {"viasrc": 0 if r == 0 else 100,
                    "viadrn": 0 if g is None and not (r == 0 and len(rows) == 2) else 100}
            if k.well:
                x0, b0, b1 = snap(u.x - NW_UNIT), snap(u.y - NW_UNIT), snap(u.top + NW_UNIT)
            else:
                x0, b0, b1 = u.x, snap(u.y - POLY_END), snap(u.top + POLY_TOP)
            y = snap(height - b1) if k.flip else b0
            out.append(gencell(k.device, f"{tag}{i}", x0, y, w=u.w, l=u.l, nf=1, m=1,
                               viagate=0, **vias, topc=int(not k.flip), botc=int(k.flip)))
    return "\n".join(out)


def _spice(name, k, sizes, ratios, groups, cascode, pins) -> str:
    """One kit device line a unit; dummies are left out, as LVS drops them."""
    w, l, cw, cl = sizes
    size = f"w={w:g}u l={l:g}u ng=1 m=1"
    csize = f"w={cw:g}u l={cl:g}u ng=1 m=1"
    rail = k.rail
    lines = [f"* mirror {name}: {k.device} {w:g} x {l:g} um, ratios "
             f"{':'.join(map(str, ratios))}, "
             f"{f'cascoded by {cw:g} x {cl:g} um' if cascode else 'simple'}; "
             f"units {' '.join('d' if g is None else str(g) for g in groups)}",
             f".subckt {name} {' '.join(pins)}"]
    for i, g in enumerate(groups):
        if g is None:
            continue
        if not cascode:
            d = "G" if g == 0 else f"D{g}"
            lines.append(f"XM{i} {d} G {rail} {rail} {k.device} {size}")
        else:
            mid, d = ("G", "GC") if g == 0 else (f"N{i}", f"D{g}")
            lines.append(f"XM{i} {mid} G {rail} {rail} {k.device} {size}")
            lines.append(f"XMC{i} {d} GC {mid} {rail} {k.device} {csize}")
    return "\n".join(lines + [f".ends {name}"]) + "\n"
