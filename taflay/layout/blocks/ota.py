# ==========================================================================================
# taflay/layout/blocks/ota.py: OTA sections ota and ota2 placed from primitives
# ==========================================================================================
from __future__ import annotations

from taflay import design, sizing
from taflay.layout import tcl
from taflay.layout.primitives import cascode, guard_ring, hbt_pair, mirror, moscap
from taflay.layout.tcl import VIA, VIA_END, Cell, LayoutError, Rect, snap, via
from taflay.netlist import render

BAND_GAP   = 1.0  # between bands: NWell to the next band's N+ and ThickGateOx, and M3 spacing
SPINE      = 1.0  # width of the VSS and VDD spines
SIDE_GAP   = 1.0  # spine to the widest band
LINE_W     = 0.3  # Metal4 line
LINE_PITCH = 0.8
PAD        = 0.2  # half side of a Metal2 or Metal3 pad in a via stack (0.16 um2, over M2.d/M3.d)
RING_W     = 0.5  # tap width of both rings
# mirror tracks at twice the least pitch: VBPC, which follows VDD, keeps 0.9 um from the
# emitter and output tracks beside it
MIRROR_PITCH = 1.2


def _outputs(base: str) -> tuple[list[str], list[tuple[str, str]]]:
    """The load's outputs, and each cascode unit's (drain, source) nets, in unit order.
    Pair k's side-2 collector is C(2k), side 1 C(2k-1) (templates: ota, ota2)."""
    if base == "ota":
        return ["OP", "ON"], [("OP", "C2"), ("ON", "C1")]
    return (["OP", "ON1", "ON2"],
            [("OP", "C2"), ("ON1", "C1"), ("ON2", "C3"), ("VDD", "C4")])


def children(name: str, base: str, ratio: int) -> dict[str, Cell]:
    """The primitives of section `base` drawn as cell `name` (named after it, so that a
    section with another tail ratio gets cells of its own)."""
    s, b = sizing.chosen(), sizing.BYPASS
    npairs = len(render.CELLS[base][2])
    loads, units = _outputs(base)
    pair = hbt_pair.build(f"{name}_pair", devices=hbt_pair.pattern(render.PER_SIDE[base]),
                          dummies=1)
    sub = guard_ring.build(f"{name}_sub", "substrate", pair.width, pair.height, RING_W)
    well = guard_ring.build(f"{name}_well", "nwell", sub.width, sub.height, RING_W)
    return {
        "tail": mirror.build(f"{name}_tail", "nmos", s.n_w, s.n_l,
                             [1] + [ratio] * npairs + [1], track_pitch=MIRROR_PITCH),
        "pair": pair, "sub": sub, "well": well,
        "cas": cascode.build(f"{name}_cas", s.cas_w, s.cas_l, len(units)),
        "load": mirror.build(f"{name}_load", "pmos", s.p_w, s.p_l,
                             [1] + [render.load_units(ratio)] * len(loads),
                             cascode=True, cw=s.pc_w, cl=s.pc_l, track_pitch=MIRROR_PITCH),
        "bypass": moscap.build(f"{name}_bypass", b.w, b.l, {"VBP": b.units, "VBPC": b.units}),
    }


class _Plan:
    """Placed instances and the block's own shapes; net -> Metal3/Metal1 rectangles where a
    line or a spine must land."""

    def __init__(self):
        self.tcl: list[str] = []
        self.rects: list[Rect] = []
        self.taps: dict[str, list[Rect]] = {}

    def put(self, cell: Cell, inst: str, x: float, y: float, nets: dict[str, str]):
        """Place a cell with its lower-left at (x, y); its pin p joins net nets[p]."""
        self.tcl.append(tcl.place(cell.name, inst, x, y))
        for pin, net in nets.items():
            self.taps.setdefault(net, []).extend(r.moved(x, y) for r in cell.pins[pin])


