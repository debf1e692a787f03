# ==========================================================================================
# taflay/layout/primitives/moscap.py: PMOS gate capacitors from bias nets to VDD
# ==========================================================================================
"""Each unit's source, drain and well are on VDD, so its gate holds its net to VDD with
the gate-to-channel capacitance. The rail is at the bottom and every net's gate strip
reaches a full-width Metal3 track, as a mirror's outputs do."""
from __future__ import annotations

import re

from taflay.layout.primitives.mirror import (DIFF_X, KINDS, NW_UNIT, STRIP, _rail, _track,
                                             _Unit, check_unit, frame)
from taflay.layout.tcl import (VIA, VIA_END, Cell, LayoutError, Rect, gencell, paint_all,
                               ports, snap, via)

KIND = KINDS["pmos"]
CUTS = ("nsc", "via1", "via2")
NET  = re.compile(r"^[A-Z][A-Z0-9_]*$")
M2_AREA = 0.144  # um2, M2.d


def _check(name, w, l, units):
    def fail(msg):
        raise LayoutError(f"moscap {name}: {msg}")
    check_unit(fail, KIND, w, l)
    if not isinstance(units, dict) or not units:
        fail(f"units must map each net to its unit count, got {units!r}")
    for net, count in units.items():
        if not isinstance(net, str) or not NET.match(net) or net == KIND.rail:
            fail(f"net {net!r} must be an upper-case name other than {KIND.rail}")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            fail(f"net {net} needs a positive whole number of units, got {count!r}")


def build(name: str, w: float, l: float, units: dict[str, int]) -> Cell:
    """A row of sg13_hv_pmos units, W x L um each, `units[net]` of them on each net's gate,
    nets left to right in the order given."""
    _check(name, w, l, units)
    nets = list(units)
    groups = [net for net in nets for _ in range(units[net])]
    f = frame(KIND, len(groups), l)
    pitch, width, tap_top, rail_top, y0 = f.pitch, f.width, f.tap_top, f.rail_top, f.y0
    row = [_Unit(snap(KIND.margin + i * pitch), y0, w, l) for i in range(len(groups))]
    tracks = {net: _track(k, y0, width) for k, net in enumerate(nets)}

    rects = _rail(KIND, width, tap_top, rail_top)
    rail = rects[0]
    top = row[0].top
    s0, s1 = snap(top + STRIP[0]), snap(top + STRIP[1])
    for u in row:  # drain and source to the rail
        for side in ("D", "S"):
            c0, c1 = u.col(side, "metal1")
            rects.append(Rect("metal1", c0, snap(rail_top - 0.05), c1, snap(u.y + 0.2)))
    for net in nets:
        own = [u for u, g in zip(row, groups) if g == net]
        rects.append(Rect("metal1", own[0].x, s0, own[-1].right, s1))
        rects += _stub(own[0], snap((s0 + s1) / 2), tracks[net])

    height = snap(max(top + STRIP[1], top + NW_UNIT, max(t.y1 for t in tracks.values())))
    rects.insert(0, Rect(KIND.well, 0, 0, width, height))
    rects = sorted(rects, key=lambda r: r.layer in CUTS)  # cuts last, over their metal
    devices = "\n".join(
        gencell(KIND.device, f"M{i}", snap(u.x - NW_UNIT), snap(u.y - NW_UNIT), w=w, l=l,
                nf=1, m=1, viagate=0, viasrc=0, viadrn=0, topc=1, botc=0)
        for i, u in enumerate(row))
    pins = {net: [tracks[net]] for net in nets} | {KIND.rail: [rail]}
    tcl = "\n".join([devices, paint_all(rects), ports(pins, list(pins))])
    return Cell(name, tcl, width, height, pins, _spice(name, w, l, groups, list(pins)))


def _stub(u: _Unit, strip_y: float, track: Rect) -> list[Rect]:
    """Metal2 from the gate strip down to the net's track over the gate's middle, carried
    on below the track where it would be under M2.d's least area."""
    x = snap(u.x + DIFF_X + u.l / 2)
    hi = snap(strip_y + VIA_END)
    lo = snap(min(track.cy - VIA_END, hi - M2_AREA / VIA))
    stub = Rect("metal2", snap(x - VIA / 2), lo, snap(x + VIA / 2), hi)
    return [stub, via("via1", x, strip_y), via("via2", x, track.cy)]


def _spice(name, w, l, groups, pins) -> str:
    rail = KIND.rail
    lines = [f"* moscap {name}: {KIND.device} {w:g} x {l:g} um gates to {rail}; units "
             f"{' '.join(groups)}",
             f".subckt {name} {' '.join(pins)}"]
    for i, net in enumerate(groups):
        lines.append(f"XM{i} {rail} {net} {rail} {rail} {KIND.device} w={w:g}u l={l:g}u "
                     f"ng=1 m=1")
    return "\n".join(lines + [f".ends {name}"]) + "\n"
