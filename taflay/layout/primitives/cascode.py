# ==========================================================================================
# taflay/layout/primitives/cascode.py: NMOS cascodes on one gate, each on its own nets
# ==========================================================================================
from __future__ import annotations

from taflay.layout.primitives.mirror import (DIFF_X, KINDS, POLY_END, STRIP, _column, _rail,
                                            _tie, _track, _Unit, check_unit, frame)
from taflay.layout.tcl import (VIA, VIA_END, Cell, LayoutError, Rect, gencell, paint_all,
                               ports, snap, via)

KIND = KINDS["nmos"]
CUTS = ("psc", "via1", "via2")


def _check(name, w, l, units, dummies):
    def fail(msg):
        raise LayoutError(f"cascode {name}: {msg}")
    check_unit(fail, KIND, w, l)
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        fail(f"units must be a positive integer, got {units!r}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        fail(f"dummies must be a non-negative integer, got {dummies!r}")


def build(name: str, w: float, l: float, units: int, dummies: int = 1) -> Cell:
    """A row of `units` cascode transistors, W x L um each, on one gate, with `dummies` at
    each end."""
    _check(name, w, l, units, dummies)
    groups = [None] * dummies + list(range(1, units + 1)) + [None] * dummies
    f = frame(KIND, len(groups), l)
    pitch, width, tap_top, rail_top, y0 = f.pitch, f.width, f.tap_top, f.rail_top, f.y0
    row = [_Unit(snap(KIND.margin + i * pitch), y0, w, l) for i in range(len(groups))]
    tracks = [_track(k, y0, width) for k in range(2 * units + 1)]
    pins = {"G": [tracks[0]]}
    for i in range(1, units + 1):
        pins[f"D{i}"], pins[f"S{i}"] = [tracks[2 * i - 1]], [tracks[2 * i]]

    rects = _rail(KIND, width, tap_top, rail_top)
    rail = rects[0]
    active = [u for u, g in zip(row, groups) if g is not None]
    top = active[0].top
    s0, s1 = snap(top + STRIP[0]), snap(top + STRIP[1])
    rects.append(Rect("metal1", active[0].x, s0, active[-1].right, s1))
    for u, g in zip(row, groups):
        if g is None:  # a dummy: source to the rail, all three tied
            c0, c1 = u.col("S", "metal1")
            rects += [Rect("metal1", c0, snap(rail_top - 0.05), c1, snap(u.y + 0.2))] + _tie(u)
            continue
        for side in ("D", "S"):
            t = pins[f"{side}{g}"][0]
            rects += [_column(u, side, u.y, snap(t.cy + VIA_END)), via("via2", u.cx(side), t.cy)]
    rects += _gate_stub(active[0], snap((s0 + s1) / 2), tracks[0])
    rects = sorted(rects, key=lambda r: r.layer in CUTS)  # cuts last, over their metal

    height = snap(max(top + STRIP[1], top + KIND.margin, tracks[-1].y1))
    devices = "\n".join(
        gencell(KIND.device, f"M{i}", u.x, snap(u.y - POLY_END), w=w, l=l, nf=1, m=1, viagate=0,
                viasrc=0 if g is None else 100, viadrn=0 if g is None else 100, topc=1,
                botc=0)
        for i, (u, g) in enumerate(zip(row, groups)))
    pins["VSS"] = [rail]
    tcl = "\n".join([devices, paint_all(rects), ports(pins, list(pins))])
    return Cell(name, tcl, width, height, pins, _spice(name, w, l, groups, list(pins)))


def _gate_stub(u: _Unit, strip_y: float, track: Rect) -> list[Rect]:
    """Metal2 from the gate strip to the G track, over the gate's middle: the drain and
    source columns keep (l + 0.18 - VIA) / 2 um from it, 0.215 um at the kit's shortest l."""
    x = snap(u.x + DIFF_X + u.l / 2)
    lo, hi = sorted((strip_y, track.cy))
    stub = Rect("metal2", snap(x - VIA / 2), snap(lo - VIA_END), snap(x + VIA / 2),
                snap(hi + VIA_END))
    return [stub, via("via1", x, strip_y), via("via2", x, track.cy)]


def _spice(name, w, l, groups, pins) -> str:
    lines = [f"* cascode {name}: {KIND.device} {w:g} x {l:g} um on one gate; units "
             f"{' '.join('d' if g is None else str(g) for g in groups)}",
             f".subckt {name} {' '.join(pins)}"]
    for i, g in enumerate(groups):
        if g is not None:
            lines.append(f"XM{i} D{g} G S{g} VSS {KIND.device} w={w:g}u l={l:g}u ng=1 m=1")
    return "\n".join(lines + [f".ends {name}"]) + "\n"
