# ==========================================================================================
# taflay/layout/primitives/rppd.py: rppd segments in series inside a substrate ring
# ==========================================================================================
"""Neighbouring bodies stand GAP apart, where their pSD meet and their SalBlock overlaps, so
that each implant is one shape: between 0.36 and 0.82 um apart the kit's deck would find a
sliver of pSD (pSD.b), SalBlock (Sal.b) or EXTBlock (EXTB.b) between them. Magic draws no
EXTBlock; taflay.layout.gds adds it to the GDS. The ring ties the substrate, which is every
body's third terminal, to VSS."""
from __future__ import annotations

import math

from taflay.layout.primitives.guard_ring import MIN_WIDTH as RING, _contacts, _loop
from taflay.layout.tcl import (VIA, VIA_END, Cell, LayoutError, Rect, gencell, paint_all,
                               ports, snap, via)
from taflay.netlist import render
from taflay.sizing import TIES

W_MIN = 0.50  # the kit's narrowest body (Rppd.a)
L_MIN = 0.50  # the kit's shortest body (Rppd.e)

# Offsets from a body's edges, read from the generator's output (8.3.629, bar 0, vias 0)
HEAD  = 0.43          # poly past the body's end, holding the head's contact row
PAD   = (0.15, 0.41)  # our Metal1 pad over a head, past the body's end: contacts and M1.c1
EXT_X = 0.20          # EXTBlock past the body's side (the SalBlock's edge)
EXT_Y = 0.61          # EXTBlock past the body's end (the pSD's edge, 0.18 past the head)

GAP      = 0.36  # body to body
RING_GAP = 0.45  # EXTBlock to ring diffusion; its pSD keeps 0.42 (EXTB.c), past Magic's 0.37 bridge
INSET    = 0.05  # ring diffusion from the cell's edge
X0 = snap(INSET + RING + RING_GAP + EXT_X)  # the first body's left edge
Y0 = snap(INSET + RING + RING_GAP + EXT_Y)  # every body's bottom edge

CUTS = ("psc", "via1")


def _check(name, w, l, segments, dummies, tie):
    def fail(msg):
        raise LayoutError(f"rppd {name}: {msg}")
    for what, v in (("w", w), ("l", l)):
        if (isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)
                or not v > 0):
            fail(f"{what} must be a positive length in um, got {v!r}")
        if abs(v * 100 - round(v * 100)) > 1e-6:
            fail(f"{what} {v} um is not a multiple of 0.01 um (its half must be on the grid)")
    if w < W_MIN:
        fail(f"w {w} um is below the kit's minimum of {W_MIN} um")
    if l < L_MIN:
        fail(f"l {l} um is below the kit's minimum of {L_MIN} um")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        fail(f"segments must be a positive integer, got {segments!r}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        fail(f"dummies must be a non-negative integer, got {dummies!r}")
    if tie not in TIES:
        fail(f"tie must be one of {', '.join(TIES)}, got {tie!r}")


def build(name: str, w: float, l: float, segments: int, dummies: int = 1,
          tie: str = "VSS") -> Cell:
    """A resistor of `segments` rppd bodies, w x l um each, in series from A to B, with
    `dummies` bodies of the same size at each end tied as `tie` says."""
    _check(name, w, l, segments, dummies, tie)
    count = segments + 2 * dummies
    width = snap(2 * X0 + count * w + (count - 1) * GAP)
    height = snap(2 * Y0 + l)
    xs = [snap(X0 + i * (w + GAP)) for i in range(count)]
    top = snap(Y0 + l)

    # Heads: bottom and top pads of each body
    def pad(i: int, at_top: bool) -> Rect:
        y0, y1 = (snap(top + PAD[0]), snap(top + PAD[1])) if at_top else \
                 (snap(Y0 - PAD[1]), snap(Y0 - PAD[0]))
        return Rect("metal1", xs[i], y0, snap(xs[i] + w), y1)

    # Ring
    box = (INSET, INSET, snap(width - INSET), snap(height - INSET))
    ring = _loop("metal1", *box, RING)
    rects = _loop("psd", *box, RING) + ring + _contacts("psc", *box, RING)
    rects += [pad(i, side) for i in range(count) for side in (False, True)]

    # Series straps: segment k's top joins k + 1 for even k, its bottom for odd k
    first = dummies
    for k in range(segments - 1):
        a, b = pad(first + k, k % 2 == 0), pad(first + k + 1, k % 2 == 0)
        rects.append(Rect("metal1", a.x0, a.y0, b.x1, a.y1))

    # Dummies' ties
    b_on_top = segments % 2 == 1
    for i in [*range(first), *range(first + segments, count)]:
        left = i < first
        lo, hi = pad(i, False), pad(i, True)
        if tie == "VSS":
            rects += [Rect("metal1", lo.x0, box[1], lo.x1, lo.y1),
                      Rect("metal1", hi.x0, hi.y0, hi.x1, box[3])]
            continue
        rects.append(Rect("metal1", lo.x0, lo.y0, lo.x1, hi.y1))
        # A is at the bottom; B is on top after an odd count of segments
        end = pad(first if left else first + segments - 1, not left and b_on_top)
        strap = pad(i, not left and b_on_top)
        rects.append(Rect("metal1", min(strap.x0, end.x0), strap.y0, max(strap.x1, end.x1),
                          strap.y1))

    # Ports A and B: Metal2 from the end pads out through the ring
    a_pad = pad(first, False)
    b_pad = pad(first + segments - 1, b_on_top)
    pins = {"A": [_stub(a_pad, False, height)], "B": [_stub(b_pad, b_on_top, height)],
            "VSS": ring}
    rects += [via("via1", p.cx, p.cy) for p in (a_pad, b_pad)]
    rects += [pins["A"][0], pins["B"][0]]
    rects = sorted(rects, key=lambda r: r.layer in CUTS)  # cuts last, over their metal

    devices = "\n".join(
        gencell("rppd", f"R{i}", xs[i], snap(Y0 - HEAD), w=w, l=l, m=1, nx=1, bar=0, vias=0,
                guard=0)
        for i in range(count))
    tcl = "\n".join([devices, paint_all(rects), ports(pins, list(pins))])
    return Cell(name, tcl, width, height, pins,
                render.segmented(name, w, l, segments, dummies, tie))


def _stub(p: Rect, up: bool, height: float) -> Rect:
    """Metal2 from a via over pad p to the cell's top or bottom edge."""
    x0, x1 = snap(p.cx - VIA / 2), snap(p.cx + VIA / 2)
    if up:
        return Rect("metal2", x0, snap(p.cy - VIA_END), x1, height)
    return Rect("metal2", x0, 0.0, x1, snap(p.cy + VIA_END))