def build(base: str, section: str | None = None) -> Cell:
    """Draw the section cell `base` (ota or ota2) at the tail ratio that design.TAIL_RATIO
    gives `section` (default: the cell's own section, gm1 or gm3)."""
    if base not in render.CELLS:
        raise LayoutError(f"unknown OTA section {base!r}; sections are {', '.join(render.CELLS)}")
    _, default, tails = render.CELLS[base]
    ratio = design.ratio(section or default)
    name = render.cell_name(base, ratio)
    c = children(name, base, ratio)
    loads, units = _outputs(base)
    inner = max(c[k].width for k in ("tail", "well", "cas", "load", "bypass"))
    x_axis = snap(SPINE + SIDE_GAP + inner / 2)
    width = snap(2 * (SPINE + SIDE_GAP) + inner)

    plan, y = _Plan(), 0.0

    def left(cell: Cell) -> float:
        return snap(x_axis - cell.width / 2)

    t = c["tail"]
    plan.put(t, "XTAIL", left(t), y, {"G": "IB", "VSS": "VSS"}
             | {f"D{i + 1}": e for i, e in enumerate(tails)} | {f"D{len(tails) + 1}": "VBPC"})
    y = snap(y + t.height + BAND_GAP)
    h = guard_ring.hole_origin(RING_W)
    rings = []
    for k, e in enumerate(tails):
        # the rings and the pair's VSS strip are wired by _supplies, not by lines
        x = left(c["well"])
        plan.put(c["well"], f"XWELL{k + 1}", x, y, {})
        plan.put(c["sub"], f"XSUB{k + 1}", snap(x + h), snap(y + h), {})
        plan.put(c["pair"], f"XPAIR{k + 1}", snap(x + 2 * h), snap(y + 2 * h),
                 {"C1": f"C{2 * k + 1}", "C2": f"C{2 * k + 2}", "B1": "INP", "B2": "INN",
                  "E": e})
        rings.append((x, y))
        y = snap(y + c["well"].height + BAND_GAP)
    cs = c["cas"]
    plan.put(cs, "XCAS", left(cs), y, {"G": "VCAS", "VSS": "VSS"}
             | {f"D{i + 1}": d for i, (d, _) in enumerate(units)}
             | {f"S{i + 1}": s for i, (_, s) in enumerate(units)})
    y = snap(y + cs.height + BAND_GAP)
    ld = c["load"]
    plan.put(ld, "XLOAD", left(ld), y, {"G": "VBP", "GC": "VBPC", "VDD": "VDD"}
             | {f"D{i + 1}": o for i, o in enumerate(loads)})
    y = snap(y + ld.height + BAND_GAP)
    by = c["bypass"]
    plan.put(by, "XBYPASS", left(by), y, {"VBP": "VBP", "VBPC": "VBPC", "VDD": "VDD"})
    height = snap(y + by.height)

    ports = ["INP", "INN"] + loads + ["IB", "VCAS"]
    centre = ["VCAS"] + [n for u in units for n in u]
    # VBPC's line goes on IB's side, so that no emitter line runs beside it
    outer = ["INP", "INN", "IB", tails[0], "VBPC"] + list(tails[1:]) + ["VBP"]
    pins = _lines(plan, x_axis, centre, outer, ports, height)
    pins |= _supplies(plan, c, rings, width, height)
    order = render_ports(base)
    body = "\n".join(plan.tcl + [tcl.paint_all(sorted(plan.rects, key=_cut_last)),
                                 tcl.ports(pins, order)])
    return Cell(name, body, width, height, pins, "", list(c.values()))


def render_ports(base: str) -> list[str]:
    """The subcircuit's pins in order, read from the rendered schematic's .subckt line."""
    for line in render.render(base).splitlines():
        if line.startswith(".subckt"):
            return line.split()[2:]
    raise LayoutError(f"no .subckt line in the {base} schematic")


def _cut_last(r: Rect) -> bool:
    return r.layer.startswith("via")  # Metal painted over a via in Magic would replace it


def _lines(plan: _Plan, x_axis: float, centre: list[str], outer: list[str],
           ports: list[str], height: float) -> dict[str, list[Rect]]:
    """One Metal4 line a net: the centre group over the cascode row (its tracks are the
    shortest), the others alternately left and right of it. Every primitive's pins are
    full-width Metal3 tracks, so a line lands on its own net's tracks by a Via3 and crosses
    the others untouched. A supply's line (ota2's unloaded cascode on VDD) drops to its rail
    through a via stack."""
    xs = {}
    n = len(centre)
    for k, net in enumerate(centre):
        xs[net] = snap(x_axis + (k - (n - 1) / 2) * LINE_PITCH)
    for k, net in enumerate(outer):
        side = -1 if k % 2 == 0 else 1
        xs[net] = snap(x_axis + side * ((n - 1) / 2 + 1 + k // 2) * LINE_PITCH)
    pins = {}
    for net, x in xs.items():
        ys = []
        for r in plan.taps.get(net, []):
            if r.layer == "metal3":
                if not r.x0 + VIA / 2 <= x <= r.x1 - VIA / 2:
                    raise LayoutError(f"net {net}: line at x={x} misses a track "
                                      f"{r.x0}..{r.x1}")
                plan.rects.append(via("via3", x, r.cy))
                ys.append(r.cy)
            elif net in ("VDD", "VSS") and r.layer == "metal1":  # a supply rail
                plan.rects += _stack(x, r.cy)
                ys.append(r.cy)
            else:
                raise LayoutError(f"net {net}: no way down to its {r.layer} pin")
        if not ys:
            raise LayoutError(f"net {net} has no track to land on")
        # a port's line runs the full height, so the VDTA reaches it at either edge
        lo, hi = (0.0, height) if net in ports else (snap(min(ys) - VIA_END),
                                                     snap(max(ys) + VIA_END))
        line = Rect("metal4", snap(x - LINE_W / 2), lo, snap(x + LINE_W / 2), hi)
        plan.rects.append(line)
        if net in ports:
            pins[net] = [line]
    return pins


def _stack(x: float, y: float) -> list[Rect]:
    """Via1, Via2 and Via3 on one spot, Metal1 below to Metal4 above, with pads between."""
    pads = [Rect(m, snap(x - PAD), snap(y - PAD), snap(x + PAD), snap(y + PAD))
            for m in ("metal2", "metal3")]
    return pads + [via(v, x, y) for v in ("via1", "via2", "via3")]


def _supplies(plan: _Plan, c: dict[str, Cell], rings: list, width: float,
              height: float) -> dict[str, list[Rect]]:
    """VSS spine at the left edge, VDD at the right, a Metal1 stub to every rail or ring of
    their net. The substrate ring sits inside the n-well ring, so its stub bridges the
    n-well ring on Metal2; the pair's own VSS strip joins the substrate ring on Metal1."""
    vss = Rect("metal1", 0, 0, SPINE, height)
    vdd = Rect("metal1", snap(width - SPINE), 0, width, height)
    rects = [vss, vdd]
    for net, spine in (("VSS", vss), ("VDD", vdd)):
        for r in (r for r in plan.taps[net] if r.layer == "metal1"):  # the rails
            rects.append(Rect("metal1", spine.x1, r.y0, r.x0, r.y1) if net == "VSS"
                         else Rect("metal1", r.x1, r.y0, spine.x0, r.y1))
    hn = guard_ring.hole_origin(RING_W)
    w = c["well"]
    for x, y in rings:
        ym = snap(y + w.height / 2)
        # VSS: Metal1 from the spine to just short of the n-well ring's tap, Metal2 over it
        # to the substrate ring's left side
        xa = snap(x + guard_ring.CLEAR / 2)
        xb = snap(x + hn + guard_ring.CLEAR + RING_W / 2)
        rects += [Rect("metal1", SPINE, snap(ym - 0.25), snap(xa + 0.2), snap(ym + 0.25)),
                  Rect("metal2", snap(xa - 0.2), snap(ym - 0.2), snap(xb + 0.2),
                       snap(ym + 0.2)),
                  via("via1", xa, ym), via("via1", xb, ym)]
        # VDD: Metal1 from the spine to the n-well ring's right side
        rects.append(Rect("metal1", snap(x + w.width - guard_ring.CLEAR - RING_W / 2),
                          snap(ym - 0.25), snap(width - SPINE), snap(ym + 0.25)))
        # the pair's VSS strip to the substrate ring, across the ring's clearance
        p = c["pair"].pins["VSS"][0].moved(snap(x + 2 * hn), snap(y + 2 * hn))
        rects.append(Rect("metal1", snap(x + hn + guard_ring.CLEAR + RING_W / 2), p.y0,
                          snap(p.x0 + 0.2), p.y1))
    plan.rects += rects
    return {"VDD": [vdd], "VSS": [vss]}
